#!/usr/bin/env python3
# ============================================================================
# datasheet.py  datasheet tables from the sign-off runs
# ============================================================================
"""Writes doc/datasheet.rst from doc/datasheet.rst.in, with each @table NAME@
line replaced by a table of figures read from the runs that made them."""

import csv
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
TARGET = ROOT / "doc" / "datasheet.rst"
CONFIG = ROOT / "signoff" / "line_driver.toml"
SIGNOFF = ROOT / "build" / "signoff" / "line_driver"
CORE = ROOT / "build" / "signoff" / "nic_core"
MISMATCH = ROOT / "build" / "signoff" / "mismatch" / "spec" / "values.csv"
EXTRA = ROOT / "build" / "datasheet" / "corners"
EXTRA_LP = ROOT / "build" / "datasheet" / "corners_lp"
LINES = ROOT / "build" / "datasheet" / "lines"
LINES_NIC = ROOT / "build" / "datasheet" / "lines_nic"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
EXTRA_BENCHES = ["noise", "psrr", "loop_nic_off", "soft_start", "model_wake"]
EXTRA_LP_BENCHES = ["noise", "psrr", "soft_start", "rewake", "long_pd", "ramp"]
LINE_PF = [12, 16, 20, 40]
LP = "_lp_1.0"        # run folders of signoff sim --at lp=1
LP_ROW = "_lp_1"      # run folders of the sign-off rows with at = {lp = 1}
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
PD_RELEASE_US = 0.2   # PD falls at 200 ns in tb/whole.spice

RUN_SIGNOFF = "signoff run signoff/line_driver.toml"
RUN_CORE = "signoff run signoff/nic_core.toml"
RUN_MISMATCH = "make mismatch"
RUN_EXTRA = "signoff sim, make datasheet"


def fail(message):
    sys.exit(f"datasheet: {message}")


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def stale_report(report):
    """Why a sign-off run did not read exactly the files that are there now."""
    if not report.is_file():
        return f"there is no {report.relative_to(ROOT)}"
    for name, digest in json.loads(report.read_text())["inputs"].items():
        path = (ROOT / name).resolve()
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            return f"{report.relative_to(ROOT)} is older than {name}"
    return None


def stale_mismatch():
    """Why the mismatch run is older than what it simulated."""
    if not MISMATCH.is_file():
        return f"there is no {MISMATCH.relative_to(ROOT)}"
    sources = [ROOT / "tb" / f"{bench}.spice" for bench in ("settle", "loop", "nic_loop", "line", "mode")]
    sources += list((ROOT / "tb" / "measure").glob("*.ctl")) + list((ROOT / "spice").glob("*.spice"))
    sources += [ROOT / "build" / "netlist" / f"{cell}.spice"
                for cell in ("bias_core", "main_amp", "seq_power", "supply_good")]
    sources += [ROOT / "build" / "seq" / "seq.spice"]
    sources += [ROOT / "build" / "layout" / "nic_core.gds", ROOT / "tb" / "mismatch.rows.toml", CONFIG]
    for source in sources:
        if not source.is_file():
            return f"there is no {source.relative_to(ROOT)}"
        if source.stat().st_mtime > MISMATCH.stat().st_mtime:
            return f"{MISMATCH.relative_to(ROOT)} is older than {source.relative_to(ROOT)}"
    return None


def current(report):
    reason = stale_report(report)
    if reason:
        fail(f"{reason}; run make datasheet, which reruns it")


