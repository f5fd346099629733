import sys
from pathlib import Path

# lets plain `pytest tests` import lasosc as `python -m pytest` does
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parents[1] / "build" / "tests" / "cases"


def pytest_sessionstart(session):
    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
    import make_cases

    make_cases.main(CASES)
