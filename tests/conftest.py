import sys
from pathlib import Path

# lets plain `pytest tests` import lasosc as `python -m pytest` does
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import make_cases  # noqa: E402

CASES = make_cases.OUT


def pytest_sessionstart(session):
    make_cases.main(CASES)