def figures(text):
    """The figures printed as name = value in a log, the last of each."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values


def printed(folder):
    """The figures that a run printed, from its run.log or command.log."""
    for log in ("run.log", "command.log"):
        if (folder / log).is_file():
            return figures((folder / log).read_text())
    fail(f"no log in {folder}")


class Runs:
    def __init__(self, spec):
        self.spec = spec
        self.cache = {}

    def figure(self, bench, corner, name):
        folder = self.spec / bench / corner
        if folder not in self.cache:
            self.cache[folder] = printed(folder)
        if name not in self.cache[folder]:
            fail(f"{folder} printed no {name}")
        return self.cache[folder][name]

    def samples(self, bench, name):
        found = []
        for corner in CORNERS:
            for folder in sorted((self.spec / bench).glob(f"{corner}_sample_*")):
                found.append(self.figure(bench, folder.name, name))
        return found


def row_values(path, row):
    """Each value of one row in a values.csv, with where it was taken."""
    with open(path, newline="") as handle:
        found = [(line["where"], float(line["value"])) for line in csv.DictReader(handle) if line["row"] == row]
    if not found:
        fail(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} has no row {row}")
    return found


def simulated(done):
    """Whether signoff sim ran every bench to its figures. It also exits with 1
    when a row is missed, which the datasheet reports as a figure, but never
    when a run gave no value."""
    if done.returncode == 0:
        return True
    text = done.stdout + done.stderr
    missed = re.findall(r"(?m)^row \S+, missed\b", text)
    broken = re.search(r"(?m)^row \S+, not measured|^SIGNOFF ERROR|Traceback", text)
    return done.returncode == 1 and bool(missed) and not broken


def simulate_extra(benches, folder, *at):
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "8", "--out", str(folder)]
    for values in at:
        command += ["--at", values]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder.parent / f"{folder.name}.log"
    log.write_text(done.stdout + done.stderr)
    if not simulated(done):
        fail(f"signoff sim failed (see {log})")


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------
def number(value):
    if value is None:
        return ""
    size = abs(value)
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return "\n".join(lines)


def per_corner(title, unit_rows, runs, suffix=""):
    """One row a figure, one column a corner. The suffix names the run folders
    of a row with conditions of its own, such as tt_vref_dc_0.4."""
    rows = []
    for label, unit, bench, name, scale, source in unit_rows:
        rows.append([label, unit] + [number(runs(bench).figure(bench, corner + suffix, name) * scale)
                                     for corner in CORNERS] + [source])
    return list_table([title, "Unit"] + CORNERS + ["Run"], rows, [34, 8, 9, 9, 9, 9, 22])


TRANSIENTS = [
    ("Step on OUT at PD entry", "rewake", "pd_step_out_mv"),
    ("Step at the far end at PD entry", "rewake", "pd_step_far_mv"),
    ("Overshoot on OUT, wake from 0 V", "rewake", "fresh_over_out_mv"),
    ("Overshoot at the far end, wake from 0 V", "rewake", "fresh_over_far_mv"),
    ("OUT, re-wake after a 300 ns pulse", "rewake", "long_peak_out_mv"),
    ("Far end, re-wake after a 300 ns pulse", "rewake", "long_peak_far_mv"),
    ("OUT, re-wake after a 20 ns pulse", "rewake", "short_peak_out_mv"),
    ("Far end, re-wake after a 20 ns pulse", "rewake", "short_peak_far_mv"),
    ("OUT, line held until EN_MAIN", "rewake", "held_peak_out_mv"),
    ("Far end, line held until EN_MAIN", "rewake", "held_peak_far_mv"),
    ("OUT, wake after a long power-down, line floating", "long_pd", "float_peak_out_mv"),
    ("Far end, wake after a long power-down, line floating", "long_pd", "float_peak_far_mv"),
    ("OUT, wake after a long power-down, line held", "long_pd", "held_peak_out_mv"),
    ("Far end, wake after a long power-down, line held", "long_pd", "held_peak_far_mv"),
]


def transient_rows(source):
    return [(label, "mV", bench, name, 1.0, f"{source} ({bench})") for label, bench, name in TRANSIENTS]


def noise_rows(source):
    return [(label, unit, bench, name, 1.0, f"{source} ({bench})") for label, unit, bench, name in (
        ("Far-end noise, 100 Hz to 10 MHz, macro", "uV rms", "noise", "noise_far_uv"),
        ("Share of the reference's 1 kohm", "uV rms", "noise", "noise_far_rref_uv"),
        ("Spot noise at the far end, 1 kHz", "nV/rtHz", "noise", "spot_far_1k_nv"),
        ("Spot noise at the far end, 100 kHz", "nV/rtHz", "noise", "spot_far_100k_nv"),
        ("Supply rejection at 10 kHz", "dB", "psrr", "psrr_10k_db"),
        ("Supply rejection at 1 MHz", "dB", "psrr", "psrr_1m_db"))]


def soft_start_rows(source):
    return [(f"VREF at {level / 1000:.2f} V", "mV", "soft_start", f"error_{level}_mv", 1.0, f"{source} (soft_start)")
            for level in (100, 150, 200, 400)]


def ramp_rows(source):
    return [(label, unit, "ramp", name, 1.0, f"{source} (ramp)") for label, unit, name in (
        ("VDD at the detector's release", "V", "vdd_at_release"),
        ("Peak of OUT above its settled value", "mV", "peak_out_mv"),
        ("Peak of the far end above its settled value", "mV", "peak_far_mv"),
        ("Release to far end within 1%", "us", "wake_from_release_us"),
        ("RDY after the far end's entry into 1%", "us", "rdy_after_band_us"))]


def corner_values(spec, row, scale=1.0):
    """A row's value at each corner, in corner order, from a values.csv whose
    "where" starts with the corner ("tt temp=125", "tt, sigma of 30 samples")."""
    found = {re.split(r"[ ,]", where)[0]: value * scale for where, value in row_values(spec, row)}
    if sorted(found) != sorted(CORNERS):
        fail(f"the {row} row has not one value a corner")
    return [found[corner] for corner in CORNERS]


def lower_bounds(spec, row, scale=1.0):
    """Mean minus three sigma at each corner, in corner order, from a row judged
    with statistic "3sigma", whose values.csv gives each corner the mean minus
    and the mean plus three sigma, in either order."""
    found = {}
    for where, value in row_values(spec, row):
        if "3sigma" not in where:
            fail(f"the {row} row's place {where!r} names no three-sigma statistic")
        found.setdefault(re.split(r"[ ,]", where)[0], []).append(value * scale)
    if sorted(found) != sorted(CORNERS) or any(len(pair) != 2 for pair in found.values()):
        fail(f"the {row} row has not two values a corner")
    return [min(found[corner]) for corner in CORNERS]


def three_sigma_rows(spec, mode, source):
    """The loop's rows judged as mean minus three sigma, for one mode ("" or "_lp")."""
    rows = []
    for label, unit, limit, row, scale in (
            ("Unity-gain bandwidth, mean minus three sigma", "MHz", "at least 6", f"ugb{mode}_3sigma", 1e-6),
            ("Main-loop phase margin, mean minus three sigma", "deg", "at least 55", f"pm{mode}_3sigma", 1.0)):
        bounds = lower_bounds(spec, row, scale)
        rows.append([label, number(min(bounds)), number(bounds[0]), "", unit, limit,
                     "4 corners, 30 samples a corner", f"{source} (loop)"])
    return rows


