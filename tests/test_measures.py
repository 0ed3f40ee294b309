# ============================================================================
# test_measures.py  known-answer tests of the bench measurements
# ============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def run_case(tmp_path, name, drop=None, **params):
    text = (CASES / f"{name}.spice").read_text()
    text = text.replace("../../tb/", f"{ROOT}/tb/")
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"{name} has no parameter {key}"
    if drop:
        text = re.sub(rf"(?m)^{drop}.*$", "", text)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = tmp_path / f"{name}.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    failed = done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|failed!", done.stdout + done.stderr) is not None
    return values, failed


# ----------------------------------------------------------------------------
# loop gain
# ----------------------------------------------------------------------------
def two_pole(a0, f1=10e3, f2=20e6):
    """Crossover and margin of a0 / ((1 + jf/f1)(1 + jf/f2)), solved directly."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = a0 / abs((1 + 1j * middle / f1) * (1 + 1j * middle / f2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / f1) + math.atan(low / f2))


@pytest.mark.parametrize("a0", [1000, 2000])
def test_loop_gain_known_loop(tmp_path, a0):
    values, failed = run_case(tmp_path, "loop_two_pole", a0=a0)
    ugb, margin = two_pole(a0)
    assert not failed
    assert values["ugb_hz"] == pytest.approx(ugb, rel=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_gain_positive_feedback_has_no_margin(tmp_path):
    values, failed = run_case(tmp_path, "loop_two_pole", a0=-1000)
    assert not failed
    assert values["pm_deg"] < 0


def test_loop_gain_without_current_probe_fails(tmp_path):
    values, failed = run_case(tmp_path, "loop_two_pole", drop="itian")
    assert failed
    assert "pm_deg" not in values


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("tau, v0", [(50e-9, 0.4), (50e-9, 0.8), (100e-9, 0.4)])
def test_settle_single_pole(tmp_path, tau, v0):
    values, failed = run_case(tmp_path, "settle_rc", tau=tau, v0=v0)
    assert not failed
    assert values["settle_ns"] == pytest.approx(tau * math.log(100) * 1e9, abs=1.5)


def test_settle_never_in_band_fails(tmp_path):
    values, failed = run_case(tmp_path, "settle_rc", tau=500e-9)
    assert failed
    assert "settle_ns" not in values


def test_settle_leaving_band_reports_whole_window(tmp_path):
    values, failed = run_case(tmp_path, "settle_rc", tau=20e-9, v1=0.61)
    assert not failed
    assert values["settle_ns"] == pytest.approx(900, abs=0.5)


def test_settle_without_signal_fails(tmp_path):
    values, failed = run_case(tmp_path, "settle_rc", drop="r1")
    assert failed
    assert "settle_ns" not in values


# ----------------------------------------------------------------------------
# settling about the final value
# ----------------------------------------------------------------------------
def single_pole_settle(tau, step, window, quiet=100e-9, tol=2e-3):
    """Last exit from the band about the average of the window's last stretch, in ns."""
    rest = tau / quiet * (math.exp(-(window - quiet) / tau) - math.exp(-window / tau))
    return -tau * math.log(rest + tol / abs(step)) * 1e9


@pytest.mark.parametrize("tau, v0, v1, v2", [
    (50e-9, 0.4, 0.6, 0.4),
    (50e-9, 0.4, 0.605, 0.395),
    (100e-9, 0.4, 0.6, 0.3),
    (100e-9, 0.3, 0.6, 0.4),
])
def test_settle_final_single_pole(tmp_path, tau, v0, v1, v2):
    values, failed = run_case(tmp_path, "settle_final_rc", tau=tau, v0=v0, v1=v1, v2=v2)
    assert not failed
    assert values["settle_ns"] == pytest.approx(single_pole_settle(tau, v1 - v0, 1e-6), abs=1.5)
    assert values["fall_settle_ns"] == pytest.approx(single_pole_settle(tau, v1 - v2, 0.9e-6), abs=1.5)


@pytest.mark.parametrize("first, second, settled", [
    (5e-3, -5e-3, 406.0),
    (-5e-3, 5e-3, 406.0),
    (8e-3, -3e-3, 403.33),
    (-3e-3, 8e-3, 407.5),
    (8e-3, 1.5e-3, 207.5),
    (-8e-3, -1.5e-3, 207.5),
])
def test_settle_final_takes_last_exit(tmp_path, first, second, settled):
    values, failed = run_case(tmp_path, "settle_final_ring", first=first, second=second)
    assert not failed
    assert values["settle_ns"] == pytest.approx(settled, abs=0.5)


