#!/usr/bin/env python3
# ============================================================================
# run_model.py  fit the real-number model and compare it with transistors
# ============================================================================
"""Runs the loop and settle decks in both modes and the bias_start and
good_start decks on this corner's transistors, passes their figures to the
real-number model as parameters, simulates the model in Icarus in both modes,
and prints the model's errors in each mode: with the argument settle against
the settle deck, with wake against the whole deck."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
MODE = re.compile(r"^\.param\s+lp\s*=")
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "line_driver_model.sv", ROOT / "rtl" / "seq.sv"]
PARTS = ("settle", "wake")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return found


def deck(path, header, netlist, lp=None):
    """A bench deck with this corner's models and cells, its includes made
    absolute, and its mode parameter set when lp is given."""
    lines = Path(path).read_text().splitlines()
    body = [f".include {header}", f".include {netlist}"]
    modes = 0
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            line = f".include {(Path(path).parent / match[1]).resolve()}"
        elif lp is not None and MODE.match(line):
            line = f".param lp = {lp}"
            modes += 1
        body.append(line)
    if lp is not None and modes != 1:
        sys.exit(f"run_model: {path} sets lp {modes} times, not once")
    return f"* {Path(path).stem} for the model fit\n" + "\n".join(body) + "\n"


def simulate(name, folder, header, netlist, wanted, lp=None):
    run = f"{name}_lp" if lp else name
    path = folder / f"model_{run}.spice"
    path.write_text(deck(ROOT / "tb" / f"{name}.spice", header, netlist, lp))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"model_{run}.log").write_text(done.stdout + done.stderr)
    found = figures(done.stdout)
    missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
    if done.returncode or missing or re.search(r"(?m)^(Error|ERROR)", done.stdout):
        sys.exit(f"run_model: {run} gave no {', '.join(missing) or 'clean run'}; see {folder}/model_{run}.log")
    return found


def converter_dark(path):
    """True when EN_NIC stayed below half the supply through a wake that
    raised RDY, read from the whole deck's wake.txt."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    wanted = ["v(pd)", "v(xdut.en_nic)", "v(rdy)"]
    if any(not columns.get(name) for name in wanted):
        sys.exit(f"run_model: {path} has no {', '.join(name for name in wanted if not columns.get(name))}")
    supply = max(columns["v(pd)"])
    if max(columns["v(rdy)"]) < supply / 2:
        sys.exit(f"run_model: RDY never rose in {path}")
    return max(columns["v(xdut.en_nic)"]) < supply / 2


def run_model(folder, parameters, lp):
    build = folder / f"model_lp{lp}.vvp"
    options = [f"-Pmodel_tb.{key}={value:.6g}" for key, value in parameters.items()] + [f"-Pmodel_tb.LP={lp}"]
    subprocess.run(["iverilog", "-g2012", "-o", str(build), *options, *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, check=True)
    found = figures(done.stdout)
    missing = [key for key in ("model_settle_ns", "model_wake_us") if key not in found]
    if missing:
        sys.exit(f"run_model: the model at lp = {lp} printed no {', '.join(missing)}")
    return found


def main(parts):
    if not parts or any(part not in PARTS for part in parts):
        sys.exit(f"usage: run_model.py {' '.join(f'[{part}]' for part in PARTS)}, at least one")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # block runs at this corner, converter cancelling and dark
    loop = simulate("loop", folder, header, netlist, ["ugb_hz", "pm_deg"], lp=0)
    loop_dark = simulate("loop", folder, header, netlist, ["ugb_hz", "pm_deg"], lp=1)
    settle = simulate("settle", folder, header, netlist, ["settle_ns", "slew_v_per_us"], lp=0)
    settle_dark = simulate("settle", folder, header, netlist, ["settle_ns", "slew_v_per_us"], lp=1)
    bias = simulate("bias_start", folder, header, netlist, ["start_ns"])
    good = simulate("good_start", folder, header, netlist, ["good_ns"])

    # whole macro in both modes
    if "wake" in parts:
        whole = simulate("whole", folder, header, netlist, ["wake_us"], lp=0)
        if converter_dark(folder / "wake.txt"):
            sys.exit("run_model: whole at lp = 0 never raised EN_NIC")
        whole_dark = simulate("whole", folder, header, netlist, ["wake_us"], lp=1)
        if not converter_dark(folder / "wake.txt"):
            sys.exit("run_model: whole at lp = 1 raised EN_NIC, so the macro did not take the low-power mode")

    # model runs
    parameters = {"UGB_HZ": loop["ugb_hz"], "PM_DEG": loop["pm_deg"],
                  "SLEW_V_PER_US": settle["slew_v_per_us"],
                  "UGB_DARK_HZ": loop_dark["ugb_hz"], "PM_DARK_DEG": loop_dark["pm_deg"],
                  "SLEW_DARK_V_PER_US": settle_dark["slew_v_per_us"],
                  "BIAS_NS": bias["start_ns"], "GOOD_NS": good["good_ns"]}
    model = run_model(folder, parameters, 0)
    model_dark = run_model(folder, parameters, 1)

    # comparison
    for key, value in parameters.items():
        print(f"model_{key.lower()} = {value:.6g}")
    if "settle" in parts:
        for suffix, mine, settled in (("", model, settle), ("_lp", model_dark, settle_dark)):
            error = 100 * abs(mine["model_settle_ns"] - settled["settle_ns"]) / settled["settle_ns"]
            print(f"model_settle{suffix}_ns = {mine['model_settle_ns']:.6g}")
            print(f"transistor_settle{suffix}_ns = {settled['settle_ns']:.6g}")
            print(f"settle{suffix}_error_pct = {error:.4g}")
    if "wake" in parts:
        for suffix, mine, woken in (("", model, whole), ("_lp", model_dark, whole_dark)):
            error = 100 * (mine["model_wake_us"] - woken["wake_us"]) / woken["wake_us"]
            print(f"model_wake{suffix}_us = {mine['model_wake_us']:.6g}")
            print(f"transistor_wake{suffix}_us = {woken['wake_us']:.6g}")
            print(f"wake{suffix}_error_pct = {error:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
