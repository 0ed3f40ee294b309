#!/usr/bin/env python3
# ============================================================================
# run_model.py  fit the real-number model and compare it with transistors
# ============================================================================
"""Runs the loop, settle, bias_start and good_start decks on this corner's transistors,
passes their figures to the real-number model as parameters, simulates the
model in Icarus, and prints the model's settling and wake errors against the
settle and whole decks."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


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


def deck(name, header, netlist):
    """A bench deck with this corner's models and cells, its includes made absolute."""
    lines = (ROOT / "tb" / f"{name}.spice").read_text().splitlines()
    body = [f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        body.append(f".include {(ROOT / 'tb' / match[1]).resolve()}" if match else line)
    return f"* {name} for the model fit\n" + "\n".join(body) + "\n"


def simulate(name, folder, header, netlist, wanted):
    path = folder / f"model_{name}.spice"
    path.write_text(deck(name, header, netlist))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"model_{name}.log").write_text(done.stdout + done.stderr)
    found = figures(done.stdout)
    missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
    if done.returncode or missing or re.search(r"(?m)^(Error|ERROR)", done.stdout):
        sys.exit(f"run_model: {name} gave no {', '.join(missing) or 'clean run'}; see {folder}/model_{name}.log")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # block runs at this corner
    loop = simulate("loop", folder, header, netlist, ["ugb_hz", "pm_deg"])
    settle = simulate("settle", folder, header, netlist, ["settle_ns", "slew_v_per_us"])
    bias = simulate("bias_start", folder, header, netlist, ["start_ns"])
    good = simulate("good_start", folder, header, netlist, ["good_ns"])
    whole = simulate("whole", folder, header, netlist, ["wake_us"])

    # model run
    parameters = {"UGB_HZ": loop["ugb_hz"], "PM_DEG": loop["pm_deg"],
                  "SLEW_V_PER_US": settle["slew_v_per_us"], "BIAS_NS": bias["start_ns"],
                  "GOOD_NS": good["good_ns"]}
    build = folder / "model.vvp"
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "line_driver_model.sv", ROOT / "rtl" / "seq.sv"]
    compile_line = ["iverilog", "-g2012", "-o", str(build)] + [f"-Pmodel_tb.{key}={value:.6g}" for key, value in parameters.items()]
    subprocess.run(compile_line + [str(source) for source in sources], check=True)
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, check=True)
    model = figures(done.stdout)
    missing = [key for key in ("model_settle_ns", "model_wake_us") if key not in model]
    if missing:
        sys.exit(f"run_model: the model printed no {', '.join(missing)}")

    # comparison
    error = 100 * abs(model["model_settle_ns"] - settle["settle_ns"]) / settle["settle_ns"]
    wake_error = 100 * (model["model_wake_us"] - whole["wake_us"]) / whole["wake_us"]
    for key, value in parameters.items():
        print(f"model_{key.lower()} = {value:.6g}")
    print(f"model_settle_ns = {model['model_settle_ns']:.6g}")
    print(f"model_wake_us = {model['model_wake_us']:.6g}")
    print(f"transistor_settle_ns = {settle['settle_ns']:.6g}")
    print(f"settle_error_pct = {error:.4g}")
    print(f"transistor_wake_us = {whole['wake_us']:.6g}")
    print(f"wake_error_pct = {wake_error:.4g}")


if __name__ == "__main__":
    main()
