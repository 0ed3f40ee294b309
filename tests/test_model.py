# ============================================================================
# test_model.py  known-answer tests of the real-number model
# ============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "line_driver_model.sv", ROOT / "rtl" / "seq.sv"]
sys.path.insert(0, str(ROOT / "model"))
import run_model as fit  # noqa: E402


def run_model(tmp_path, **parameters):
    build = tmp_path / "model.vvp"
    options = [f"-Pmodel_tb.{key}={value}" for key, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(build), *options, *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, check=True, timeout=120)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def second_order_settle_ns(ugb_hz, pm_deg, band=0.01):
    """1% settling of the closed two-pole loop's step response, from its closed form."""
    crossover = 2 * math.pi * ugb_hz
    pole = crossover * math.tan(math.radians(pm_deg))
    gain = crossover * math.sqrt(1 + (crossover / pole) ** 2)
    natural = math.sqrt(gain * pole)
    zeta = pole / (2 * natural)
    last = 0.0
    for step in range(1, 200000):
        t = step * 1e-11
        if zeta < 1:
            damped = natural * math.sqrt(1 - zeta ** 2)
            phase = math.acos(zeta)
            response = 1 - math.exp(-zeta * natural * t) / math.sqrt(1 - zeta ** 2) * math.sin(damped * t + phase)
        else:
            roots = [-natural * (zeta - s * math.sqrt(zeta ** 2 - 1)) for s in (1, -1)]
            response = 1 + (roots[1] * math.exp(roots[0] * t) - roots[0] * math.exp(roots[1] * t)) / (roots[0] - roots[1])
        if abs(response - 1) > band:
            last = t
    return last * 1e9


@pytest.mark.parametrize("ugb_hz, pm_deg", [(9e6, 65.0), (4.5e6, 65.0), (9e6, 45.0)])
def test_model_settles_as_second_order(tmp_path, ugb_hz, pm_deg):
    figures = run_model(tmp_path, UGB_HZ=ugb_hz, PM_DEG=pm_deg, SLEW_V_PER_US=1000.0, EDGE_NS=0.0, LINE_C_F=1e-18)
    expected = second_order_settle_ns(ugb_hz, pm_deg)
    assert figures["model_settle_ns"] == pytest.approx(expected, rel=0.02, abs=0.5)


def test_model_slew_limits_the_step(tmp_path):
    fast = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=65.0, SLEW_V_PER_US=1000.0)["model_settle_ns"]
    slow = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=65.0, SLEW_V_PER_US=1.0)["model_settle_ns"]
    assert slow > 200 > fast


def test_model_wake_follows_sequencer(tmp_path):
    # PD falls at 200 ns; two synchroniser edges, one cycle to BIAS and four
    # in BIAS put en_main 500 ns to 600 ns after it, and the bias delay adds on.
    quick = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=65.0, SLEW_V_PER_US=1000.0, BIAS_NS=100.0)["model_wake_us"]
    assert 0.5 < quick < 0.75


# ---------------------------------------------------------------------------
# modes
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("lp, ugb_hz", [(0, 9e6), (1, 4.5e6)])
def test_each_mode_settles_with_its_own_loop(tmp_path, lp, ugb_hz):
    # The dark loop crosses over at half the cancelling loop's frequency, so a
    # swapped mode settles 2x too early or too late.
    figures = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=65.0, SLEW_V_PER_US=1000.0, UGB_DARK_HZ=4.5e6,
                        PM_DARK_DEG=65.0, SLEW_DARK_V_PER_US=1000.0, EDGE_NS=0.0, LINE_C_F=1e-18, LP=lp)
    assert figures["model_settle_ns"] == pytest.approx(second_order_settle_ns(ugb_hz, 65.0), rel=0.02, abs=0.5)


@pytest.mark.parametrize("lp, low, high", [(0, 0.9, 1.15), (1, 1.2, 1.32)])
def test_wake_is_dark_until_en_nic(tmp_path, lp, low, high):
    # The dark loop slews at 1 V/us and the cancelling one at 1000 V/us, and
    # the bias delay is 100 ns. EN_MAIN comes 0.5 us to 0.6 us after PD
    # release. In the low-power mode the whole 0.6 V is slewed dark, 0.6 us;
    # in the cancellation mode EN_NIC ends the slow slew 0.4 us after EN_MAIN.
    figures = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=65.0, SLEW_V_PER_US=1000.0, UGB_DARK_HZ=9e6,
                        PM_DARK_DEG=65.0, SLEW_DARK_V_PER_US=1.0, BIAS_NS=100.0, LP=lp)
    assert low < figures["model_wake_us"] < high


def test_model_wake_waits_for_supply_good(tmp_path):
    # The detector's start delays the reset's release and so the whole wake;
    # 300 ns is three clock cycles, so the wake moves by 200 ns to 400 ns.
    quick = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=65.0, SLEW_V_PER_US=1000.0, BIAS_NS=100.0)["model_wake_us"]
    held = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=65.0, SLEW_V_PER_US=1000.0, BIAS_NS=100.0,
                     GOOD_NS=300.0)["model_wake_us"]
    assert 0.2 < held - quick < 0.4


def test_fit_fails_without_transistor_figures(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(empty), "SIGNOFF_NETLIST": str(empty)}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "settle", "wake"], env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "loop gave no" in done.stderr
    assert "settle_error_pct" not in done.stdout


