# ==============================================================================
# test_merge_fingers.py   merging of parallel extracted fingers
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import merge  # noqa: E402

NETLIST = """\
.subckt core d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u pre_layout=0
Cw0 d s 1e-15
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_in_either_orientation_merge():
    lines, fingers, count = merge(NETLIST.splitlines())
    assert (fingers, count) == (3, 2)
    first = dict(item.split("=") for item in devices(lines)[0][6:])
    assert devices(lines)[0][1:5] == ["d", "g", "s", "b"]
    assert float(first["w"]) == pytest.approx(4e-6)
    assert first["ng"] == "2"
    # the swapped finger's source area counts on the drain side
    assert float(first["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(first["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(first["pd"]) == pytest.approx(2e-6 + 8e-6)


def test_other_length_and_capacitors_are_kept():
    lines, _, _ = merge(NETLIST.splitlines())
    long = [device for device in devices(lines) if "l=0.5u" in device]
    assert len(long) == 1 and "ng=1" in long[0] and "w=2e-06" in long[0]
    assert "Cw0 d s 1e-15" in lines


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge(["X0 d g s b sg13_lv_nmos ad=1q pd=2u as=3p ps=4u w=2u l=0.13u"])


def test_missing_width_fails():
    with pytest.raises(ValueError):
        merge(["X0 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u l=0.13u"])
