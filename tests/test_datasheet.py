# ============================================================================
# test_datasheet.py  run check of the datasheet's simulations
# ============================================================================
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from datasheet import simulated  # noqa: E402


def done(code, text):
    return subprocess.CompletedProcess(["signoff"], code, stdout=text, stderr="")


def test_clean_run_passes():
    assert simulated(done(0, "row ugb, met on the schematic: 9 MHz\n"))


def test_missed_row_is_a_figure():
    assert simulated(done(1, "row mode_to_lp_out, missed on the schematic: 19.4 mV (at most 6) at tt\n"))


def test_unmeasured_row_fails():
    text = "row mode_to_lp_out, missed on the schematic: 19.4 mV\nrow wake, not measured: 1 of 1 runs gave no value\n"
    assert not simulated(done(1, text))


def test_failure_without_a_missed_row_fails():
    assert not simulated(done(1, "loop tt: the measure tian_ugb found nothing\n"))
    assert not simulated(done(2, "row ugb, missed on the schematic: 5 MHz\n"))
    assert not simulated(done(1, ""))
