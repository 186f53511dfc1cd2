# ---------------------------------------------------------------------------
# test_generated.py -- generated netlist rows equal their generator
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def test_trim_unit_rows_match_their_generator():
    done = subprocess.run([sys.executable, str(ROOT / "cells" / "trim_units.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
