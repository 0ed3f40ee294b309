# Bias-line driver

The bias-line driver is an analog hard macro on SKY130 at 1.8 V. It buffers a
0.6 V reference onto a distributed bias line of ten RC sections (300 ohm and
20 pF in all) with a unity-gain Miller amplifier. A negative-impedance
converter cancels about 10 pF of the line, so the main loop keeps its phase
margin at a crossover of 6 MHz or more. A beta-multiplier reference biases both
amplifiers, and a SystemVerilog sequencer wakes the bias, the main loop and the
converter in turn after the power-down pin is released.

## 1. Block diagram

The macro is shown below. FB, NOUT and NLOAD are pins of `ald_core` only, so
that a testbench can break either loop. The macro joins FB to OUT and NOUT to
NLOAD.

```
             +------------------------------- line_driver -------------------------------+
  VREF >-----|---------------------(+) main_amp ------+-------------------------------------|--> OUT ==[ line ]==
             |               +---->(-)                |                                     |
             |               +------- FB -------------+                                     |
             |                                        | sense                               |
             |   nic_core   attenuator (DC gain 1) -> nic_amp -> NOUT = NLOAD               |
             |              NLOAD -> ratio 3:1 to VSS, C_N 3.53 pF -> OUT                   |
             |                                                                              |
             |   bias_core  IB_MAIN (10 uA) -> main_amp, IB_NIC (20 uA) -> nic_core         |
  PD, CLK >--|-> seq_power  clock gate, header, clamps -> seq on its switched rail          |
             |              EN_BIAS, EN_MAIN, EN_NIC to the blocks -------------------------|--> RDY
             +------------------------------------------------------------------------------+
```

## 2. Results

The table below gives every row of the specification as measured by
`signoff run signoff/line_driver.toml` on this revision. Every analog figure
comes from the schematic netlists (xschem, with junction areas and estimated
wire loads) simulated in ngspice. No layout has been drawn or extracted yet.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high), ss_hot (the same at 125 C) and ff_hot (ff, 1.98 V, 125 C,
resistors and capacitors low). Samples are fixed-seed mismatch draws at tt.

| Row | Limit | Worst | Where | Other corners | Source |
|---|---|---|---|---|---|
| Unity-gain bandwidth into the line | at least 6 MHz | 7.11 MHz | ss_cold | 7.65 MHz to 11.6 MHz | schematic |
| Unity-gain bandwidth, stretch | at least 10 MHz | 7.11 MHz (missed) | ss_cold | 9.18 MHz at tt | schematic |
| Main-loop phase margin | at least 55 deg | 61.0 deg | ff_hot | 67.8 deg to 73.8 deg | schematic |
| Converter loop phase margin | at least 45 deg | 80.2 deg | ff_hot | up to 89.0 deg | schematic |
| Cancelled capacitance at 5 MHz | 7 pF to 13 pF | 8.35 pF | ff_hot | 9.80 pF at tt, 11.1 pF at ss | schematic |
| Cancelled capacitance, 10 samples | 7 pF to 13 pF | 9.74 pF | tt sample 6 | up to 9.90 pF | schematic |
| Net load, lowest from 0.1 MHz to 100 MHz | at least 2 pF | 6.58 pF | ff_hot | up to 8.89 pF | schematic |
| 1% settling, 0.4 V to 0.6 V step, far end | at most 400 ns | 84.0 ns | tt | 59.5 ns to 82.5 ns | schematic |
| Wake from PD release to within 1% of 0.6 V | at most 2 us | 1.33 us | ss_cold | 1.15 us to 1.23 us | schematic |
| Wake, 10 samples | at most 2 us | 1.24 us | tt sample 5 | from 1.21 us | schematic |
| Far-end error after wake, tt | at most 6 mV | 0.086 mV | tt | | schematic |
| Far-end error after wake | at most 6 mV | 0.43 mV | ff_hot | from 0.070 mV | schematic |
| Power-down current at 125 C | at most 1 uA | 0.036 uA | ff_hot | from 0.005 uA | schematic |
| Supply current at typical | at most 1.6 mA | 0.856 mA | tt | 1.41 mA at ff_hot | schematic |
| Bias start-up to within 5% | at most 500 ns | 102 ns | ss_hot | from 80 ns | schematic |
| Offset sigma, 30 samples, stretch | under 3 mV | 1.31 mV | tt | | schematic |
| Model settling against transistors | at most 15% | 11.7% | tt | from 5.2% | model against schematic |
| Sequencer bench failures | 0 | 0 | RTL | | Icarus and Verilator |
| Sequencer setup slack, 5% derate | at least 0 | 4.99 ns | slow and fast Liberty | | routed netlist |
| Sequencer hold slack, 5% derate | at least 0 | 0.155 ns | slow and fast Liberty | | routed netlist |
| Sequencer routing violations | 0 | 0 | | | routed layout |

The listed cases below are printed by the same run and judged by no row.

| Case | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| Phase margin with the converter clipped (deg) | 53.6 | 57.9 | 55.3 | 49.1 | loop |
| Crossover with the converter clipped (MHz) | 7.83 | 6.06 | 6.36 | 9.98 | loop |
| Settling of the falling 0.6 V to 0.4 V step (ns) | 102 | 129 | 123 | 103 | settle |
| Step on OUT when the converter starts (mV) | 17.0 | 21.9 | 16.4 | 10.6 | whole |
| Converter loop crossover (MHz) | 66.7 | 46.7 | 53.5 | 87.8 | nic_loop |
| Output slew rate into the line (V/us) | 5.9 | 4.0 | 5.3 | 8.0 | settle |

