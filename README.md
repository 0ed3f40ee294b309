# Bias-line driver

The bias-line driver is an analog hard macro on SKY130 at 1.8 V. It buffers a
0.6 V reference onto a distributed bias line of ten RC sections (300 ohm and
20 pF in all) with a unity-gain Miller amplifier. A negative-impedance
converter cancels about 10 pF of the line, so the main loop keeps its phase
margin at a crossover of 6 MHz or more. A beta-multiplier reference biases both
amplifiers, and a SystemVerilog sequencer wakes the bias, the main loop and the
converter in turn after the power-down pin is released.

A pin LP selects one of two modes. With LP low (cancellation mode) the
converter runs as above. With LP high (low-power mode) it is dark and its
bias current is cut, so the main loop alone drives the line at about a
third of the supply current. LP may change at any time; a change while awake
goes through the sequencer's states DARK or WARM. In this revision a change
while awake moves the line by 12 mV to 21 mV, against the 6 mV that would
keep it inside the 1% band, so those four rows are open (section 5).

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The macro is shown below. FB, NOUT and NLOAD are pins of `ald_core` only, so
that a testbench can break either loop. The macro joins FB to OUT and NOUT to
NLOAD. EN_WARM enables the converter core (on the pin that was EN_MAIN) and
IB_NIC, and EN_NIC releases the join of its sense node to the warm-up tap.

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
             |   supply_good  VDD_LOW until VDD passes its trip -> seq_power                |
  PD, CLK, >-|-> seq_power  clock gate, header, clamps -> seq on its switched rail          |
  LP         |              EN_BIAS, EN_MAIN, EN_WARM, EN_NIC to the blocks ----------------|--> RDY
             +------------------------------------------------------------------------------+
