# ==============================================================================
# test_inductor.py   every coil's spiral against its stated inductance
# ==============================================================================
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FRONT = ROOT / "spice" / "applmv_front.spice"
CORE_BENCH = ROOT / "benches" / "core.sp"
MODEL = ROOT / "spice" / "inductor.spice"

MU0 = 4e-7 * math.pi
SHEET_RESISTANCE = 0.011      # TopMetal2, ohm per square
THICKNESS = 3e-6              # TopMetal2
LOSS_SHARE = 0.8              # metal loss at 2.4 GHz against the model's
INDUCTANCE_TOLERANCE = 0.03
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
COILS = {"xlg", "xls", "xltail", "xltrap", "xlt1", "xlt2"}


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def model_defaults():
    line = next(line for line in MODEL.read_text().splitlines() if line.startswith(".subckt inductor"))
    return {key: number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def coils(path):
    """Every instance of the inductor subcircuit in a netlist, by lower-case name."""
    defaults = model_defaults()
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 5 or fields[4] != "inductor":
            continue
        given = {key: number(value) for key, value in re.findall(r"(\w+)=(\S+)", line.split("$")[0])}
        for key in ("l", "turns", "width", "diameter"):
            if key not in given:
                raise ValueError(f"{path.name}: {fields[0]} does not state {key}")
        found[fields[0].lower()] = {**defaults, **given}
    return found


# ------------------------------------------------------------------------------
# Spiral
# ------------------------------------------------------------------------------
def inner_diameter(coil):
    return coil["diameter"] - 2 * coil["turns"] * coil["width"] - 2 * (coil["turns"] - 1) * coil["space"]


def mohan_octagon(coil):
    """Current-sheet inductance of an octagonal spiral."""
    outer, inner = coil["diameter"], inner_diameter(coil)
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * coil["turns"] ** 2 * mean * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)


def metal_resistance(coil, frequency=2.4e9):
    """Series resistance of the spiral's metal alone, skin effect included."""
    resistivity = SHEET_RESISTANCE * THICKNESS
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    length = 8 * math.tan(math.pi / 8) * coil["turns"] * (coil["diameter"] + inner_diameter(coil)) / 2
    return resistivity * length / (coil["width"] * depth * (1 - math.exp(-THICKNESS / depth)))


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
def test_mohan_reads_a_known_spiral():
    # 6 turns, 9 um wide, 2.1 um apart, 290 um across: 11.44 nH by hand
    coil = {"turns": 6, "width": 9e-6, "space": 2.1e-6, "diameter": 290e-6}
    assert mohan_octagon(coil) == pytest.approx(11.438e-9, rel=1e-3)
    assert mohan_octagon({**coil, "diameter": 580e-6}) > 2 * mohan_octagon(coil)


def test_every_coil_of_the_macro_is_stated():
    assert set(coils(FRONT)) == COILS


@pytest.mark.parametrize("path", [FRONT, CORE_BENCH], ids=["front", "core_bench"])
def test_spiral_gives_its_inductance(path):
    for name, coil in coils(path).items():
        assert inner_diameter(coil) > 0.3 * coil["diameter"], name
        assert mohan_octagon(coil) == pytest.approx(coil["l"], rel=INDUCTANCE_TOLERANCE), name


@pytest.mark.parametrize("path", [FRONT, CORE_BENCH], ids=["front", "core_bench"])
def test_metal_loss_leaves_room_for_the_q(path):
    for name, coil in coils(path).items():
        model = 2 * math.pi * 2.4e9 * coil["l"] / coil["q"]
        assert metal_resistance(coil) <= LOSS_SHARE * model, name


def test_core_bench_copies_match_the_front():
    front = coils(FRONT)
    copies = coils(CORE_BENCH)
    assert copies
    for name, coil in copies.items():
        assert coil == front[name], name


def test_unstated_geometry_fails(tmp_path):
    deck = tmp_path / "front.spice"
    deck.write_text("Xlg     rf_in   gin     vss  inductor  l=11.5n q=12.5 turns=6\n")
    with pytest.raises(ValueError, match="width"):
        coils(deck)


def test_garbled_value_fails(tmp_path):
    deck = tmp_path / "front.spice"
    deck.write_text("Xlg     rf_in   gin     vss  inductor  l=11.5n q=12.5 turns=6 width=9x diameter=290u\n")
    with pytest.raises(ValueError, match="not a number"):
        coils(deck)
