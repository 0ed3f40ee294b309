# ============================================================================
# test_datasheet.py  run check of the datasheet's simulations, and its
# reader of the three-sigma rows
# ============================================================================
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import pytest  # noqa: E402

from datasheet import lower_bounds, simulated  # noqa: E402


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


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def three_sigma(corner, first, second, row="ugb_3sigma"):
    return [f'{row},"{corner}, 3sigma of 30 samples",{first},Hz,extracted',
            f'{row},"{corner}, 3sigma of 30 samples",{second},Hz,extracted']


def test_lower_bound_taken_in_either_order(tmp_path):
    lines = (three_sigma("tt", 10e6, 12e6) + three_sigma("ss_cold", 9e6, 7e6)
             + three_sigma("ss_hot lp=1", 8e6, 11e6) + three_sigma("ff_hot", 15e6, 13e6))
    assert lower_bounds(values(tmp_path, lines), "ugb_3sigma", 1e-6) == pytest.approx([10, 7, 8, 13])


def test_lower_bound_needs_two_values_a_corner(tmp_path):
    lines = three_sigma("tt", 10e6, 12e6) + three_sigma("ss_cold", 9e6, 7e6) + three_sigma("ss_hot", 8e6, 11e6)
    lines.append('ugb_3sigma,"ff_hot, 3sigma of 30 samples",15e6,Hz,extracted')
    with pytest.raises(SystemExit):
        lower_bounds(values(tmp_path, lines), "ugb_3sigma")


def test_lower_bound_refuses_another_statistic(tmp_path):
    lines = [line.replace("3sigma of", "sigma of") for line in
             three_sigma("tt", 1, 2) + three_sigma("ss_cold", 1, 2) + three_sigma("ss_hot", 1, 2)
             + three_sigma("ff_hot", 1, 2)]
    with pytest.raises(SystemExit):
        lower_bounds(values(tmp_path, lines), "ugb_3sigma")


def test_lower_bound_of_a_missing_row_fails(tmp_path):
    with pytest.raises(SystemExit):
        lower_bounds(values(tmp_path, three_sigma("tt", 1, 2)), "pm_3sigma")
