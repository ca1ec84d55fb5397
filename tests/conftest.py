"""Shared set-up for the tests: scripts/ and tests/cases/ on the import path."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "scripts", ROOT / "tests" / "cases"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
