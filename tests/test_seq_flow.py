# ============================================================================
# test_seq_flow.py  refusals of the sequencer's timing and SPICE writer
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_timing_refuses_a_missing_flow(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "flow" / "seq" / "timing.sh"), str(tmp_path / "none"), str(tmp_path / "out")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "slack_ns" not in done.stdout


def test_timing_refuses_a_flow_without_its_database(tmp_path):
    (tmp_path / "flow" / "results" / "sky130hd" / "seq" / "base").mkdir(parents=True)
    done = subprocess.run(["bash", str(ROOT / "flow" / "seq" / "timing.sh"), str(tmp_path / "flow"), str(tmp_path / "out")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "slack_ns" not in done.stdout


def test_spice_writer_refuses_a_garbled_netlist(tmp_path):
    garbled = tmp_path / "seq.json"
    garbled.write_text("{ not json")
    empty = tmp_path / "empty"
    empty.write_text("")
    target = tmp_path / "seq.spice"
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "seq" / "seq_spice.py"), str(garbled), str(empty),
                           str(empty), str(target)], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not target.exists()


KIT = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""


PORTS = {"clk": 2, "rst_n": 3, "lp": 4, "en_bias": 5, "en_main": 6, "en_warm": 7, "en_nic": 8, "rdy": 9,
         "idle": 10}
CHAIN = [(2, 5), (3, 6), (4, 7), (6, 8), (8, 9), (7, 10)]


def chain_netlist(chain=CHAIN):
    """clk -> en_bias, rst_n -> en_main -> en_nic -> rdy, lp -> en_warm -> idle
    through six buffers."""
    module = {"ports": {name: {"direction": "input" if bit < 5 else "output", "bits": [bit]}
                        for name, bit in PORTS.items()},
              "netnames": {name: {"bits": [bit]} for name, bit in PORTS.items()},
              "cells": {}}
    for index, (source, sink) in enumerate(chain):
        module["cells"][f"buffer{index}"] = {"type": "sky130_fd_sc_hd__buf_1",
                                             "port_directions": {"A": "input", "X": "output"},
                                             "connections": {"A": [source], "X": [sink]}}
    return {"modules": {"seq": module}}


def placement(buffers, taps):
    rows = [f"- b{i} sky130_fd_sc_hd__buf_1 + PLACED ( 0 0 ) N ;" for i in range(buffers)]
    rows += [f"- t{i} sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 0 0 ) N ;" for i in range(taps)]
    return f"COMPONENTS {len(rows)} ;\n" + "\n".join(rows) + "\nEND COMPONENTS\n"


def write_spice(tmp_path, buffers, taps, chain=CHAIN):
    import json
    (tmp_path / "seq.json").write_text(json.dumps(chain_netlist(chain)))
    (tmp_path / "seq.def").write_text(placement(buffers, taps))
    (tmp_path / "kit.spice").write_text(KIT)
    target = tmp_path / "seq.spice"
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "seq" / "seq_spice.py"), str(tmp_path / "seq.json"),
                           str(tmp_path / "seq.def"), str(tmp_path / "kit.spice"), str(target)],
                          capture_output=True, text=True, timeout=120)
    return done, target


def test_spice_writer_wires_each_cell_to_its_nets(tmp_path):
    done, target = write_spice(tmp_path, buffers=6, taps=2)
    assert done.returncode == 0, done.stderr
    lines = [line for line in target.read_text().splitlines() if line.startswith(("X", ".subckt"))]
    assert lines[0] == ".subckt seq VPWR VGND clk rst_n lp en_bias en_main en_warm en_nic rdy idle"
    assert "Xbuf_1_1 clk VGND VGND VPWR VPWR en_bias sky130_fd_sc_hd__buf_1" in lines
    assert "Xbuf_1_3 lp VGND VGND VPWR VPWR en_warm sky130_fd_sc_hd__buf_1" in lines
    assert "Xbuf_1_4 en_main VGND VGND VPWR VPWR en_nic sky130_fd_sc_hd__buf_1" in lines
    assert "Xbuf_1_6 en_warm VGND VGND VPWR VPWR idle sky130_fd_sc_hd__buf_1" in lines
    assert len(lines) == 7


def test_spice_writer_refuses_a_placed_cell_missing_from_the_netlist(tmp_path):
    done, target = write_spice(tmp_path, buffers=7, taps=0)
    assert done.returncode != 0
    assert "7 sky130_fd_sc_hd__buf_1 placed, 6 in the netlist" in done.stderr
    assert not target.exists()


def test_spice_writer_refuses_a_port_that_reaches_no_cell(tmp_path):
    done, target = write_spice(tmp_path, buffers=5, taps=0, chain=CHAIN[:-1])
    assert done.returncode != 0
    assert "port idle reaches no cell" in done.stderr
    assert not target.exists()
