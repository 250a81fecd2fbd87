"""Test setup."""

import sys
from pathlib import Path

# Put the project root on the path so that plain `pytest` finds the benches package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
