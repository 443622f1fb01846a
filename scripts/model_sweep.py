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
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas.measure import MeasureError, dbm_to_peak_volts  # noqa: E402
from applmv_meas.model import compile_testbench, run_testbench  # noqa: E402

POWERS_DBM = [-70 + 2 * step for step in range(31)]
F_IF = 2e6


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
    try:
        vvp = compile_testbench(out)
    except MeasureError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    # one run per power
    rows = []
    for power in POWERS_DBM:
        log = out / f"model_tb_{power}dbm.log"
        try:
            gain = run_testbench(vvp, parameters, F_IF, dbm_to_peak_volts(power), log)["gain_db"]
            rows.append({"p_dbm": power, "gain_db": f"{gain:.4f}", "status": "ok", "message": ""})
        except (MeasureError, ValueError) as error:
            rows.append({"p_dbm": power, "gain_db": "", "status": "failed", "message": str(error)})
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