```

## 2. Results

The tables below give every row of the specification and every row of the
project's own, as measured by `signoff run signoff/line_driver.toml` (run by
`make test`) on this revision. All analog figures come from ngspice with the
converter core `nic_core` **extracted** from its Magic layout (device
parasitics and wire capacitance, `parasitics = "c"`), and the other blocks
from their schematic netlists (xschem, with junction areas and estimated wire
loads). The sign-off command words its status as "met on the schematic",
because bias_core, main_amp, supply_good, seq_power and seq are not drawn. The column
"Source" says "extracted core" for these figures.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high), ss_hot (the same at 125 C) and ff_hot (ff, 1.98 V, 125 C,
resistors and capacitors low). The mismatch rows draw fixed-seed samples at
every one of the four corners.

| Row | Limit | Worst | Where | Other corners | Source |
|---|---|---|---|---|---|
| ugb: unity-gain bandwidth into the line | at least 6 MHz | 8.19 MHz | ss_cold | tt 10.59, ss_hot 8.86, ff_hot 13.40 MHz | extracted core |
| ugb_stretch: the same, stretch | at least 10 MHz | 8.19 MHz (missed, stretch) | ss_cold | met at tt and ff_hot | extracted core |
| pm: main-loop phase margin | at least 55 deg | 68.0 deg | ff_hot | tt 75.4, ss_cold 81.6, ss_hot 79.3 deg | extracted core |
| nic_pm: converter loop phase margin | at least 45 deg | 63.1 deg | ss_cold | tt 63.2, ss_hot 68.3, ff_hot 63.5 deg | extracted core |
| cancel: cancelled capacitance at 5 MHz | 7 pF to 13 pF | 8.31 pF | ff_hot | tt 9.77, ss_cold 11.07, ss_hot 10.93 pF | extracted core |
| net_load: lowest net load, 0.1 MHz to 100 MHz | at least 2 pF | 7.30 pF | ff_hot | tt 8.92, ss_cold 8.81, ss_hot 8.93 pF | extracted core |
| cancel_mismatch: 10 samples a corner | 7 pF to 13 pF | 8.27 pF | ff_hot | 40 samples from 8.27 to 11.18 pF | extracted core |
| settle: 1% settling, 0.4 V to 0.6 V, far end | at most 400 ns | 98.7 ns | ss_cold | tt 63.8, ss_hot 86.7, ff_hot 52.8 ns | extracted core |
| wake: PD release to within 1% of 0.6 V | at most 2 us | 1.146 us | ss_cold | tt 0.937, ss_hot 0.940, ff_hot 0.852 us | extracted core |
| wake_mismatch: 10 samples a corner | at most 2 us | 1.24 us | ss_cold | 40 samples from 0.814 us | extracted core |
| function_tt: far-end error after wake, tt | at most 6 mV | 0.034 mV | tt | | extracted core |
| function: far-end error after wake | at most 6 mV | 0.236 mV | ff_hot | tt 0.034, ss_cold 0.105, ss_hot 0.001 mV | extracted core |
| ipd: power-down current at 125 C, LP low | at most 1 uA | 0.101 uA | ff_hot | tt 0.023, ss_cold 0.0085, ss_hot 0.0085 uA | extracted core |
| idd: supply current, awake, at typical | at most 1.6 mA | 1.03 mA | tt | judged at tt only | extracted core |
| bias_start: bias start-up to within 5% | at most 500 ns | 236 ns | ss_hot | tt 204, ss_cold 188, ff_hot 221 ns | extracted core |
| offset: offset sigma, 30 samples a corner, stretch | at most 3 mV | 1.72 mV | ss_cold | tt 1.66, ss_hot 1.63, ff_hot 1.60 mV | extracted core |
| model_settle: model settling against transistors | at most 15% | 12.88% | ss_hot | tt 9.75, ss_cold 5.54, ff_hot 2.76% | model against extracted core |
| seq_bench: sequencer bench failures | 0 | 0 | RTL, and RTL around the model | | Icarus and Verilator |
| seq_setup: setup slack, 5% derate | at least 0 | 4.29 ns | slow Liberty | the lp input under its 5 ns bound | routed netlist, the one simulated |
| seq_hold: hold slack, 5% derate | at least 0 | 0.147 ns | fast Liberty | | routed netlist, the one simulated |
| seq_route: routing violations | 0 | 0 | | | routed layout |

The project's own rows, kept in `signoff/line_driver.toml`, are judged by
the same run at every corner. The rewake bench (`tb/rewake.spice`) releases
PD at 0.2 us, pulses it for 300 ns at 2 us and for 20 ns at 4 us with the
line charged and floating (100 Mohm to ground), then holds the far end at
0.6 V through a last power-down and lets it go 20 ns before EN_MAIN. The
long_pd bench (`tb/long_pd.spice`) wakes two copies of the macro from the DC
operating point of power-down, the end of an arbitrarily long one, with the
line left floating at 0.6 V or with its far end held until about 25 ns
before EN_MAIN. The ramp bench (`tb/ramp.spice`) ramps VDD from 0 V to the
corner's supply in 10 us with PD held low, so at ss_cold the ramp stops at
exactly 1.62 V. A re-wake figure is the largest excursion either way from
the settled value, and a ramp figure the peak above it. The rows ending in
_lp run the loop, settle and pd benches with `lp = 1` and the mode bench
(`tb/mode.spice`), which wakes the macro with LP high, lowers LP at 2.5 us
and raises it again at 5 us; a mode-change figure is the largest excursion
from the value at the LP edge. These are the project's own rows: they take
the specification's limits, except idd_lp, whose 0.40 mA is the plan's
target for the low-power mode. The rows ending in _3sigma judge the loop
bench's 30 fixed-seed mismatch samples at each corner as mean minus three
sigma. Figures in bold are missed; those four rows stand open
in `signoff/pending` (section 5). All figures come with the
converter core extracted.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| pd_entry_out: step on OUT at PD entry (mV) | at most 60 | 24.4 | 25.5 | 30.2 | 26.2 |
| pd_entry_far: step at the far end at PD entry (mV) | at most 60 | 24.3 | 25.5 | 30.2 | 26.1 |
| wake_over_out: overshoot on OUT, wake from 0 V (mV) | at most 60 | 6.7 | 2.7 | 7.0 | 40.2 |
| wake_over_far: overshoot at the far end, wake from 0 V (mV) | at most 60 | 6.5 | 2.7 | 6.9 | 38.6 |
| rewake_long_out: OUT, re-wake after 300 ns (mV) | at most 60 | 37.7 | 31.9 | 45.8 | 45.2 |
| rewake_long_far: far end, re-wake after 300 ns (mV) | at most 60 | 27.7 | 27.7 | 34.8 | 34.3 |
| rewake_short_out: OUT, re-wake after 20 ns (mV) | at most 60 | 36.7 | 31.1 | 44.6 | 44.3 |
| rewake_short_far: far end, re-wake after 20 ns (mV) | at most 60 | 26.5 | 26.9 | 33.2 | 32.3 |
| rewake_held_out: OUT, line held until EN_MAIN (mV) | at most 60 | 18.4 | 33.5 | 22.6 | 20.9 |
| rewake_held_far: far end, line held until EN_MAIN (mV) | at most 60 | 17.8 | 32.5 | 22.0 | 19.8 |
| long_pd_float_out: OUT, long power-down, line floating (mV) | at most 60 | 51.3 | 50.6 | 50.4 | 48.1 |
| long_pd_float_far: far end, the same (mV) | at most 60 | 49.8 | 50.1 | 49.1 | 46.1 |
| long_pd_held_out: OUT, long power-down, line held (mV) | at most 60 | 51.3 | 50.5 | 50.4 | 47.9 |
| long_pd_held_far: far end, the same (mV) | at most 60 | 49.8 | 50.1 | 49.1 | 45.9 |
| long_pd_preset: N1 after the preset against its settled value (mV) | at most 30 | 3.3 | 3.6 | 5.0 | 6.6 |
| nic_start: step on OUT after EN_NIC, whole bench (mV) | at most 6 | 0.81 | 1.16 | 0.62 | 0.82 |
| ugb_low_ref: crossover, VREF at 0.4 V (MHz) | at least 6 | 10.66 | 8.56 | 8.74 | 10.51 |
| pm_low_ref: main-loop margin, VREF at 0.4 V (deg) | at least 55 | 75.4 | 81.7 | 79.4 | 74.0 |
| nic_pm_low_ref: converter loop margin, VREF at 0.4 V (deg) | at least 45 | 63.9 | 63.4 | 69.9 | 68.2 |
| cancel_low_ref: cancellation, OUT at 0.4 V (pF) | 7 to 13 | 9.71 | 11.04 | 10.64 | 7.91 |
| net_load_low_ref: lowest net load, OUT at 0.4 V (pF) | at least 2 | 8.87 | 8.83 | 9.23 | 7.50 |
| trip_rise: supply-good rising trip (V) | at most 1.58 | 1.429 | 1.465 | 1.379 | 1.348 |
| trip_rise_good_*: the same, each corner's own floor (V) | at least 1.10 / 1.25 / 1.30 / 1.30 | 1.429 | 1.465 | 1.379 | 1.348 |
| trip_rise_mismatch: mean plus 3 sigma, 10 samples a corner (V) | at most 1.58 | | 1.489 (worst) | | |
| supply_good_idd: detector current, awake (uA) | at most 2 | 1.19 | 0.96 | 0.89 | 1.67 |
| ramp_peak_out: OUT above its settled value, 10 us ramp (mV) | at most 60 | 6.9 | 2.7 | 6.5 | 30.5 |
| ramp_peak_far: far end above its settled value, 10 us ramp (mV) | at most 60 | 6.8 | 2.7 | 6.4 | 29.5 |
| ramp_rdy_order: RDY after the far end's entry into 1% (us) | at least 0 | 0.583 | 0.480 | 0.583 | 0.666 |
| ugb_lp: crossover, LP high (MHz) | at least 6 | 9.75 | 7.59 | 8.05 | 12.33 |
| pm_lp: main-loop margin, LP high (deg) | at least 55 | 65.9 | 71.6 | 69.0 | 59.6 |
| ugb_lp_low_ref: crossover, LP high, VREF at 0.4 V (MHz) | at least 6 | 9.82 | 7.90 | 7.96 | 9.80 |
| pm_lp_low_ref: margin, LP high, VREF at 0.4 V (deg) | at least 55 | 66.1 | 71.7 | 69.6 | 67.5 |
| settle_lp: 1% settling, LP high (ns) | at most 400 | 82.5 | 70.7 | 91.3 | 67.5 |
| wake_lp: wake with LP high, mode bench (us) | at most 2 | 0.823 | 0.956 | 0.823 | 0.810 |
| function_lp: far-end error after the wake, LP high (mV) | at most 6 | 0.032 | 0.106 | 0.002 | 0.229 |
| idd_lp: supply current, LP high (mA) | at most 0.40 at tt | 0.358 | 0.244 | 0.362 | 0.563 |
| ipd_lp: power-down current at 125 C, LP high (uA) | at most 1 | 0.023 | 0.0085 | 0.0085 | 0.103 |
| offset_lp: offset sigma, LP high, 30 samples a corner, stretch (mV) | at most 3 | 1.66 | 1.72 | 1.63 | 1.60 |
| ugb_3sigma: crossover under mismatch, mean minus 3 sigma, 30 samples a corner (MHz) | at least 6 | 9.33 | 6.70 | 7.93 | 12.43 |
| ugb_lp_3sigma: the same, LP high (MHz) | at least 6 | 8.66 | 6.31 | 7.27 | 11.48 |
| pm_3sigma: main-loop margin under mismatch, mean minus 3 sigma, 30 samples a corner (deg) | at least 55 | 74.2 | 80.0 | 78.2 | 67.1 |
| pm_lp_3sigma: the same, LP high (deg) | at least 55 | 65.0 | 70.2 | 68.1 | 58.9 |
| mode_to_run_out: OUT, LP falling (mV) | at most 6 | **14.3** | **18.6** | **12.5** | **13.2** |
| mode_to_run_far: far end, LP falling (mV) | at most 6 | **12.2** | **16.0** | **11.8** | **11.8** |
| mode_to_lp_out: OUT, LP rising (mV) | at most 6 | **19.4** | **21.0** | **19.1** | **19.1** |
| mode_to_lp_far: far end, LP rising (mV) | at most 6 | **13.9** | **17.7** | **15.5** | **12.2** |
| mode_rdy: lowest RDY through both changes, share of VDD | at least 0.9 | 1.00 | 1.00 | 1.00 | 1.00 |
| mode_to_run_time: LP falling to EN_NIC rising (us) | at most 1 | 0.727 | 0.728 | 0.727 | 0.726 |
| mode_to_lp_time: LP rising to EN_WARM falling (us) | at most 1 | 0.427 | 0.427 | 0.427 | 0.426 |

Each corner's floor of the supply-good trip is the lowest supply at which
the whole and rewake benches met every row at that corner, found by running
both at fixed supplies in steps of 0.05 V to 0.1 V on the landed circuit
(`signoff sim ... --at vdd=...`, not kept). At tt 1.10 V passed the re-wake
after 300 ns by 0.02 mV, and at ss_cold 1.25 V passed nic_start with
5.87 mV against 6 mV. At ff_hot 1.30 V is an upper bound: on this revision,
in a scratch copy with the detector's output held low, both benches met
every row there at 1.20 V and 1.25 V as well.

The listed cases below are printed by the same run and judged by no row.

| Case | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| Output slew rate into the line (V/us) | 6.85 | 4.22 | 6.24 | 9.69 | settle |
| VDD at the supply-good release, 10 us ramp (V) | 1.452 | 1.502 | 1.408 | 1.370 | ramp |
| Release to far end within 1%, 10 us ramp (us) | 0.875 | 0.974 | 0.852 | 0.843 | ramp |
| Supply-good falling trip (V) | 1.382 | 1.412 | 1.332 | 1.304 | supply_good |
| Back-drive from a held line into VDD at 0 V, 125 C (uA) | 74.8 | 65.0 | 65.0 | 85.9 | pd |
| Converter core alone, cancelled capacitance (pF) | 9.77 | 11.11 | 10.93 | 8.33 | nic_alone, `signoff run signoff/nic_core.toml` |

The same run gives SIGNOFF OPEN, with the four mode-change rows failed and
listed in `signoff/pending`, and its six planted faults caught:
`main_miller_halved` (row pm), `main_preset_replica_wide` (row
long_pd_preset), `main_zero_resistor_narrow` (row model_settle, section
2.4), `seq_short_state` and `seq_dark_skipped` (row seq_bench), and
`supply_good_sense_short` (row trip_rise_good_ss_hot). `seq_dark_skipped`
takes the sequencer from RUN straight to RUN_LP, so that EN_WARM falls with
EN_NIC.

### 2.1 Repairs of the power-down and wake transients

The first landed circuit had six faults in its power-down and wake
transients; `doc/design_review.rst` (section 3) lists each with its fix. The
figures before come from stress decks on the first landing's schematic,
which were not kept; the figures after come from the sign-off run above,
with the converter core extracted. All are in mV unless marked.

| Repair | Figure | Before: tt / ss_cold / ss_hot / ff_hot | After: tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|
| 1. Charge dump at PD entry | step on OUT | 117.1 / 45.9 / 149.4 / 325.2 | 23.4 / 24.0 / 28.9 / 26.3 |
| | step at the far end | 116.7 / 41.3 / 149.3 / 325.0 | 23.4 / 24.0 / 28.9 / 26.3 |
| 2. Wake overshoot | fresh wake, OUT | 184.8 / 197.9 / 166.6 / 169.8 | 9.1 / 3.5 / 7.4 / 31.5 |
| | fresh wake, far end | 182.9 / 196.9 / 165.3 / 166.6 | 8.9 / 3.5 / 7.3 / 30.2 |
| | re-wake after 300 ns, OUT | 308.1 / 255.2 / 356.1 / 495.5 | 40.7 / 36.4 / 46.8 / 49.5 |
| | re-wake after 300 ns, far end | 306.0 / 254.3 / 354.3 / 491.0 | 29.4 / 29.1 / 37.3 / 33.7 |
| 3. Converter start | step on OUT after EN_NIC | 17.0 / 21.9 / 16.4 / 10.6 | 0.69 / 0.56 / 0.48 / 0.74 |
| 4. Settling band about the far end's own value | settle, 10 samples a corner | never settled: 2 / 2 and 1 failed measure / 1 and 1 failed measure / 1 | all settled; worst 75.9 / 118.7 / 99.9 / 43.7 ns |
| 5. Bypass plates of the attenuator on OUT | cancelled capacitance (pF) | 9.80 at tt, 8.35 at ff_hot, 11.1 at ss (first landing's schematic) | 9.82 / 11.12 / 10.99 / 8.35 (extracted core) |
| 6. Short PD pulses | re-wake after 20 ns, OUT | 315.1 / 259.8 / 364.6 / 505.3 | 39.4 / 35.4 / 45.6 / 48.2 |
| | re-wake after 20 ns, far end | 313.0 / 258.8 / 362.8 / 500.9 | 27.2 / 27.2 / 34.7 / 30.9 |

The before and after of repair 5 are not a like-for-like pair: the first is
the schematic with estimated wire loads, the second the extracted core, which
carries the other changes of the repairs too. The gain of moving the plates
alone was not simulated.

Short PD pulses are not filtered. PD acts asynchronously: it clears EN_BIAS,
EN_MAIN and EN_NIC at once, however short it is, and its release starts a
full wake of about 0.85 us at tt. The rewake bench shows that the re-wake
after a 20 ns pulse stays within 48.2 mV at OUT and 34.7 mV at the far end
over the four corners. By the sequencer's logic RDY falls with the pulse and
rises again only when the sequencer has stepped through its states once more;
the rewake bench does not record RDY.

### 2.2 The drawn converter core

![Converter core layout](doc/nic_core_layout.png)

`layout/nic_core.tcl` draws `nic_core` in Magic from the kit's device
generators (`make layout`), and `doc/nic_core_layout.py` renders the picture
above from the GDS with the klayout module of `$PYTHON_EXE`. The cell is
221 um by 184 um (40773 um2). The labels mark the matched groups: the four
feedback-ratio units (the ratio row, with a dummy at each end), the four
attenuator units (one row, laid horizontally), the input pair as a
common-centroid quad with dummies, the mirror pair MMIRD and MMIRO side by
side, the two C_N units side by side with their bottom plates on NOUT, and
the attenuator's bypass capacitors with their bottom plates on OUT. The
warm-up divider's slow foot release (MWSLOW with its 1 pF capacitor CWARM)
is drawn but not labelled.

`signoff run signoff/nic_core.toml` gives SIGNOFF PASS on this revision: DRC
with KLayout and Magic, LVS with Netgen against the schematic without wire
loads, extraction, and the row cancel_core of the bench nic_alone
(`tb/nic_alone.spice`, the core alone with its bias and enables driven
through source impedances), 9.77 / 11.11 / 10.93 / 8.33 pF at tt / ss_cold /
ss_hot / ff_hot against 7 pF to 13 pF. Its planted layout fault,
`nic_layout_ratio_unit_short`, draws the lowest unit of the feedback ratio
at half its length in the layout script, which LVS does not see, and is
caught by cancel_core.

### 2.3 Mismatch and corner crossings, outside CI

`make mismatch` runs the settle, nic_loop, loop and mode benches with 10
fixed-seed samples at each of the four corners, with the converter core
extracted, and the loop and settle benches also with LP high. It was run on
this revision (`make mismatch SIM_JOBS=5`). Worst sample of each row per
corner:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settle_mismatch (ns) | at most 400 | 67.2 | 106 | 89.9 | 54.7 |
| ugb_mismatch (MHz) | at least 6 | 10.10 | 7.61 | 8.49 | 13.04 |
| ugb_stretch_mismatch (MHz) | at least 10 | 10.10 | 7.61 (missed) | 8.49 (missed) | 13.04 |
| pm_mismatch (deg) | at least 55 | 75.0 | 81.0 | 78.9 | 67.6 |
| nic_pm_mismatch (deg) | at least 45 | 60.6 | 60.2 | 66.9 | 61.6 |
| settle_lp_mismatch (ns) | at most 400 | 85.5 | 98.3 | 94.7 | 69.0 |
| ugb_lp_mismatch (MHz) | at least 6 | 9.33 | 7.09 | 7.75 | 12.01 |
| pm_lp_mismatch (deg) | at least 55 | 65.3 | 70.8 | 68.4 | 59.2 |
| wake_lp_mismatch (us) | at most 2 | 0.850 | 0.967 | 0.927 | 0.847 |
| mode_to_run_out_mismatch (mV) | at most 6 | **15.6** | **19.5** | **14.7** | **13.4** |
| mode_to_run_far_mismatch (mV) | at most 6 | **13.0** | **16.9** | **13.0** | **12.0** |
| mode_to_lp_out_mismatch (mV) | at most 6 | **20.6** | **22.5** | **19.8** | **20.1** |
| mode_to_lp_far_mismatch (mV) | at most 6 | **14.7** | **18.8** | **16.2** | **12.8** |
| mode_rdy_mismatch (share of VDD) | at least 0.9 | 1.00 | 1.00 | 1.00 | 1.00 |

The stretch bandwidth of 10 MHz is missed by 20 of the 40 samples, all at
ss_cold and ss_hot. The worst of ten samples a corner reaches only about 1.5
sigma, so this table alone does not show that the binding 6 MHz holds under
mismatch. The sign-off rows ugb_3sigma and ugb_lp_3sigma judge it as mean
minus three sigma of 30 samples a corner: 6.70 MHz with LP low and 6.31 MHz
with LP high at ss_cold (section 2). Over 100 samples at ss_cold (`signoff
sim signoff/line_driver.toml loop --corner ss_cold --samples 100` on this
revision) every sample keeps 6 MHz, the lowest at 6.49 and 6.11 MHz, with
mean minus three sigma at 6.32 and 5.96 MHz (section 5). Every one of the 40
samples misses the 6 mV of the mode-change rows. The offset sigma under
mismatch (30 samples a corner) is a row of the sign-off run itself, in the
table above.

`make crossings` runs the loop, nic_loop, nic_ac, settle, bias_start,
offset, whole, pd, rewake, long_pd, supply_good, ramp and mode benches at the
crossings of the specification's ranges that CI does not run, with the
converter core extracted and no mismatch. They are ff at 1.98 V and -40 C
(ff_cold), ff at 1.62 V and 125 C (ff_hot_low), both with low resistors and
capacitors, and ss transistors with low resistors and capacitors at 1.62 V,
cold and hot (ss_low_cold, ss_low_hot). Its configuration joins those
corners with the project's own rows, less the rows drawn to named corners,
so the table below gives the own rows; it was run on this revision
(`make crossings SIM_JOBS=2`, alongside the sign-off run).

| Figure | ff_cold | ff_hot_low | ss_low_cold | ss_low_hot |
|---|---|---|---|---|
| Crossover at VREF = 0.4 V (MHz) | 13.61 | 10.21 | 14.11 | 13.81 |
| Converter loop margin at VREF = 0.4 V (deg) | 59.4 | 68.0 | 53.0 | 61.5 |
| Step on OUT after EN_NIC (mV) | 0.85 | 0.63 | 1.20 | 0.65 |
| Step on OUT at PD entry (mV) | 20.5 | 28.6 | 36.1 | 36.3 |
| Overshoot on OUT, fresh wake (mV) | 8.6 | 34.6 | 5.6 | 17.8 |
| OUT, re-wake after 300 ns (mV) | 32.1 | 47.5 | 56.0 | 53.9 |
| Far end, re-wake after 300 ns (mV) | 23.3 | 36.5 | 53.5 | 46.7 |
| OUT, re-wake after 20 ns (mV) | 31.4 | 46.5 | 54.9 | 52.6 |
| OUT, line held until EN_MAIN (mV) | 29.0 | 24.7 | **64.1 (missed)** | 57.7 |
| Far end, line held until EN_MAIN (mV) | 27.3 | 23.8 | **61.8 (missed)** | 55.1 |
| OUT, long power-down, line floating (mV) | 50.1 | 51.2 | **92.2 (missed)** | **86.4 (missed)** |
| OUT, long power-down, line held (mV) | 50.0 | 51.0 | **92.1 (missed)** | **86.0 (missed)** |
| Supply-good rising trip (V) | 1.480 | 1.348 | 1.549 | 1.492 |
| Supply-good current (uA) | 1.57 | 1.53 | 1.16 | 1.27 |
| Far end above settled, 10 us ramp (mV) | 8.6 | 29.0 | 5.9 | 15.9 |
| RDY after the far end's entry, 10 us ramp (us) | 0.595 | 0.665 | 0.606 | 0.669 |
| Crossover, LP high (MHz) | 12.48 | 11.73 | 12.50 | 13.03 |
| Main-loop margin, LP high (deg) | 62.6 | 59.6 | 63.1 | 59.3 |
| Crossover, LP high, VREF at 0.4 V (MHz) | 12.62 | 9.51 | 13.00 | 12.67 |
| Main-loop margin, LP high, VREF at 0.4 V (deg) | 62.8 | 67.1 | 63.0 | 60.7 |
| 1% settling, LP high (ns) | 69.3 | 70.5 | 69.8 | 64.5 |
| Wake, LP high (us) | 0.825 | 0.816 | 0.914 | 0.916 |
| Far-end error after the wake, LP high (mV) | 0.043 | 0.164 | 0.072 | 0.076 |
| Power-down current at 125 C, LP high (uA) | 0.103 | 0.089 | 0.0085 | 0.0085 |
| OUT, LP falling (mV) | **14.7** | **13.1** | **21.2** | **14.1** |
| Far end, LP falling (mV) | **11.9** | **11.8** | **15.2** | **10.9** |
| OUT, LP rising (mV) | **17.8** | **21.3** | **25.6** | **24.0** |
| Far end, LP rising (mV) | **10.5** | **15.4** | **19.4** | **17.4** |

Every low-power row is met at the crossings. Besides the mode-change rows,
which are missed everywhere, the wake after a long power-down is missed at
ss_low_cold and ss_low_hot (92.2 mV and 86.4 mV at OUT against 60 mV; 85.1
and 77.5 mV on the previous revision), and the wake with the line held
until EN_MAIN now misses at ss_low_cold (64.1 mV at OUT, 61.8 mV at the far
end; 59.0 mV at OUT on the previous revision). The smaller Miller capacitor
of this revision raises the crossover and the slew at these low-RC
crossings; the causes of the misses were not analysed, and they stand open
in `signoff/pending` (long_pd_crossings). The supply-good trip at ss_low_cold (1.549 V)
was lowered for these crossings; design review case 34 gives the figures
before.

### 2.4 The real-number model

`model/line_driver_model.sv` contains the sequencer, a two-pole main loop
with a slew limit, a bias delay, the supply-good detector's start after PD
release, and a first-order lag of the line's Elmore delay, R C / 2, to the
far end. The model bench (`model/run_model.py`) takes its parameters at each
corner from the loop, settle, bias_start and good_start decks on the same
netlists, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and each
parameter in the model's source names the figure that sets it. It drives the
model with the settle bench's 5 ns reference edge, and with a clock in phase
with the whole bench's, and also runs the whole bench, so that it prints the
model's wake time against `whole.wake_us` at the same corner. The sign-off
run above gives these figures, the transistors' with the converter core
extracted.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Settling, model (ns) | 57.6 | 93.2 | 75.5 | 54.3 |
| Settling, transistors (ns) | 63.8 | 98.7 | 86.7 | 52.8 |
| Settling error, row model_settle, limit 15% | 9.75% | 5.54% | 12.88% | 2.76% |
| Supply-good start, good_start deck (ns) | 50.2 | 130.0 | 117.0 | 30.3 |
| Wake, model (us) | 0.830 | 0.985 | 0.849 | 0.826 |
| Wake, transistors (us) | 0.937 | 1.146 | 0.940 | 0.852 |
| Wake error, model less transistors | -11.4% | -14.1% | -9.6% | -3.0% |

The settling error meets the 15% limit at every corner, but the goal of 5%
is missed at tt, ss_cold and ss_hot (12.88% at ss_hot). On an earlier
revision, at 7.41%, the two-pole fit to crossover and margin put the closed
loop's dominant pole at 63 Mrad/s at ss_hot, where the transistors' tail
decays at about 55 Mrad/s; the rise to 8.24% with the switched Miller
capacitor, and to 12.88% with the smaller Miller capacitor of this revision
(crossover up by about 10% and margin down by about 4 deg), was not
analysed. Three other forms were tried
against the figures of the four corners, and none was better at every corner
(`doc/design_failures.rst`, section 1.4). The model wakes 3% to 14% early (model_wake bench, run by the datasheet's generator on this revision).
Its equations hold no delay for the sequencer's rail start or for the main
amplifier's preset, and how much each of them adds was not analysed. The
wake error is printed, and no row judges it.

With LP, the model runs both modes: the loop takes the cancelling
parameters from EN_NIC's rise to EN_WARM's fall and the dark ones otherwise,
both fitted at each corner from the loop and settle decks run with `lp = 0`
and `lp = 1`, and its sequencer is the RTL with the clock gate of
seq_power. The model bench now prints the settling errors only (row
model_settle judges the cancellation mode), and a separate bench,
model_wake, runs the whole deck in both modes for the wake errors; it is
judged by no row, so `signoff run` leaves it out and `make datasheet` runs
it. The low-power settling errors from the sign-off run are below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Settling with LP high, model (ns) | 78.6 | 73.3 | 85.0 | 65.9 |
| Settling with LP high, transistors (ns) | 82.5 | 70.7 | 91.3 | 67.5 |
| Settling error with LP high, judged by no row | 4.74% | 3.64% | 6.85% | 2.43% |

On the previous revision the error with LP high was 32.7% at tt, where the
transistors' far end overshot just past the 2 mV band
(`doc/design_failures.rst`, section 1.4); with this revision's Miller
capacitor it is 4.74%. The model moves the line by nothing at a mode change,
where the circuit moves it by 12 mV to 21 mV.

The planted fault `main_zero_resistor_narrow` draws the main amplifier's
Miller zero resistor 0.35 um wide instead of 1 um. The zero moves near the
crossover and leaves a slow settling tail that no two-pole loop describes,
so model_settle rises to 34% to 72% over the four corners and the row
fails, while the model is fitted to the faulted blocks.

### 2.5 The sequencer

`make seq` runs the OpenROAD flow once (`flow/seq/flow.sh`), and the
sequencer's SPICE subcircuit is written from the flow's final netlist
(`6_final.v`), clock-tree and port buffers included, so the routed netlist
is the one that every bench of the whole circuit simulates. Tap and fill
cells are left out of it, because they hold no device. The seq_flow bench
(`flow/seq/timing.sh`) times that same routed database and refuses one that
is missing or older than its sources. The slow corner (ss, -40 C, 1.60 V)
reads parasitics extracted with the kit's maximum rules, and the fast corner
(ff, -40 C, 1.95 V) those extracted with its minimum rules. The rules have no
temperature term, so wire resistance is not scaled to -40 C. The simulated
subcircuit carries no wire parasitics.

The sequencer follows the state table of section 9 of the datasheet's
template (`doc/datasheet.rst.in`), with
the states DARK, RUN_LP and WARM and the enable EN_WARM. LP passes two
flops and is sampled once as BIAS passes to MAIN. The clock gate in
seq_power is opened by a difference between LP and the run state's mode
(LP xnor EN_WARM) and closed only by the registered flop idle, and while
idle is set every state and counter flop holds, so an edge that LP alone
let through can move only the synchroniser and idle (design review,
finding 32). The routed sequencer has 87 cells and 13 flops, against 31
and 8 before, and its rail header is 12 um wide, against 8 um, to hold the
rail's droop at a clock edge to 0.17 V.

The seq_bench command runs the sequencer's self-checking benches in Icarus
and Verilator: the bench of the RTL alone (both modes, a change each way,
LP toggled at every wake edge, PD during a change, LP pulses shorter than a
period and ending within 2 ns of an edge), the reset test in Icarus, which
fails on any unknown output, random flop values at sixteen seeds, and
`tb/seq/seq_model_tb.sv`, in which `rtl/seq.sv` wakes the real-number model.
That bench checks the enable order, RDY rising only after the model's far end
is within 1% of 0.6 V, the wake time against 2 us, PD asserted in each wake
state, PD pulses shorter than a clock period, and the clock stopping in a
wake and after RDY. All give no failure in this revision.

### 2.6 Repairs of the second landed revision

The review of the signed-off revision (`doc/design_review.rst`, section 5)
found the faults below. Each figure before comes from the new bench run on
the landed circuit, and each figure after from the sign-off run above, both
with the converter core extracted. Figures are tt / ss_cold / ss_hot /
ff_hot.

| Repair | Figure | Before | After |
|---|---|---|---|
| 1. Wake after a long power-down (Miller capacitor switched out and shorted while EN is low) | OUT, line floating (mV) | 108.1 / 96.0 / 117.7 / 113.5 | 46.9 / 44.0 / 48.5 / 47.2 |
| | OUT, far end held until EN_MAIN (mV) | 59.6 / 47.7 / 65.8 / 68.3 | 46.9 / 44.0 / 48.5 / 47.1 |
| 2. Supply-good wake (supply_good) | far end above its settled value, 10 us ramp, PD low (mV) | 100.6 / 149.0 / 47.9 / 86.6 | 4.0 / 2.8 / 4.3 / 21.3 |
| | RDY after the far end's entry into 1% (us) | -0.372 / -0.258 / -0.744 / -0.489 | 0.570 / 0.464 / 0.575 / 0.655 |
| | 100 us ramp at tt: VDD at RDY, peak at the far end | 0.771 V, 81.3 mV | 1.459 V, 4.2 mV |
| 3. Warm-up divider cut after EN_NIC (MWSLOW) | its current from OUT, 2.5 us to 3 us of the whole bench (uA) | 18.76 / 17.10 / 15.67 / 20.57 | 0.53 / 0.26 / 0.80 / 1.07 |
| | nic_start (mV) | 0.69 / 0.56 / 0.48 / 0.74 | 0.80 / 1.22 / 0.61 / 0.82 |

The ramp figures before come from a copy of the landed revision (`signoff sim
... ramp`, not kept), and the 100 us ramp from `make ramp_slow`. The divider
currents were read in copies of the whole bench with a 0 V probe at the
divider's foot, which were not kept. Cutting the divider left the supply
current unchanged (1.049 mA at tt, 1.728 mA at ff_hot), because M6 sinks
whatever the load on OUT does not take from M7's fixed current.

Three cases of the same review are answered without a change to the
circuit, each with a bench:

- With VDD at 0 V, PD tied to it and the far end held at 0.6 V by another
  domain, the holder drives 74.8 / 65.0 / 65.0 / 85.9 uA into the macro at
  125 C, nearly all of it into the dead supply, by the review's reading
  through M7 and the rail switch MSW (`tb/pd.spice`, backdrive_ua and backdrive_vdd_ua). The output
  stage is not made tolerant, and the datasheet states the condition with
  the figure (finding 24 gives the reason).
- At VREF = 0.4 V the loops and the cancellation meet the specification's
  limits at every corner (rows *_low_ref above). The crossover at ff_hot
  falls from 12.64 MHz to 9.75 MHz, where the main input pair is close to
  the edge of saturation.
- A reference ramped from 0 V after the wake cannot be followed below about
  0.15 V at the hot corners (`tb/soft_start.spice`, judged by no row and
  run by `make datasheet`): the far end sits 43.5 mV above VREF at 0.1 V at
  ss_hot and 61.0 mV at ff_hot. The specified range starts at 0.4 V, and
  the datasheet states the limit.

The supply-good detector is a res_high_po divider of VDD on the gate of a
0.42/12 pfet_01v8, whose drain current through 2.8 Mohm turns an inverter
over at about 0.25 uA, so the rising trip is that device's source-gate
voltage scaled by the divider. A switch across part of the divider gives
about 50 mV of hysteresis. An HVT header gated by PD cuts it in power-down.
Its output VDD_LOW joins PD and the rail-up term in seq_power's reset gate,
so it holds the sequencer's reset and the enable clamps. Its trips and
current are in the tables above. The detector adds 0.1 us to 0.2 us to the
wake from PD release (row wake, 0.846 / 0.956 / 0.849 / 0.762 us before).

### 2.7 The low-power mode and the mode changes

With LP high the sequencer leaves EN_WARM and EN_NIC low, so the converter
core is dark as it is before EN_MAIN in a wake: its amplifier, dividers and
ratio foot are off and its tie holds NLOAD at OUT. EN_WARM also opens MN10
in bias_core, which cuts IB_NIC, and MN4's gate takes NB through RNB so
that the switch does not kick IB_MAIN. The macro then draws 0.358 mA at tt
(0.386 mA with IB_NIC flowing on, as measured in the mode bench on the
first build of this revision), and the main loop meets the specification's
limits alone at every corner (rows *_lp in the tables above).

FOM_L, the crossover times the nominal 20 pF divided by the supply current,
is given per mode by the datasheet's generator. At tt it is 10.59 MHz x 20 pF / 1.03 mA
= 206 MHz pF/mA with the converter cancelling and 9.75 MHz x 20 pF /
0.358 mA = 545 MHz pF/mA with LP high (signoff run of this revision).

A change of LP while awake goes through DARK (one cycle) into RUN_LP, or
through WARM (four cycles) into RUN, with RDY held high. With the landed
converter core the change moves the line by more than the 1% band, as the
review of the modes plan had estimated (finding 30). The figures below come
from the mode bench in the sign-off run, in mV.

| Change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| LP falling, OUT | 14.3 | 18.6 | 12.5 | 13.2 |
| LP falling, far end | 12.2 | 16.0 | 11.8 | 11.8 |
| LP rising, OUT | 19.4 | 21.0 | 19.1 | 19.1 |
| LP rising, far end | 13.9 | 17.7 | 15.5 | 12.2 |

A converter core that starts and stops behind its tie was built, drawn and
signed off alone: on its schematic it held the changes to 3.1 mV to 4.7 mV
at tt, ss_hot and ff_hot and 6.3 mV to 6.4 mV at ss_cold, but drawn it
grew to 234330 um2 and, extracted, moved OUT by up to 50.5 mV and failed
nic_start, the re-wakes and the long power-down. It is not in this
revision; `doc/design_failures.rst` (section 1.10) keeps its failures, and
the four rows stay open.

## 3. Use

The project needs these tools on PATH: ngspice, xschem, Yosys, Icarus Verilog,
Verilator, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen,
KLayout, and `signoff`, the project's sign-off command. The SKY130 kit must be
in `$PDK_ROOT`. Python 3 with pytest and matplotlib is needed for the
project's own tests and the datasheet's curves, and `make deps` installs both
when they are missing.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the netlists, the drawn converter core and the sequencer routed by the OpenROAD flow, then simulates the whole macro with its sequencer at typical and prints its figures |
| `make test` | builds everything, runs the project's own tests, runs `signoff run` on `signoff/line_driver.toml` and `signoff/nic_core.toml`, and prints the open items |

CI runs `.ci/run`, which calls `make test` and prints the run's wall time.
On a clean clone of this revision with an empty HOME (commit b1dba5a; the
commit after it changes only the README and `signoff/pending`'s reasons),
`.ci/run` passed its 89 own tests and gave SIGNOFF OPEN for line_driver (66
of 70 rows; the four mode-change rows failed and are open; 6 of 6 planted
faults caught) and SIGNOFF PASS for nic_core, with no make error, in 4645 s
of wall time alone on the machine (spec part 3018 s, planted faults
1388 s). That is over the 30-minute bar of CI, which stands open in
`signoff/pending` (ci_time).
`make mismatch` and `make crossings` run the benches of section 2.3, outside
CI, and `make ramp_slow` the 100 us supply ramp at tt (section 2.6). `make datasheet` writes the datasheet, `doc/datasheet.rst`, with its
tables and curves, and runs the sign-off and mismatch runs again first when
they are older than the sources. On this revision `doc/datasheet.rst` was
written by `python3 doc/datasheet.py` after `signoff run` of both
configurations and `make mismatch`; its curves were written by `python3
doc/datasheet_plots.py` (tt) on the same circuit at commit 7e506e9 and were
not drawn again. `make layout` draws the converter core into
`build/layout/`.

## 4. Sign-off

`signoff run` judges every row above at every corner, on both
configurations. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed is on the open-item list,
and is not a sign-off. The rows and corners come from
`signoff/line_driver.limits.toml` and `signoff/nic_core.limits.toml`, which
are kept equal to the locked copies and never edited here.

On this revision `signoff run signoff/line_driver.toml`, run in the
checkout while `make crossings` shared the machine, judged 70 rows: 66
passed, and the four mode-change excursion rows (mode_to_run_out,
mode_to_run_far, mode_to_lp_out, mode_to_lp_far) failed and stand in
`signoff/pending` with their figures. The rows ugb_3sigma and ugb_lp_3sigma,
open on the previous revision, are met and have left the list. That run
found that the patch of the planted fault main_miller_halved no longer
applied to the resized Miller capacitor, and caught the other five faults;
the patch was made again for 30.4 um, and the clean-clone CI run (section 3)
judged all six. This is not a sign-off. `signoff run signoff/nic_core.toml`
gave SIGNOFF PASS on the unchanged converter core in that CI run. The open-item
list also keeps figures of this project that are not met under keys of its
own: the stretch bandwidth (ugb_stretch, 8.19 MHz at ss_cold against
10 MHz, a stretch row that is printed and gates nothing), the model's 5%
settling goal (model_settle_goal, section 2.4), and the misses of `make
crossings` and `make mismatch` (section 2.3).

`signoff run signoff/nic_core.toml --release` gave SIGNOFF PASS on the
previous revision, whose converter core is this one's, and was not run again.
`signoff run signoff/line_driver.toml --release` was not run on
this revision, for lack of time (the configuration takes about an hour on
this machine while other runs share it); with four rows failed and open it
cannot release.

## 5. Limitations of this revision

- The crossover under mismatch meets 6 MHz with little room at ss_cold with LP high: mean minus three sigma of the sign-off's 30 fixed-seed samples is 6.31 MHz (6.70 MHz with LP low). Over 100 samples at ss_cold (`signoff sim signoff/line_driver.toml loop --corner ss_cold --samples 100` on this revision) every sample keeps 6 MHz, the lowest at 6.49 MHz and 6.11 MHz, but mean minus three sigma is 6.32 MHz and 5.96 MHz, since the sigma over 100 samples (7.6% and 7.1%) is larger than over the first 30. A larger cut in the spread, from the tail mirror MB/MT at L = 2 um, moved the wake after a long power-down past 60 mV, and one from the NMOS devices of the bias core slowed its start to 489 ns (`doc/design_failures.rst`, section 1.12).
- A mode change while awake moves OUT by 12.5 mV to 21.0 mV and the far end by 11.8 mV to 17.7 mV, against 6 mV, at every corner, with RDY high. The converter core is the landed one: EN_WARM opens its tie, closes its feet and starts its amplifier at once, and its fall undoes them at once; entering the low-power mode, most of the move comes at DARK, when the sense node rejoins the warm-up tap and the warm-up divider is switched back onto OUT. A core with a self-timed start and stop was built and drawn but failed rows once extracted (`doc/design_failures.rst`, section 1.10), so it is not in this revision. The four rows stand in `signoff/pending`.
- The independent reading of this change (`doc/design_review.rst`, section 8) left open: the move at DARK (finding 38), NLOAD's late recovery in WARM at ss_cold (39), the short stay in the low-power mode in the mode bench (40), no measure of IB_NIC's settling after EN_WARM (41), the model's lack of a step at a mode change (42), a weak mode_rdy row and no per-sample check that a mismatch sample made its change (45), and PD during a change, which no bench covers (46).
- IB_NIC is cut by MN10 in bias_core, and MN4's gate takes NB through RNB, about 1 Mohm, so that the switch does not kick IB_MAIN. The bias start measured by bias_start (IB_MAIN to within 5%) rose from 79 ns to 103 ns over the corners to 207 ns to 309 ns with RNB, whose cause within the bias core was not traced; with this revision's larger MP1/MP2 it is 188 ns to 236 ns, within its 500 ns limit.
- The offset sigma rose from 1.26 mV to 1.35 mV over the corners to 1.59 mV to 1.71 mV (30 fixed-seed samples a corner). The sequencer's netlist grew by about 1700 devices ahead of the analog blocks in the netlist, which changes the draws of the samples; whether the circuit or the draws moved it was not separated.
- The sequencer netlist, three times its former size, makes every bench of the whole macro about 2.5 times slower in CPU; the sign-off runs with KLU, which takes back about 40%.
- Only the converter core is drawn. The bias, the main amplifier, the supply-good detector, the sequencer's power switch and the sequencer are simulated from their schematics, and the sequencer without its wire parasitics. The detector's 3 Mohm divider and 2.8 Mohm load of res_high_po are not drawn.
- A wake after a long power-down still moves the line by 45.9 mV to 51.3 mV, about 9 mV inside the 60 mV rows. What remains is the sag of NLOAD after EN_MAIN and the footer's kick at EN_MAIN (finding 17), which were not changed.
- The limit of 30 mV on long_pd_preset leaves room for the mismatch between the replica and M6, which no run has drawn.
- The warm-up divider's current decays as MWSLOW's gate discharges through a diode, and has not reached zero by the end of the whole bench (0.26 uA to 1.07 uA from 2.5 us to 3 us). It was not simulated under mismatch, nor past 3 us.
- The supply-good trip floors come from supply steps of the whole and rewake benches that were not kept, on the landed circuit before the Miller switch. At tt and ss_cold they passed with 0.02 mV and 0.13 mV to spare, and at ff_hot the floor of 1.30 V is an upper bound. On the 10 us ramp the release comes about 35 mV above the slow-ramp trip because the sense node is slow, up to 1.606 V in 10 samples at the ss_low_cold crossing; the mismatch row uses the slow ramp.
- The trip current of the supply-good detector is set by the absolute value of a res_high_po load, so the trip moves by about 90 mV between the resistor corners, and the lowest trip (1.348 V at ff_hot, falling trip 1.304 V) leaves little room above the ff_hot floor. A trip current independent of the absolute resistance was not tried.
- No bench drops the supply below the falling trip while the macro is awake.
- VDD must not be switched off while another domain holds the line: the holder then drives 65 uA to 86 uA into the dead supply at 125 C (section 2.6, finding 24).
- The reference cannot be followed below about 0.15 V at the hot corners (section 2.6, finding 29).
- Rows of the project's own are missed at the crossings ss_low_cold and ss_low_hot, which CI does not run: the wake after a long power-down moves OUT by up to 92.2 mV against 60 mV, and the wake with the line held until EN_MAIN reaches 64.1 mV at ss_low_cold (section 2.3). Their causes were not analysed.
- The stretch bandwidth of 10 MHz is met only at tt and ff_hot (10.59 and 13.40 MHz), and missed at ss_cold (8.19 MHz) and ss_hot (8.86 MHz).
- With the converter disabled, as between EN_MAIN and EN_NIC, the crossover falls to 7.14 MHz at ss_cold (loop_nic_off bench, run by the datasheet's generator on this revision). No row judges that state.
- The real-number model misses its 5% goal at tt, ss_cold and ss_hot (12.88% at ss_hot), and wakes early (section 2.4).
- The bias currents follow the process: IB_MAIN runs from 10.6 uA (ff_cold) to 16.5 uA (ss_low_hot) at the crossings of the previous revision.
- The sequencer's rail-up reset was last measured with the synthesised netlist that preceded the routed one, at about 1.3 V on the switched rail, in a transistor-level run of seq_power at tt made during design and not kept as a bench. The routed netlist adds an input buffer and a hold buffer on the reset path, and that figure has not been measured again. The supply-good detector now holds the reset until VDD is well above that level.
- In three tt mismatch samples of the whole bench, run on a variant with a tenfold warm-up divider that was not kept, EN_NIC crossed 0.9 V for about 0.1 ns at PD release. It was not seen in the samples of the sign-off run, and its cause was not traced.

## 6. Bench CPU time

Each analog bench was run once at ss_cold with `signoff sim --corner ss_cold
--samples 0 -j 1`, outside CI, with the converter core extracted. The times
are CPU seconds (user plus system) of that run, extraction included. seq_bench
and seq_flow have no corner. The benches new in this revision were timed on
this revision; the others were timed on the previous one. The model bench
also runs the whole bench, and `make seq` runs the OpenROAD flow, which took
57 s to 79 s of CPU.

| Bench | CPU (s) | Bench | CPU (s) |
|---|---|---|---|
| loop | 4.3 | whole | 36.8 |
| nic_loop | 4.3 | pd | 16.0 |
| nic_ac | 3.6 | bias_start | 7.4 |
| settle | 8.0 | offset | 3.6 |
| model | 72.7 | rewake | 118.4 |
| noise | 4.4 | psrr | 3.7 |
| loop_nic_off | 4.0 | nic_alone (nic_core.toml) | 3.6 |
| seq_bench | 33.9 | seq_flow | 2.1 |
| long_pd (new) | 135.4 | ramp (new) | 151.1 |
| supply_good (new) | 1.5, 8.3 with its 10 samples | soft_start (new, datasheet only) | 129.0 |
| ramp_slow (new, tt, outside CI) | 872.0 | | |

On this revision the benches of the whole macro slowed with the larger
sequencer netlist. At ss_cold, `signoff sim ... whole --corner ss_cold
--samples 0 -j 1` took 62 s of CPU on the previous revision's netlists and
174 s on this one with Sparse 1.3, both run side by side on the shared
machine; the same bench with the previous sequencer netlist replaced by this
one in a scratch copy took 156 s. With KLU, which the sign-off now uses,
the whole bench took 97 s against 157 s with Sparse 1.3, with the same
figures to 0.5 uV, in a scratch copy whose sequencer was reduced to 64 cells
and which was not kept. The new mode bench
took 237 s of CPU at ss_cold with KLU, run beside the sign-off run. The
model bench took 21.8 s and the new model_wake bench 348 s with Sparse 1.3,
before the change of solver. The ramp_slow bench took 68 minutes of CPU
(73 minutes of wall time) at tt with KLU on this revision, beside the
datasheet's runs, so `make ramp_slow` gives it six times the tools' time-out
of 30 minutes. The other figures of the table were not measured again.

The pd bench now also runs a second transient with VDD at 0 V. On this
revision `signoff run signoff/line_driver.toml -j 4` took 1426 s for its
rows and 591 s for its five planted faults, on a machine shared with other
runs (108 CPU minutes in all).

## 7. Folders

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf blocks |
| `spice/` | `ald_core` and `line_driver`, the levels above the leaves |
| `layout/` | the Magic script that draws the converter core |
| `rtl/` | the sequencer |
| `tb/` | ngspice testbenches, the line model, measurement scripts, sequencer benches, the mismatch rows and crossing corners |
| `flow/seq/` | the OpenROAD flow, parasitic extraction, corner timing and the SPICE writer of the sequencer |
| `model/` | the real-number model and its fit against the transistors |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | the datasheet and its generators, the design review table, the design failures, the curves and the layout picture |