@pytest.mark.parametrize("arguments", [[], ["settle", "settling"]])
def test_fit_refuses_an_unknown_part(tmp_path, arguments):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "none", "SIGNOFF_NETLIST": "none"}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), *arguments], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "usage" in done.stderr
    assert not list(tmp_path.iterdir())


def loop_and_line_settle_ns(ugb_hz, pm_deg, tau_line, band=0.01):
    """1% settling at the far end: the two-pole loop followed by one lag, by RK4 at 1 ps."""
    crossover = 2 * math.pi * ugb_hz
    pole = crossover * math.tan(math.radians(pm_deg))
    gain = crossover * math.sqrt(1 + (crossover / pole) ** 2)

    def slope(state):
        out, rate, far = state
        return (rate, gain * pole * (1 - out) - pole * rate, (out - far) / tau_line)

    state, step, last = (0.0, 0.0, 0.0), 1e-12, 0.0
    for index in range(1, 1000000):
        k1 = slope(state)
        k2 = slope([x + step / 2 * k for x, k in zip(state, k1)])
        k3 = slope([x + step / 2 * k for x, k in zip(state, k2)])
        k4 = slope([x + step * k for x, k in zip(state, k3)])
        state = [x + step / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
        if abs(state[2] - 1) > band:
            last = index * step
    return last * 1e9


def test_far_end_lags_by_half_the_line_rc(tmp_path):
    # A 2 kohm, 20 pF line adds a lag of R C / 2 = 20 ns at the far end,
    # where the settling is measured; a lag of R C would settle about 2x later.
    figures = run_model(tmp_path, UGB_HZ=10e6, PM_DEG=85.0, SLEW_V_PER_US=1000.0, EDGE_NS=0.0,
                        LINE_R_OHM=2000.0, LINE_C_F=20e-12)
    expected = loop_and_line_settle_ns(10e6, 85.0, 20e-9)
    assert figures["model_settle_ns"] == pytest.approx(expected, rel=0.02)


def test_margin_above_ninety_is_taken_as_89(tmp_path):
    # A margin of 94 deg has no two-pole form; the model must settle as at 89 deg,
    # not diverge through a negative second pole.
    above = run_model(tmp_path, UGB_HZ=9e6, PM_DEG=94.0, SLEW_V_PER_US=1000.0, EDGE_NS=0.0, LINE_C_F=1e-18)
    assert above["model_settle_ns"] == pytest.approx(second_order_settle_ns(9e6, 89.0), rel=0.02, abs=0.5)


@pytest.mark.parametrize("parameter, value", [("UGB_HZ", -9e6), ("PM_DEG", 0.0), ("SLEW_V_PER_US", 0.0),
                                              ("UGB_DARK_HZ", 0.0), ("PM_DARK_DEG", 180.0),
                                              ("SLEW_DARK_V_PER_US", -5.0), ("GOOD_NS", -1.0)])
def test_model_refuses_a_parameter_out_of_range(tmp_path, parameter, value):
    build = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), f"-Pmodel_tb.{parameter}={value}", *map(str, SOURCES)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "parameter out of range" in done.stdout + done.stderr
    assert "model_settle_ns" not in done.stdout


# ---------------------------------------------------------------------------
# fit script
# ---------------------------------------------------------------------------
def test_deck_sets_the_mode_once(tmp_path):
    source = tmp_path / "bench.spice"
    source.write_text("* bench\n.include line.spice\n.param lp = 0\nven en 0 {vdd*(1-lp)}\n.end\n")
    text = fit.deck(source, "header.spice", "cells.spice", lp=1)
    assert ".param lp = 1" in text
    assert ".param lp = 0" not in text
    assert f".include {(tmp_path / 'line.spice').resolve()}" in text
    assert ".param lp = 0" in fit.deck(source, "header.spice", "cells.spice")


@pytest.mark.parametrize("body", ["ven en 0 {vdd}\n", ".param lp = 0\n.param lp = 1\n"])
def test_deck_refuses_a_bench_without_one_mode(tmp_path, body):
    source = tmp_path / "bench.spice"
    source.write_text("* bench\n" + body + ".end\n")
    with pytest.raises(SystemExit):
        fit.deck(source, "header.spice", "cells.spice", lp=1)


def wake_file(path, en_nic, rdy=1.8, names="time v(pd) v(xdut.en_nic) v(rdy)"):
    rows = [f"{t:e} {1.8 if t < 2e-7 else 0.0:e} {en_nic if t > 1e-6 else 0.0:e} {rdy if t > 1.5e-6 else 0.0:e}"
            for t in (0.0, 1e-7, 5e-7, 1.2e-6, 2e-6, 3e-6)]
    path.write_text(f" {names}\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("en_nic, dark", [(0.02, True), (1.8, False), (0.95, False), (0.85, True)])
def test_converter_dark_reads_en_nic_against_half_the_supply(tmp_path, en_nic, dark):
    assert fit.converter_dark(wake_file(tmp_path / "wake.txt", en_nic)) is dark


@pytest.mark.parametrize("rdy, names", [(0.3, "time v(pd) v(xdut.en_nic) v(rdy)"),
                                        (1.8, "time v(pd) v(xdut.en_main) v(rdy)")])
def test_converter_dark_refuses_a_wake_it_cannot_read(tmp_path, rdy, names):
    with pytest.raises(SystemExit):
        fit.converter_dark(wake_file(tmp_path / "wake.txt", 0.0, rdy=rdy, names=names))
