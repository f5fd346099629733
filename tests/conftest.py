import sys
from pathlib import Path

# lets plain `pytest tests` import lasosc as `python -m pytest` does
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
