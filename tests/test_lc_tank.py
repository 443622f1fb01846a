# ==============================================================================
# test_lc_tank.py   LC frequency under the tuning bench's integration
# ==============================================================================
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "lc_tank.sp"
F_TRUE = 1 / (2 * math.pi * math.sqrt(1e-9 * 4.3977e-12))


def run_deck(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "lc_tank.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(f_\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(figures) == {"f_raw", "f_corrected"}, result.stdout
    return {name: float(value) for name, value in figures.items()}


def test_corrected_frequency_is_exact(tmp_path):
    figures = run_deck(tmp_path, DECK.read_text())
    assert abs(figures["f_corrected"] / F_TRUE - 1) < 2e-5
    assert -2e-4 < figures["f_raw"] / F_TRUE - 1 < -2e-5


def test_gear_at_10_ps_reads_low(tmp_path):
    # the setting that the tuning bench left: 0.76 % low, 18 MHz at 2.4 GHz
    text = DECK.read_text().replace("method=trap", "method=gear maxord=2")
    text = text.replace("tran 2p 100n 0 2p", "tran 10p 100n 0 10p")
    figures = run_deck(tmp_path, text)
    assert figures["f_raw"] / F_TRUE - 1 < -0.005
