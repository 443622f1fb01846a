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
X3 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=0.13u pre_layout=0
Cw0 d s 1e-15
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def sizes(device):
    return dict(item.split("=") for item in device[6:])


def test_parallel_fingers_in_either_orientation_merge():
    lines, fingers, count = merge(NETLIST.splitlines())
    assert (fingers, count) == (4, 3)
    first = sizes(devices(lines)[0])
    assert devices(lines)[0][1:5] == ["d", "g", "s", "b"]
    # one finger's width, ng = 1 and the count as m, so the fringe stays per finger
    assert first["w"] == "2u"
    assert (first["ng"], first["m"]) == ("1", "2")
    # the swapped finger's source area counts on the drain side, as a mean
    assert float(first["ad"]) == pytest.approx((1e-12 + 7e-12) / 2)
    assert float(first["as"]) == pytest.approx((3e-12 + 5e-12) / 2)
    assert float(first["pd"]) == pytest.approx((2e-6 + 8e-6) / 2)
    assert float(first["ps"]) == pytest.approx((4e-6 + 6e-6) / 2)


def test_other_length_width_and_capacitors_are_kept():
    lines, _, _ = merge(NETLIST.splitlines())
    long = [sizes(device) for device in devices(lines) if "l=0.5u" in device]
    wide = [sizes(device) for device in devices(lines) if "w=4u" in device]
    assert len(long) == 1 and long[0]["m"] == "1" and long[0]["w"] == "2u"
    assert len(wide) == 1 and wide[0]["m"] == "1" and float(wide[0]["ad"]) == pytest.approx(1e-12)
    assert "Cw0 d s 1e-15" in lines


def test_device_of_several_fingers_fails():
    with pytest.raises(ValueError):
        merge(["X0 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=0.13u ng=2"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge(["X0 d g s b sg13_lv_nmos ad=1q pd=2u as=3p ps=4u w=2u l=0.13u"])


def test_missing_width_fails():
    with pytest.raises(ValueError):
        merge(["X0 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u l=0.13u"])
