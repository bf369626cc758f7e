"""Generated netlists match their generators"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_dac_netlist_is_current():
    made = subprocess.run([sys.executable, str(ROOT / "cells/generate/dac.py")], check=True,
                          capture_output=True, text=True).stdout
    assert made == (ROOT / "cells/dac.sp").read_text()