def electrical_lp(signoff):
    spec = SIGNOFF / "spec" / "values.csv"
    source = f"extracted core; {RUN_SIGNOFF}"
    rows = []

    def add(label, unit, limit, row, bench, mismatch_row=None, scale=1.0):
        values = corner_values(spec, row, scale)
        over, run = "4 corners", f"{source} ({bench})"
        drawn = [value * scale for _, value in row_values(MISMATCH, mismatch_row)] if mismatch_row else []
        if drawn:
            over, run = "4 corners, 10 samples a corner", f"{source} ({bench}), {RUN_MISMATCH}"
        rows.append([label, number(min(values + drawn)), number(values[0]), number(max(values + drawn)), unit,
                     limit, over, run])

    add("Unity-gain bandwidth into the line", "MHz", "at least 6", "ugb_lp", "loop", "ugb_lp_mismatch", 1e-6)
    add("Main-loop phase margin", "deg", "at least 55", "pm_lp", "loop", "pm_lp_mismatch")
    rows += three_sigma_rows(spec, "_lp", source)
    add("1% settling, 0.4 V to 0.6 V, far end", "ns", "at most 400", "settle_lp", "settle", "settle_lp_mismatch")
    add("Wake, PD release to far end within 1% of 0.6 V", "us", "at most 2", "wake_lp", "mode", "wake_lp_mismatch")
    add("Far-end error from 0.6 V after wake", "mV", "at most 6", "function_lp", "mode")
    add("Untrimmed offset, standard deviation, 30 samples a corner", "mV", "at most 3 (stretch)", "offset_lp",
        "offset")
    values = [signoff.figure("mode", corner, "idd_ma") for corner in CORNERS]
    rows.append(["Supply current, awake and settled", number(min(values)), number(values[0]), number(max(values)),
                 "mA", "at most 0.40 at tt", "4 corners", f"{source} (mode)"])
    add("Power-down current at 125 C, LP high", "uA", "at most 1", "ipd_lp", "pd")
    return list_table(["Characteristic", "Min", "Typ", "Max", "Unit", "Limit", "Over", "Source and run"], rows,
                      [24, 7, 7, 7, 6, 10, 14, 25])