def test_settle_final_still_moving_fails(tmp_path):
    values, failed = run_case(tmp_path, "settle_final_rc", tau=500e-9)
    assert failed
    assert "settle_ns" not in values


def test_settle_final_failed_second_use_keeps_no_result(tmp_path):
    values, failed = run_case(tmp_path, "settle_final_rc", drift=10e-3)
    assert failed
    assert values["settle_ns"] == pytest.approx(single_pole_settle(50e-9, 0.2, 1e-6), abs=1.5)
    assert "fall_settle_ns" not in values


def test_settle_final_without_step_fails(tmp_path):
    values, failed = run_case(tmp_path, "settle_final_rc", v1=0.4)
    assert failed
    assert "settle_ns" not in values
    assert "fall_settle_ns" not in values


@pytest.mark.parametrize("drop", ["r1", "let settle_quiet", "let settle_tol"])
def test_settle_final_missing_input_fails(tmp_path, drop):
    values, failed = run_case(tmp_path, "settle_final_rc", drop=drop)
    assert failed
    assert "settle_ns" not in values
    assert "fall_settle_ns" not in values


# ----------------------------------------------------------------------------
# window error
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("up, down, worst", [(5e-3, 3e-3, 5.0), (3e-3, 5e-3, 5.0), (1e-3, 2e-3, 2.0)])
def test_window_error_picks_larger_side(tmp_path, up, down, worst):
    values, failed = run_case(tmp_path, "window_error", up=up, down=down)
    assert not failed
    assert values["error_mv"] == pytest.approx(worst, abs=0.05)


# ----------------------------------------------------------------------------
# start point
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0, 0.5e-3, -0.5e-3])
def test_start_point_at_dc(tmp_path, offset):
    values, failed = run_case(tmp_path, "start_point", offset=offset)
    assert not failed
    assert values["node_mv"] == pytest.approx(600 + offset*1e3, abs=0.01)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_start_point_off_target_fails(tmp_path, offset):
    values, failed = run_case(tmp_path, "start_point", offset=offset)
    assert failed
    assert "node_mv" not in values


def test_start_point_without_dc_solution_fails(tmp_path):
    values, failed = run_case(tmp_path, "start_point", broken=1)
    assert failed
    assert "node_mv" not in values


@pytest.mark.parametrize("drop", ["let start_sig", "let start_tol"])
def test_start_point_missing_input_fails(tmp_path, drop):
    values, failed = run_case(tmp_path, "start_point", drop=drop)
    assert failed
    assert "node_mv" not in values


# ----------------------------------------------------------------------------
# delivered current
# ----------------------------------------------------------------------------
def test_delivered_counts_leak_into_line(tmp_path):
    values, failed = run_case(tmp_path, "delivered_leak")
    assert not failed
    assert values["ipd_ua"] == pytest.approx(2.0, rel=0.02)


def test_delivered_with_missing_source_fails(tmp_path):
    values, failed = run_case(tmp_path, "delivered_leak", drop="vref ")
    assert failed
    assert "ipd_ua" not in values


# ----------------------------------------------------------------------------
# converter admittance
# ----------------------------------------------------------------------------
def ideal_converter(gain, cn, cload, fpole, rload, at=5e6):
    """Cancelled capacitance at one frequency and lowest net load on the ac grid."""
    def cancel(f):
        real_gain = gain / (1 + (f / fpole) ** 2)
        return cn * (real_gain - 1)

    grid = [1e5 * 10 ** (k / 40) for k in range(121)]
    net = [cload / (1 + (2 * math.pi * f * rload * cload) ** 2) - cancel(f) for f in grid]
    return cancel(at) * 1e12, min(net) * 1e12


@pytest.mark.parametrize("gain, cn, cload, fpole, rload", [
    (4, 3.3e-12, 20e-12, 1e12, 1e-3),
    (2, 3.3e-12, 20e-12, 1e12, 1e-3),
    (4, 3.3e-12, 20e-12, 20e6, 1e-3),
    (4, 3.3e-12, 20e-12, 1e12, 300),
])
def test_admittance_ideal_converter(tmp_path, gain, cn, cload, fpole, rload):
    values, failed = run_case(tmp_path, "admittance_ideal", gain=gain, cn=cn, cload=cload, fpole=fpole, rload=rload)
    cancel, lowest = ideal_converter(gain, cn, cload, fpole, rload)
    assert not failed
    assert values["c_cancel_pf"] == pytest.approx(cancel, rel=0.005)
    assert values["c_net_pf"] == pytest.approx(lowest, rel=0.005, abs=0.01)


def test_admittance_without_line_probe_fails(tmp_path):
    values, failed = run_case(tmp_path, "admittance_ideal", drop="vline")
    assert failed
    assert "c_net_pf" not in values
