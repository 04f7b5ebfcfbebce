"""Pytest setup for the scripts."""

import sys
from pathlib import Path

# Import scripts as modules
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