def modes(signoff):
    """Both modes side by side at each corner, with FOM_L = crossover x 20 pF / supply current."""
    rows = []
    figures = {}
    for mode, suffix, idd_bench in (("cancellation", "", "whole"), ("low-power", LP_ROW, "mode")):
        ugb = [signoff.figure("loop", corner + suffix, "ugb_hz") * 1e-6 for corner in CORNERS]
        margin = [signoff.figure("loop", corner + suffix, "pm_deg") for corner in CORNERS]
        idd = [signoff.figure(idd_bench, corner, "idd_ma") for corner in CORNERS]
        figures[mode] = (ugb, margin, idd, [u * 20.0 / i for u, i in zip(ugb, idd)])
    labels = [("Crossover", "MHz", "loop"), ("Phase margin", "deg", "loop"),
              ("Supply current", "mA", "whole, mode"), ("FOM_L, crossover x 20 pF / current", "MHz pF/mA", "")]
    for index, (label, unit, bench) in enumerate(labels):
        for mode in figures:
            run = f"extracted core; {RUN_SIGNOFF} ({bench})" if bench else "from the rows above"
            rows.append([f"{label}, {mode} mode", unit] + [number(value) for value in figures[mode][index]] + [run])
    return list_table(["Figure", "Unit"] + CORNERS + ["Run"], rows, [34, 8, 9, 9, 9, 9, 22])


def line_range(lines, lines_nic):
    """The worst of the four corners on each line capacitance, per mode."""
    rows = []
    for label, runs, bench, name, mode, scale in (
            ("Crossover, cancellation mode", lines, "loop", "ugb_hz", "_lp_0.0", 1e-6),
            ("Phase margin, cancellation mode", lines, "loop", "pm_deg", "_lp_0.0", 1.0),
            ("Converter loop margin, cancellation mode", lines_nic, "nic_loop", "pm_deg", "", 1.0),
            ("Crossover, low-power mode", lines, "loop", "ugb_hz", "_lp_1.0", 1e-6),
            ("Phase margin, low-power mode", lines, "loop", "pm_deg", "_lp_1.0", 1.0)):
        cells = []
        for picofarads in LINE_PF:
            values = [runs.figure(bench, f"{corner}_line_c_{picofarads}p{mode}", name) * scale
                      for corner in CORNERS]
            cells.append(number(min(values)))
        rows.append([label] + cells)
    return list_table(["Least over the four corners"] + [f"{picofarads} pF" for picofarads in LINE_PF], rows,
                      [40] + [15] * len(LINE_PF))


def mode_change(signoff):
    rows = []
    source = f"extracted core; {RUN_SIGNOFF} (mode)"
    for label, unit, name, row in (
            ("OUT, low-power to cancellation", "mV", "to_run_out_mv", "mode_to_run_out_mismatch"),
            ("Far end, low-power to cancellation", "mV", "to_run_far_mv", "mode_to_run_far_mismatch"),
            ("OUT, cancellation to low-power", "mV", "to_lp_out_mv", "mode_to_lp_out_mismatch"),
            ("Far end, cancellation to low-power", "mV", "to_lp_far_mv", "mode_to_lp_far_mismatch"),
            ("Lowest RDY through both changes, share of VDD", "", "rdy_low_frac", None),
            ("LP falling to EN_NIC rising", "us", "to_run_us", None),
            ("LP rising to EN_WARM falling", "us", "to_lp_us", None)):
        values = [signoff.figure("mode", corner, name) for corner in CORNERS]
        drawn = [value for _, value in row_values(MISMATCH, row)] if row else []
        worst = number(max(drawn)) if drawn else ""
        rows.append([label, unit] + [number(value) for value in values] + [worst, source])
    return list_table(["Figure", "Unit"] + CORNERS + ["Worst of 40 samples", "Run"], rows,
                      [30, 6, 8, 8, 8, 8, 10, 22])


