#!/usr/bin/env python3
# ==============================================================================
# nf.py   DSB noise figure bench, frozen-state noise and transient gain
# ==============================================================================
# The figure is an estimate. ngspice has no periodic noise analysis and its
# devices are silent in transient, so the noise comes from .noise with the
# pair frozen at each LO peak, and the gain from a short receive transient.
# A held gate never crosses, so the gate network's IF noise is taken in the
# receive state and added through the switching gain of the same transient.
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas import nf as noise  # noqa: E402
from applmv_meas.bench import (F_IF, FEEDS, SUPPLIES, BenchError, check_log,  # noqa: E402
                               core_instances, gate_network, includes, printed_value,
                               probed_netlist, receive_run, run_folder, run_ngspice)
from applmv_meas.measure import MeasureError, measured_report  # noqa: E402

# ------------------------------------------------------------------------------
# Frozen states
# ------------------------------------------------------------------------------
SHARE_ON      = 0.9         # least share of the pair current in the on device
HARMONICS     = (1, 3, 5)

# ------------------------------------------------------------------------------
# IF noise left out
# ------------------------------------------------------------------------------
# The transconductor, its input network and its bias move their low-frequency
# noise away from the IF when the pair switches, and their RF noise is in the
# RF part. The vgp branch biases the Mcs replica and sets both pair gates
# alike, so its IF noise is common mode in the running mixer. The reference
# is shared by the Mcs mirror and the buffer bias, and its IF noise is common
# mode at the output of the running mixer; a frozen state shows it
# differentially only because the state is asymmetric.
IF_EXCLUDED = [
    "xdut.xlg", "xdut.xls", "xdut.xcblk",
    "xdut.xbias.xmir", "xdut.xbias.xmcas", "xdut.xbias.xpdio", "xdut.xbias.xpout",
    "xdut.xbias.xpoff", "xdut.xbias.xrepc", "xdut.xbias.xrep", "xdut.xbias.xcrep",
    "xdut.xbias.xfeed", "xdut.xbias.xdnrep", "xdut.xbias.xdnvg",
    "xdut.xbias.xpgp", "xdut.xbias.xgp", "xdut.xbias.xrgp", "xdut.xbias.xgpsw",
    "xdut.xbias.xpugp",
    "xdut.xbias.xref", "xdut.xbias.xcas", "xdut.xbias.xpin", "xdut.xbias.xcref",
    "xdut.xbias.xdnref",
]
CORE = "xdut.xcore"
TRANSCONDUCTOR_NETS = {"g", "s"}


# ==============================================================================
# Decks
# ==============================================================================
NOISE_DECK = """\
applmv noise figure: gate noise and frozen switching states
* ==============================================================================
* nf_noise.sp   gate, RF and IF .noise at the searched vtune
* ==============================================================================
* The gate noise is taken in the receive state with the feeds open. Each
* frozen state then holds the pair gates at vgp plus and minus the gate's LO
* amplitude, {amplitude:.4f} V, at DC and at RF, and the tank taps at vdd
* through 1 uH feeds that are open at RF. The probe output of the on device
* is the RF noise output. The source resistor's noise is taken at 290 K.

{includes}

.param vtune_set={vtune:.6f}

{supplies}
* ------------------------------------------------------------------------------
* RF source, 50 ohm
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1
Rrf        rf_src   rf_in    50 dtemp={dtemp:.6f}

{feeds}
* KLU gives wrong .noise results, so the sparse solver is set here.
.options sparse

.control
{analyses}
.endc

.end
"""




