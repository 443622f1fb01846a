# ==============================================================================
# test_nf_log.py   which ngspice log lines void a noise-figure run
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas.bench import failure  # noqa: E402

SINGULAR = "Warning: singular matrix:  check nodes xdut.xcore.a and xdut.xcore.b"


def test_singular_matrix_recovered_by_stepping_passes():
    log = "\n".join([SINGULAR, "", "Note: Starting dynamic gmin stepping",
                     "Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
                     "Note: Source stepping completed"])
    assert failure(log) is None


def test_singular_matrix_with_failed_source_stepping_voids_the_run():
    log = "\n".join([SINGULAR, "Note: Starting source stepping", "Warning: Source stepping failed",
                     "Note: Dynamic gmin stepping completed"])
    assert failure(log) == SINGULAR


def test_singular_matrix_at_the_end_voids_the_run():
    assert failure(SINGULAR) == SINGULAR


def test_timestep_too_small_voids_the_run():
    line = "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-21"
    assert failure("Note: ok\n" + line) == line