def electrical(signoff, mismatch_rows):
    spec = SIGNOFF / "spec" / "values.csv"
    rows = []

    def add(label, unit, limit, values, typical, samples, run):
        rows.append([label, number(min(values)), number(typical), number(max(values)), unit, limit, samples, run])

    def corners(bench, name, scale=1.0):
        return [signoff.figure(bench, corner, name) * scale for corner in CORNERS]

    def with_mismatch(label, unit, limit, bench, name, row, scale=1.0):
        values = corners(bench, name, scale)
        drawn = [value * scale for _, value in row_values(MISMATCH, row)]
        add(label, unit, limit, values + drawn, values[0], "4 corners, 10 samples a corner",
            f"extracted core; {RUN_SIGNOFF} ({bench}), {RUN_MISMATCH}")

    def with_samples(label, unit, limit, bench, name, scale=1.0):
        values = corners(bench, name, scale)
        drawn = [value * scale for value in signoff.samples(bench, name)]
        if len(drawn) != 10 * len(CORNERS):
            fail(f"{bench} has {len(drawn)} mismatch samples in the sign-off run, not {10 * len(CORNERS)}")
        add(label, unit, limit, values + drawn, values[0], "4 corners, 10 samples a corner",
            f"extracted core; {RUN_SIGNOFF} ({bench})")

    def at_corners(label, unit, limit, bench, name, scale=1.0, offset=0.0):
        values = [value + offset for value in corners(bench, name, scale)]
        add(label, unit, limit, values, values[0], "4 corners", f"extracted core; {RUN_SIGNOFF} ({bench})")

    with_mismatch("Unity-gain bandwidth into the line", "MHz", "at least 6", "loop", "ugb_hz", "ugb_mismatch", 1e-6)
    with_mismatch("Main-loop phase margin", "deg", "at least 55", "loop", "pm_deg", "pm_mismatch")
    rows += three_sigma_rows(spec, "", f"extracted core; {RUN_SIGNOFF}")
    with_mismatch("Converter loop phase margin", "deg", "at least 45", "nic_loop", "pm_deg", "nic_pm_mismatch")
    at_corners("Converter loop crossover", "MHz", "", "nic_loop", "ugb_hz", 1e-6)
    with_samples("Cancelled capacitance at 5 MHz", "pF", "7 to 13", "nic_ac", "c_cancel_pf")
    at_corners("Lowest net load, 0.1 MHz to 100 MHz", "pF", "at least 2", "nic_ac", "c_net_pf")
    with_mismatch("1% settling, 0.4 V to 0.6 V, far end", "ns", "at most 400", "settle", "settle_ns",
                  "settle_mismatch")
    at_corners("Slew rate at the far end, 0.45 V to 0.55 V", "V/us", "", "settle", "slew_v_per_us")
    with_samples("Wake, PD release to far end within 1% of 0.6 V", "us", "at most 2", "whole", "wake_us")
    at_corners("RDY after PD release", "us", "", "whole", "rdy_us", offset=-PD_RELEASE_US)
    at_corners("Far-end error from 0.6 V after wake", "mV", "at most 6", "whole", "error_mv")
    at_corners("Step on OUT after EN_NIC", "mV", "at most 6", "whole", "nic_step_mv")

    values = corner_values(spec, "offset")
    add("Untrimmed offset, standard deviation", "mV", "at most 3 (stretch)", values, values[0],
        "4 corners, 30 samples a corner", f"extracted core; {RUN_SIGNOFF} (offset)")

    at_corners("Supply current, awake and settled", "mA", "at most 1.6 at tt", "whole", "idd_ma")
    # the pd bench runs each corner at 125 C, under a folder of its own name
    values = corner_values(spec, "ipd")
    add("Power-down current at 125 C", "uA", "at most 1", values, values[0], "4 corners, each at 125 C",
        f"extracted core; {RUN_SIGNOFF} (pd)")
    at_corners("Bias start-up to within 5%", "ns", "at most 500", "bias_start", "start_ns")
    return list_table(["Characteristic", "Min", "Typ", "Max", "Unit", "Limit", "Over", "Source and run"], rows,
                      [24, 7, 7, 7, 6, 10, 14, 25])