def noise_analyses(f_lo, amplitude):
    lines = ["* receive state", "op", "set result = $curplot", "setplot const",
             "let vgp = {$result}.v(xdut.vgp)",
             f"let hold_high = vgp + {amplitude:.6f}",
             f"let hold_low = vgp - {amplitude:.6f}",
             f"noise v(p1,p2) vrf lin 1 {F_IF:.6e} {F_IF:.6e} 1",
             "print all > nf_gate.txt", "",
             "* frozen states",
             "alter rtap1 = 1e-3", "alter rtap2 = 1e-3",
             "alter rgate1 = 1e-3", "alter rgate2 = 1e-3"]
    points = {"gate": "nf_gate.txt"}
    for state, first, second, probe in (("a", "high", "low", "nf_i1"), ("b", "low", "high", "nf_i2")):
        lines += ["setplot const",
                  f"alter @vgate1[dc] = hold_{first}", f"alter @vgate2[dc] = hold_{second}", "op",
                  f"print i(v.{CORE}.vnf_probe1) i(v.{CORE}.vnf_probe2) > nf_op_{state}.txt"]
        for harmonic in HARMONICS:
            for side, offset in (("lower", -F_IF), ("upper", F_IF)):
                frequency = harmonic * f_lo + offset
                name = f"nf_rf_{state}_{harmonic}_{side}.txt"
                lines += [f"noise v({CORE}.{probe}) vrf lin 1 {frequency:.9e} {frequency:.9e} 1",
                          f"print all > {name}"]
                points[(state, harmonic, side)] = name
        points[(state, "op")] = f"nf_op_{state}.txt"
        name = f"nf_if_{state}.txt"
        lines += [f"noise v(if_p,if_n) vrf lin 1 {F_IF:.6e} {F_IF:.6e} 1", f"print all > {name}"]
        points[(state, "if")] = name
    return "\n".join(lines), points


# ==============================================================================
# Runs
# ==============================================================================


# ==============================================================================
# Noise bookkeeping
# ==============================================================================
def in_dut(name):
    return ".xdut." in f".{name}."


def scoped(name):
    """Instance path of a noise contribution, for example xdut.xbias.xref."""
    return ".".join(name.split(".")[1:-1])


def rf_noise(listing):
    """Total and source density of a probe listing, bench elements left out."""
    _, _, devices = noise.read_noise(listing)
    if "rrf" not in devices:
        raise BenchError(f"{listing}: no contribution of the source resistor")
    kept = {name: value for name, value in devices.items() if name == "rrf" or in_dut(name)}
    return sum(kept.values()), devices["rrf"], kept


def if_noise(listing, transconductor):
    _, _, devices = noise.read_noise(listing)
    excluded = [f"{CORE}.{name}" for name in transconductor] + IF_EXCLUDED
    kept = {}
    for name, value in devices.items():
        if not in_dut(name):
            continue
        path = scoped(name) + "."
        if any(path.startswith(prefix + ".") for prefix in excluded):
            continue
        kept[name] = value
    if not any(scoped(name).startswith(CORE + ".") for name in kept):
        raise BenchError(f"{listing}: no contribution of the core is left")

    # The filter resistors are rppd, an OSDI model, and must make noise.
    if not sum(value for name, value in kept.items() if scoped(name).startswith("xdut.xfilter.")) > 0:
        raise BenchError(f"{listing}: the IF filter makes no noise")
    return sum(kept.values()), kept


def gate_noise(listing, resistors):
    """Density of v(p1) - v(p2) from the macro's own devices."""
    _, _, devices = noise.read_noise(listing)
    kept = {name: value for name, value in devices.items() if in_dut(name)}
    for resistor in resistors:
        path = f"{CORE}.{resistor}"
        if not sum(value for name, value in kept.items()
                   if (scoped(name) + ".").startswith(path + ".")) > 0:
            raise BenchError(f"{listing}: the gate resistor {resistor} makes no noise")
    return sum(kept.values()), kept


# ==============================================================================
# Main
# ==============================================================================
def breakdown(path, title, contributions, reference):
    rows = sorted(contributions.items(), key=lambda item: -item[1])
    lines = [title]
    for name, value in rows[:25]:
        lines.append(f"  {name:<50s} {math.sqrt(value):.3e}  {100 * value / reference:6.2f} %")
    with open(path, "a") as output:
        output.write("\n".join(lines) + "\n\n")


