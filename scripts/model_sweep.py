#!/usr/bin/env python3
# ==============================================================================
# model_sweep.py   model conversion gain against RF power
# ==============================================================================
"""Runs the real-number model's receive testbench over RF power.

usage: model_sweep.py PARAMETERS OUT_DIR

PARAMETERS is a parameter file that the model bench wrote (model.params in
its run folder). Each power is one Icarus run; a run that fails is recorded
with its message, never dropped. OUT_DIR/gain_power.csv holds the record.
"""
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas.measure import dbm_to_peak_volts  # noqa: E402

POWERS_DBM = [-70 + 2 * step for step in range(31)]
F_IF = 2e6
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [ROOT / "rtl/applmv_seq.sv", ROOT / "model/applmv_model.sv", ROOT / "benches/model_tb.sv"]


def figure(text, name):
    for line in text.splitlines():
        key, sign, value = line.partition("=")
        if sign and key.strip() == name:
            return float(value)
    raise ValueError(f"no {name} line")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    parameters, out = Path(argv[1]).resolve(), Path(argv[2])
    if not parameters.is_file():
        print(f"model_sweep: {parameters}: no such file; run the model bench at tt first",
              file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # compile once
    vvp = out / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", str(vvp)]
    command += [str(source) for source in SOURCES]
    command += ["-l", str(KIT_MODELS / "sg13g2_stdcell.v"), "-l", str(KIT_MODELS / "sg13g2_udp.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        print("model_sweep: the model testbench does not compile", file=sys.stderr)
        return 1

    # one run per power
    rows = []
    for power in POWERS_DBM:
        amplitude = dbm_to_peak_volts(power)
        result = subprocess.run(["vvp", "-n", str(vvp), f"+params={parameters}",
                                 f"+f_if={F_IF:.6e}", f"+amplitude={amplitude:.6e}"],
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        text = result.stdout + result.stderr
        try:
            if result.returncode != 0:
                raise ValueError(f"vvp exited with {result.returncode}")
            gain = figure(text, "gain_db")
            rows.append({"p_dbm": power, "gain_db": f"{gain:.4f}", "status": "ok", "message": ""})
        except ValueError as error:
            last = text.strip().splitlines()[-1] if text.strip() else ""
            rows.append({"p_dbm": power, "gain_db": "", "status": "failed",
                         "message": f"{error}: {last}"})
        print(f"{power:6.1f} dBm  {rows[-1]['gain_db'] or rows[-1]['message']}")

    with open(out / "gain_power.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["p_dbm", "gain_db", "status", "message"])
        writer.writeheader()
        writer.writerows(rows)
    failed = sum(row["status"] != "ok" for row in rows)
    print(f"model_sweep: {len(rows)} powers, {failed} failed; record in {out / 'gain_power.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