def sequencer(signoff):
    figures = printed(SIGNOFF / "spec" / "seq_flow" / "tt")
    bench = printed(SIGNOFF / "spec" / "seq_bench" / "tt")
    for name in ("corner_setup_ns", "corner_hold_ns"):
        if name not in figures:
            text = (SIGNOFF / "spec" / "seq_flow" / "tt" / "command.log").read_text()
            match = re.search(rf"^{name} = (\S+) (\S+)$", text, re.M)
            if not match:
                fail(f"seq_flow printed no {name}")
            figures[name] = (float(match[1]), float(match[2]))
    for name in ("setup_slack_ns", "hold_slack_ns", "violations"):
        if name not in figures:
            fail(f"seq_flow printed no {name}")
    if "failures" not in bench:
        fail("seq_bench printed no failures")
    rows = [
        ["Setup slack, slow corner (ss, -40 C, 1.60 V)", number(figures["corner_setup_ns"][0]), "ns", "at least 0"],
        ["Setup slack, fast corner (ff, -40 C, 1.95 V)", number(figures["corner_setup_ns"][1]), "ns", "at least 0"],
        ["Hold slack, slow corner", number(figures["corner_hold_ns"][0]), "ns", "at least 0"],
        ["Hold slack, fast corner", number(figures["corner_hold_ns"][1]), "ns", "at least 0"],
        ["Routing and DRC violations", f"{figures['violations']:.0f}", "", "0"],
        ["Failures of the self-checking benches, Icarus and Verilator", f"{bench['failures']:.0f}", "", "0"],
    ]
    table = list_table(["Figure", "Value", "Unit", "Limit"], rows, [60, 14, 10, 16])
    return table + f"\n\nThe figures come from {RUN_SIGNOFF} (seq_flow and seq_bench)."


def layout():
    current(CORE / "report.json")
    report = json.loads((CORE / "report.json").read_text())
    area = report["figures"].get("nic_core.area_um2") if isinstance(report["figures"], dict) else None
    if area is None:
        fail("the nic_core run gave no area")
    cancel = dict(row_values(CORE / "spec" / "values.csv", "cancel_core"))
    rows = [["Cell area", number(float(area)), "um2", ""]]
    rows += [[f"Cancelled capacitance of the core alone, {corner}", number(cancel[corner]), "pF", "7 to 13"]
             for corner in CORNERS]
    verdict = report.get("verdict", "")
    table = list_table(["Figure", "Value", "Unit", "Limit"], rows, [60, 14, 10, 16])
    return table + (f"\n\nThe figures come from {RUN_CORE}, whose verdict was {verdict}, with DRC (KLayout and "
                    "Magic), LVS (Netgen) and extraction of the drawn core, and the nic_alone bench on the "
                    "extracted core.")