def bench():
    header, netlist, directory, temperature = run_folder("nf")

    text = netlist.read_text()
    instances = core_instances(text)
    transconductor = sorted(name for name, (nets, _) in instances.items()
                            if TRANSCONDUCTOR_NETS & set(nets))
    if not transconductor:
        raise BenchError("lmv_core: no device on g or s")
    network, resistors = gate_network(instances)
    probed = directory / "lmv_core_probed.spice"
    probed.write_text(probed_netlist(text))

    # vtune search, kick size and conversion gain
    gain = receive_run(directory, header, netlist, text, "nf", "applmv noise figure")
    vtune = gain["vtune"]
    f_tank = gain["f_tank"]

    # gate noise and frozen states
    amplitude = gain["gate_amplitude"] / 2.0
    analyses, points = noise_analyses(gain["lo"], amplitude)
    deck = NOISE_DECK.format(
        includes=includes(header, probed, text), supplies=SUPPLIES, feeds=FEEDS, vtune=vtune,
        amplitude=amplitude, dtemp=noise.T0 - 273.15 - temperature, analyses=analyses)
    log = run_ngspice(directory, deck, "nf_noise")
    check_log(log, "nf_noise", temperature, sparse=True)

    report = directory / "nf_breakdown.txt"
    report.write_text("")
    gate_density, kept = gate_noise(directory / points["gate"], resistors)
    breakdown(report, "receive state, v(p1) - v(p2)", kept, gate_density)
    switching = noise.switching_gain(gain["current_load"], gain["gate_amplitude"])
    gate_output = noise.gate_output_density(gate_density, switching, gain["after"])

    currents = {}
    for state, on, off in (("a", 1, 2), ("b", 2, 1)):
        listing = directory / points[(state, "op")]
        currents[state] = (printed_value(listing, f"i(v.{CORE}.vnf_probe{on})"),
                           printed_value(listing, f"i(v.{CORE}.vnf_probe{off})"))
    noise.on_shares(currents, SHARE_ON)

    pin_density = noise.source_density() * gain["pin_share"] ** 2
    figures = {}
    for state in ("a", "b"):
        total = {}
        source = None
        for harmonic in HARMONICS:
            sides = []
            for side in ("lower", "upper"):
                listing = directory / points[(state, harmonic, side)]
                density, source_part, kept = rf_noise(listing)
                sides.append((density, source_part))
                if harmonic == 1:
                    breakdown(report, f"state {state}, RF probe at k = 1, {side}", kept, density)
            total[harmonic] = (sides[0][0], sides[1][0])
            if harmonic == 1:
                source = (sides[0][1], sides[1][1])
        if_density, kept = if_noise(directory / points[(state, "if")], transconductor)
        breakdown(report, f"state {state}, IF output, parts counted", kept, if_density)
        figures[state] = noise.dsb_noise_figure(total, source, if_density, gain["gain"],
                                                pin_density, gate_output)

    worse, _ = noise.worst_state({state: figure["total"] for state, figure in figures.items()})
    chosen = figures[worse]
    return {
        "nf_dsb_db": noise.to_db(chosen["total"]),
        "nf_rf_db": noise.to_db(chosen["rf"]),
        "nf_if_db": noise.to_db(chosen["if"]),
        "nf_gate_db": noise.to_db(chosen["gate"]),
        "nf_gate_pct": 100.0 * chosen["gate"] / chosen["total"],
        "nf_state_a_db": noise.to_db(figures["a"]["total"]),
        "nf_state_b_db": noise.to_db(figures["b"]["total"]),
        "gain_db": 20.0 * math.log10(gain["gain"]),
        "pin_share": gain["pin_share"],
        "after": gain["after"],
        "current_load_v": gain["current_load"],
        "if_mhz": gain["f_if"] / 1e6,
        "lo_ghz": gain["lo"] / 1e9,
        "f_tank_ghz": f_tank / 1e9,
        "vtune_v": vtune,
        "gate_amplitude_v": amplitude,
        "switching_gain": switching,
        "i_on_a_ma": currents["a"][0] * 1e3,
        "i_on_b_ma": currents["b"][0] * 1e3,
    }


def main():
    return measured_report("nf", bench,
                           (BenchError, MeasureError, OSError, ValueError, ZeroDivisionError))


if __name__ == "__main__":
    sys.exit(main())