The step on OUT when the converter starts is larger than the 6 mV band, so the
wake time ends when the output has settled again after EN_NIC, about 1.23 us
after PD falls at tt.

The crossings of the specification's ranges that CI does not run were run
once with `make crossings`, which uses the same benches on the schematic. They
are ff at 1.98 V and -40 C (ff_cold), ff at 1.62 V and 125 C (ff_hot_low), and
ss transistors with low resistors and capacitors at 1.62 V, cold and hot
(ss_low_cold, ss_low_hot). The ff crossings use low resistors and capacitors.
No row was missed there, as the following table shows.

| Figure | ff_cold | ff_hot_low | ss_low_cold | ss_low_hot |
|---|---|---|---|---|
| Unity-gain bandwidth (MHz) | 11.7 | 10.9 | 11.3 | 11.9 |
| Main-loop phase margin (deg) | 64.3 | 60.5 | 64.1 | 60.2 |
| Phase margin, converter clipped (deg) | 51.4 | 48.7 | 50.9 | 47.5 |
| Converter loop phase margin (deg) | 74.5 | 80.0 | 70.0 | 75.3 |
| Cancelled capacitance (pF) | 8.58 | 8.33 | 8.68 | 8.59 |
| Lowest net load (pF) | 6.42 | 6.93 | 6.37 | 6.30 |
| 1% settling, rising step (ns) | 75.3 | 75.5 | 78.3 | 70.4 |
| Bias start-up (ns) | 67.7 | 83.2 | 89.6 | 84.7 |
| Wake (us) | 1.22 | 1.15 | 1.21 | 1.14 |
| Far-end error after wake (mV) | 0.080 | 0.35 | 0.025 | 0.20 |
| Supply current (mA) | 0.89 | 1.26 | 0.86 | 1.38 |

## 3. Use

The project needs these tools on PATH: ngspice, xschem, Yosys, Icarus Verilog,
Verilator, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen,
KLayout, and `signoff`, the project's sign-off command. The SKY130 kit must be
in `$PDK_ROOT`. Python 3 with pytest is needed for the project's own tests,
and the Makefile installs pytest when it is missing.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the synthesised sequencer, then simulates the whole macro with its sequencer at typical and prints its figures |
| `make test` | builds everything, runs the project's own tests, runs `signoff run signoff/line_driver.toml`, and prints the open items |

CI runs `.ci/run`, which calls `make test` and prints the run's wall time.
`make crossings` runs the benches at the corner crossings above, outside CI.

## 4. Sign-off

`signoff run signoff/line_driver.toml` judges every row above at every corner.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that all that failed is on the open-item list, and is not a
sign-off. The rows and corners come from `signoff/line_driver.limits.toml`,
which is kept equal to the locked copy and never edited here.

The open items are kept in `signoff/pending` and printed by every test run.
The converter core is not drawn yet, so no row has been run with it
extracted, although the specification holds the binding rows there. That
item, the planted layout fault, the datasheet and a sequencer bench around
the real-number model stand in the list.

## 5. Limitations of this revision

The first cut has the limitations listed below.

- The binding rows are judged on the schematic. The converter core is not drawn, so nothing has been simulated extracted.
- The power-down bench was not run at the crossings, and no crossing was run with mismatch.
- The bias currents follow the process. The bias_start bench of the sign-off run (schematic) gives IB_MAIN from 6.93 uA at ss_cold to 16.1 uA at ff_hot against 10.2 uA at tt, so the whole bench's supply current reaches 1.41 mA at ff_hot.
- The sequencer's rail-up reset releases at about 1.3 V on the switched rail, shortly before the rail reaches 90% of VDD. This comes from a transistor-level run of seq_power with the synthesised sequencer at tt, made during design and not kept as a bench. The two-flop synchroniser then holds the state for two more clock edges.
- The OpenROAD flow synthesises the sequencer itself, so the routed netlist is not the one simulated at transistor level, and both timing corners read the flow's one nominal parasitic file.
- PD must be high while VDD ramps, because the macro has no power-on reset.

## 6. Bench CPU time

Each bench was run once at ss_cold with `signoff sim`, outside CI, on the
8-core development machine. The times are CPU seconds (user plus system) of
one run with no mismatch samples. seq_bench and seq_flow have no corner.

| Bench | CPU (s) | Bench | CPU (s) |
|---|---|---|---|
| loop | 2.5 | whole | 46.4 |
| nic_loop | 2.2 | pd | 17.6 |
| nic_ac | 2.1 | bias_start | 3.1 |
| settle | 3.8 | offset | 2.0 |
| model | 5.6 | seq_bench | 25.2 |
| seq_flow | 81.7 | | |

The whole sign-off run took 179 s of wall time on 8 cores.

## 7. Folders

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf blocks |
| `spice/` | `ald_core` and `line_driver`, the levels above the leaves |
| `rtl/` | the sequencer |
| `tb/` | ngspice testbenches, the line model, measurement scripts, sequencer benches |
| `flow/seq/` | synthesis, the SPICE writer and the OpenROAD flow of the sequencer |
| `model/` | the real-number model and its fit against the transistors |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | the design review table and the design failures |