def main():
    # --stale RUN: exit 1, with the reason, when that run must be made again
    checks = {"line_driver": lambda: stale_report(SIGNOFF / "report.json"),
              "nic_core": lambda: stale_report(CORE / "report.json"),
              "mismatch": stale_mismatch}
    if len(sys.argv) == 3 and sys.argv[1] == "--stale" and sys.argv[2] in checks:
        reason = checks[sys.argv[2]]()
        if reason:
            print(f"datasheet: {reason}")
        sys.exit(1 if reason else 0)
    if len(sys.argv) != 1:
        fail("usage: datasheet.py [--stale line_driver|nic_core|mismatch]")

    current(SIGNOFF / "report.json")
    reason = stale_mismatch()
    if reason:
        fail(f"{reason}; run make datasheet, which reruns it")
    line_values = "line_c=" + ",".join(f"{picofarads}p" for picofarads in LINE_PF)
    simulate_extra(EXTRA_BENCHES, EXTRA)
    simulate_extra(EXTRA_LP_BENCHES, EXTRA_LP, "lp=1")
    simulate_extra(["loop"], LINES, line_values, "lp=0,1")
    simulate_extra(["nic_loop"], LINES_NIC, line_values)
    signoff = Runs(SIGNOFF / "spec")
    extra = Runs(EXTRA / "spec")
    extra_lp = Runs(EXTRA_LP / "spec")

    def runs(bench):
        return extra if bench in EXTRA_BENCHES else signoff

    source = f"extracted core; {RUN_SIGNOFF}"
    extra_source = f"extracted core; {RUN_EXTRA}"
    tables = {
        "electrical": electrical(signoff, MISMATCH),
        "electrical_lp": electrical_lp(signoff),
        "modes": modes(signoff),
        "line_range": line_range(Runs(LINES / "spec"), Runs(LINES_NIC / "spec")),
        "mode_change": mode_change(signoff),
        "falling": per_corner("Falling step", [
            ("1% settling, 0.6 V to 0.4 V, far end", "ns", "settle", "fall_settle_ns", 1.0, source + " (settle)"),
            ("Main-loop margin, converter clipped", "deg", "loop", "pm_clipped_deg", 1.0, source + " (loop)"),
        ], runs),
        "transients": per_corner("Transient", transient_rows(source), runs),
        "transients_lp": per_corner("Transient, low-power mode", transient_rows(extra_source),
                                    lambda bench: extra_lp, suffix=LP),
        "noise": per_corner("Figure", noise_rows(extra_source), runs),
        "noise_lp": per_corner("Figure, low-power mode", noise_rows(extra_source), lambda bench: extra_lp,
                               suffix=LP),
        "converter_off": per_corner("Figure", [
            ("Crossover, converter disabled", "MHz", "loop_nic_off", "ugb_hz", 1e-6,
             f"extracted core; {RUN_EXTRA} (loop_nic_off)"),
            ("Phase margin, converter disabled", "deg", "loop_nic_off", "pm_deg", 1.0,
             f"extracted core; {RUN_EXTRA} (loop_nic_off)"),
            ("Crossover, converter clipped", "MHz", "loop", "ugb_clipped_hz", 1e-6, source + " (loop)"),
            ("Phase margin, converter clipped", "deg", "loop", "pm_clipped_deg", 1.0, source + " (loop)"),
            ("Crossover, converter on", "MHz", "loop", "ugb_hz", 1e-6, source + " (loop)"),
            ("Phase margin, converter on", "deg", "loop", "pm_deg", 1.0, source + " (loop)"),
        ], runs),
        "model": per_corner("Figure", [
            ("Settling, cancellation mode, model", "ns", "model", "model_settle_ns", 1.0,
             f"model; {RUN_SIGNOFF} (model)"),
            ("Settling, cancellation mode, transistors", "ns", "model", "transistor_settle_ns", 1.0,
             f"extracted core; {RUN_SIGNOFF} (model)"),
            ("Settling error, cancellation mode, at most 15%", "%", "model", "settle_error_pct", 1.0,
             f"{RUN_SIGNOFF} (model)"),
            ("Settling, low-power mode, model", "ns", "model", "model_settle_lp_ns", 1.0,
             f"model; {RUN_SIGNOFF} (model)"),
            ("Settling, low-power mode, transistors", "ns", "model", "transistor_settle_lp_ns", 1.0,
             f"extracted core; {RUN_SIGNOFF} (model)"),
            ("Settling error, low-power mode", "%", "model", "settle_lp_error_pct", 1.0, f"{RUN_SIGNOFF} (model)"),
            ("Wake, cancellation mode, model", "us", "model_wake", "model_wake_us", 1.0, f"model; {RUN_EXTRA} (model_wake)"),
            ("Wake, cancellation mode, transistors", "us", "model_wake", "transistor_wake_us", 1.0,
             f"extracted core; {RUN_EXTRA} (model_wake)"),
            ("Wake error, cancellation mode", "%", "model_wake", "wake_error_pct", 1.0, f"{RUN_EXTRA} (model_wake)"),
            ("Wake, low-power mode, model", "us", "model_wake", "model_wake_lp_us", 1.0,
             f"model; {RUN_EXTRA} (model_wake)"),
            ("Wake, low-power mode, transistors", "us", "model_wake", "transistor_wake_lp_us", 1.0,
             f"extracted core; {RUN_EXTRA} (model_wake)"),
            ("Wake error, low-power mode", "%", "model_wake", "wake_lp_error_pct", 1.0, f"{RUN_EXTRA} (model_wake)"),
        ], runs),
        "low_reference": per_corner("Reference at 0.4 V", [
            ("Unity-gain bandwidth into the line", "MHz", "loop", "ugb_hz", 1e-6, source + " (loop)"),
            ("Main-loop phase margin", "deg", "loop", "pm_deg", 1.0, source + " (loop)"),
            ("Converter loop phase margin", "deg", "nic_loop", "pm_deg", 1.0, source + " (nic_loop)"),
            ("Cancelled capacitance at 5 MHz", "pF", "nic_ac", "c_cancel_pf", 1.0, source + " (nic_ac)"),
            ("Lowest net load, 0.1 MHz to 100 MHz", "pF", "nic_ac", "c_net_pf", 1.0, source + " (nic_ac)"),
        ], runs, suffix="_vref_dc_0.4"),
        "low_reference_lp": per_corner("Reference at 0.4 V, low-power mode", [
            ("Unity-gain bandwidth into the line", "MHz", "loop", "ugb_hz", 1e-6, source + " (loop)"),
            ("Main-loop phase margin", "deg", "loop", "pm_deg", 1.0, source + " (loop)"),
        ], runs, suffix=LP_ROW + "_vref_dc_0.4"),
        "falling_lp": per_corner("Falling step, low-power mode", [
            ("1% settling, 0.6 V to 0.4 V, far end", "ns", "settle", "fall_settle_ns", 1.0, source + " (settle)"),
        ], runs, suffix=LP_ROW),
        "dead_supply": per_corner("VDD at 0 V, line held at 0.6 V, 125 C", [
            ("Current from the reference and line holder", "uA", "pd", "backdrive_ua", 1.0, source + " (pd)"),
            ("Current into the dead supply", "uA", "pd", "backdrive_vdd_ua", 1.0, source + " (pd)"),
        ], runs, suffix="_temp_125"),
        "soft_start": per_corner("Far end less VREF", soft_start_rows(extra_source), runs),
        "soft_start_lp": per_corner("Far end less VREF, low-power mode", soft_start_rows(extra_source),
                                    lambda bench: extra_lp, suffix=LP),
        "supply_good": per_corner("Supply-good detector", [
            ("Rising trip", "V", "supply_good", "trip_rise_v", 1.0, source + " (supply_good)"),
            ("Falling trip", "V", "supply_good", "trip_fall_v", 1.0, source + " (supply_good)"),
            ("Hysteresis", "mV", "supply_good", "hysteresis_mv", 1.0, source + " (supply_good)"),
            ("Current, awake", "uA", "supply_good", "idd_ua", 1.0, source + " (supply_good)"),
        ], runs),
        "ramp": per_corner("10 us supply ramp, PD low", ramp_rows(source), runs),
        "ramp_lp": per_corner("10 us supply ramp, PD low, LP high", ramp_rows(extra_source),
                              lambda bench: extra_lp, suffix=LP),
        "sequencer": sequencer(signoff),
        "layout": layout(),
    }

    text = TEMPLATE.read_text()
    names = re.findall(r"(?m)^@table (\w+)@$", text)
    unknown = sorted(set(names) - set(tables))
    if unknown:
        fail(f"the template asks for unknown tables: {', '.join(unknown)}")
    for name in names:
        text = text.replace(f"@table {name}@", tables[name])
    header = (".. Generated by doc/datasheet.py from doc/datasheet.rst.in and the runs that it names\n"
              ".. (make datasheet). Do not edit.\n\n")
    TARGET.write_text(header + text)
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
