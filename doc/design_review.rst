=====================================
Bias-line driver: design review table
=====================================

1. Findings
===========

Before design work the architecture was read by reviewers who had no part in
it, who worked concrete cases through it by hand calculation at the worst
corner. No simulation was run in that reading. A second reading of the plan
and the specification, also without simulation, added cases 9 and 10. Each finding
below gives its failing case, its severity, the fix or the reason for none,
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - ff_hot with PD high and the clock running: six kit flip-flops draw
       about 1.5 uA from their clock pins at 10 MHz and leak about 18 nA each
       at 100 C, which alone exceeds the 1 uA power-down limit.
     - high
     - CLK is gated with PD in one always-on cell ahead of every flop, the
       sequencer runs from a pfet_01v8_hvt header rail, and the enables and
       RDY are clamped low by PD on the always-on side.
     - pd bench (row ipd), clock running
   * - 2
     - In power-down the 3:1 feedback ratio, tied to OUT through NOUT, draws
       13 uA to 17 uA from the line held at 0.6 V.
     - high
     - The ratio's ground leg is switched and closes with en_main. The
       attenuator's ground leg is switched the same way.
     - pd bench (row ipd), line holder current counted
   * - 3
     - Near 30 MHz to 50 MHz the positive path through C_N is about 0.14 at
       +35 deg, so the converter loop's net feedback falls to 0.16 at -31 deg
       and its margin to about 27 deg.
     - high
     - About 0.1 pF across the ratio's upper leg adds a zero near 50 MHz, the
       converter amplifier's second pole is placed at 150 MHz to 250 MHz, and
       the loop is measured as a complex loop gain with the real line and the
       main loop closed.
     - nic_loop bench (row nic_pm), every corner
   * - 4
     - The attenuator tap (0.32 us, 0.43 us at ss_hot) has not settled when
       the converter starts, so NOUT is asked for 1.4 V and kicks OUT by
       0.1 V to 0.15 V.
     - medium
     - From en_main until en_nic a switch joins the attenuator tap to the
       ratio tap, which sits at OUT / 4 while NLOAD is tied to OUT. Case 13
       later moved the join to a warm-up divider.
     - whole bench, rows wake and nic_start, every corner
   * - 5
     - A falling step of 0.2 V asks NOUT for -0.2 V, so the converter clips
       for about 0.5 us while the main loop drives the uncancelled 23.3 pF.
     - medium
     - Clipping is a designed state. The converter amplifier has a soft clamp,
       the main loop is checked into the uncancelled load, and the datasheet
       states the falling-step limit.
     - settle bench (fall_settle_ns, a listed case), loop bench
       (pm_clipped_deg); both printed per corner in the datasheet's
       conditions of use
   * - 6
     - At 65 deg the crossover is 0.91 gm1/Cc, and gm1/Cc falls to 0.74 of
       typical at ss_hot, so a 9 MHz gm1/Cc budget gives 6.06 MHz against
       the 6 MHz limit.
     - medium
     - The budget is the measured crossover, 9.3 MHz at typical, and the
       margin is checked at ff_hot where the crossover is highest.
     - loop bench (rows ugb and pm)
   * - 7
     - With PD tied low while VDD ramps, the flops power up at random, and a
       start in RUN raises every enable at once.
     - medium
     - Unused state codes decode to OFF, and PD high during the supply ramp is
       a condition of use. No power-on reset is added, because the PD pin is
       the reset.
     - seq_bench from random flop values (Verilator); the datasheet's
       conditions of use
   * - 8
     - The whole bench dominates CI time, 14 runs of 110 s to 220 s each.
     - medium
     - The clock stops in RUN, the deck ends at 3 us, and each bench's CPU
       time at ss_cold is recorded.
     - CI wall time, printed by .ci/run
   * - 9
     - The binding rows were judged on the schematic ald_core, while the
       specification holds them with the converter core extracted. Layout
       capacitance at the attenuator tap (0.3 pF) was estimated to lower the
       cancellation from 9.9 pF to 8.2 pF and to cost the main loop about
       3 deg, which no row on the schematic sees.
     - high
     - Closed. The converter core is drawn, and every bench of the sign-off
       run simulates its extracted netlist at every corner, mismatch rows
       included.
     - signoff run of both configurations, every row
   * - 10
     - A signed sum of the power-down currents cancels supply current that
       leaks out through OUT into the line holder, so a 1.4 uA supply current
       can read as 0.6 uA.
     - high
     - Each source's current is averaged over whole clock periods and only
       the delivered averages are added.
     - pd bench (row ipd); tests/test_measures.py, a known supply-to-line leak

2. Changes after the review
===========================

The first cut changed the plan in the places listed below. No independent
review of these changes has been held yet. The figures in the reasons come
from block simulations of the schematic made during design, which were not
kept as benches. Each change is covered by the rows named, which the sign-off
run now measures with the converter core extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - The converter amplifier's input pair is standard-threshold
       pfet_01v8, not LVT.
     - With its inputs near OUT / 4 (0.1 V to 0.15 V), an LVT pair needs
       only about 0.2 V of source-gate voltage at ff_hot, which leaves no
       room for an NMOS mirror below it. The standard pair keeps its tail at
       0.94 V to 1.28 V and at least 0.34 V of headroom at ss_cold.
     - rows cancel, net_load and nic_pm at every corner
   * - C_N is 3.53 pF (two 29.5 um units), not 3.3 pF.
     - The attenuator bypass and the pair's input capacitance divide the
       sensed signal, so the gain at 5 MHz is below 1 + k. The larger C_N
       restores about 9.8 pF of cancellation at typical.
     - rows cancel and cancel_mismatch
   * - The main amplifier's tail and output PMOS run from a rail cut by a
       standard-threshold switch.
     - LVT output devices leak about 5 nA/um at ff_hot.
     - row ipd

3. Review of the first landed circuit
=====================================

The landed schematics, benches and typical waveforms were read again by a
reviewer with no part in the design, and stress cases were simulated at the
four corners. Its findings are listed below with the repair made on the
schematic and the run that covers each one. The figures before and after
each repair are given in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Charge dump at power-down entry. With the line floating, OUT stepped
       from 0.600 V to 0.718 V within 20 ns at tt and to 0.925 V at ff_hot,
       because the converter's output source gate returned through 50 kohm.
     - high
     - MGATEOFF pulls the source gate to VDD while EN_MAIN is low. The main
       amplifier's M6 is cut by a footer with MSW instead of pulling N1 low,
       and MSWOFF empties VSW.
     - rewake bench, rows pd_entry_out and pd_entry_far, every corner
   * - 12
     - Wake overshoot of +185 mV on a fresh wake, and up to +506 mV on a
       re-wake after a 300 ns power-down pulse at ff_hot.
     - high
     - M7 carries 306 uA, above C_line I_tail / Cc, so the slew stays under
       Miller control. N1 floats in power-down and is preset to a replica of
       its operating voltage while the bias runs.
     - rewake bench, rows wake_over, rewake_long, rewake_short and
       rewake_held at OUT and the far end, every corner
   * - 13
     - The converter's start kicked OUT by about 17 mV at EN_NIC, outside the
       6 mV band.
     - medium
     - The converter amplifier wakes with EN_MAIN in closed loop, with SENSE
       held at OUT / 4 by a warm-up divider. EN_NIC only opens that join.
     - whole bench, row nic_start, every corner
   * - 14
     - Settling was measured against 0.6 V, so about one mismatch sample in
       eight never settled under an untrimmed offset.
     - high
     - The band is 1% of the step about the far end's own final value.
       Accuracy stays with the offset and function rows.
     - tests/test_measures.py (offset cases); make mismatch, settle at every
       corner
   * - 15
     - The bottom plates of the attenuator's bypass capacitors sat on the
       150 kohm tap SENSE.
     - low
     - Their bottom plates are on OUT. The C_N units take theirs on NLOAD.
     - nic_alone bench on the extracted core, row cancel_core
   * - 16
     - A 20 ns PD pulse starts a full re-wake.
     - low
     - No filter is added. PD is asynchronous and clears the enables at
       once, and the re-wake after a 20 ns pulse is clean.
     - rewake bench, rows rewake_short_out and rewake_short_far

4. Review of the repairs
========================

The repairs of section 3 were read once, before they landed, by a reviewer
with no part in them, given the specification and the changed schematics and
benches. It ran its own stress decks on the schematic at the four corners;
those decks were not kept. Its findings and what became of each are below.
The figures after the fix come from the rewake bench of the sign-off
configuration with the converter core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - The footer of M6 kicks OUT at EN_MAIN. VSSW rises to about 0.43 V
       while the footer is off during the preset, and when the footer pulls it
       down N1 is coupled down by about 0.11 V. With the line held at 0.6 V
       until just before EN_MAIN, OUT moved by +68 mV at ff_hot in the
       reviewer's deck.
     - medium
     - No change to the circuit. The case became a bench case: the far end
       is held at 0.6 V through a power-down and let go 20 ns before
       EN_MAIN. It gives 50.0 mV at OUT at ff_hot, within the 60 mV of the
       wake rows. A clamp of VSSW during the preset was not tried.
     - rewake bench, rows rewake_held_out and rewake_held_far, every corner
   * - 18
     - In a long power-down N1 floats and leaks towards 0 V (0.137 V after
       300 us at ff_hot). The preset at EN_BIAS then lifts a held or
       released line by 40 mV to 50 mV through Cc, and by up to 115 mV
       together with case 17.
     - medium
     - Closed by case 22. Tying N1 to OUT in power-down, tried together
       with a stiffer replica, made the 300 ns re-wake worse (70 mV at
       ff_hot) and was dropped.
     - long_pd bench, rows long_pd_*, every corner
   * - 19
     - The rewake bench was blind: a 1 Mohm bleed and a measure of overshoot
       alone hid dips and slow drifts.
     - low
     - The bleed is 100 Mohm, every re-wake is measured as the largest
       excursion either way from the settled value, and the held-line case
       was added.
     - rewake bench, every corner
   * - 20
     - The warm-up divider stays on while the converter runs, because its
       foot MWFOOT is driven by EN_MAIN alone. It draws about 20 uA from OUT
       at ff_hot in the reviewer's deck.
     - low
     - Closed by case 26.
     - whole bench, row nic_start, every corner

The reviewer also checked, and found sound, the two loops in the warm-up
state (main loop 69 deg and converter loop 72 deg at ff_hot), the headroom of
the converter amplifier while NLOAD sags after EN_MAIN (to 0.29 V at ff_hot),
power-down pulses at any instant of the wake, and the power-down current.

5. Review of the second landed revision
=======================================

The signed-off revision was read again by a reviewer with no part in the
design, who simulated stress cases outside the sign-off run at the four
corners with the converter core extracted. The findings below are the ones
that this revision answers; the mode findings of the same reading (21, 27,
28 and 30 to 32) wait for the modes and the drawing. Each row gives the
figures before the repair from the reviewer's decks or from the new bench on
the landed circuit, and after it from the runs named. Figures are tt /
ss_cold / ss_hot / ff_hot unless marked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 22
     - A wake after a long power-down lifted the line. From the DC
       power-down state, with N1 leaked to 0.4 mV to 74 mV and the line
       floating at 0.6 V, OUT moved by 108.1 / 96.0 / 117.7 / 113.5 mV
       (long_pd bench on the landed circuit), and by 59.6 / 47.7 / 65.8 /
       68.3 mV with the far end held until just before EN_MAIN.
     - high
     - The Miller capacitor is switched out of the main amplifier while EN
       is low (MCS in series with RZ, MCT shorting its top plate to OUT), so
       the preset of N1 moves no charge into the line and CC holds none that
       could leak. RZ was kept, because the loop margin with MCS's
       on-resistance added stays above 55 deg. After, at OUT: 46.9 / 44.0 / 48.5 / 47.2 mV
       floating and 46.9 / 44.0 / 48.5 / 47.1 mV held (signoff run of
       line_driver.toml). What remains is NLOAD's sag after EN_MAIN and the
       footer's kick, as in a re-wake.
     - long_pd bench, rows long_pd_float_out, long_pd_float_far,
       long_pd_held_out, long_pd_held_far and long_pd_preset, every corner
   * - 23
     - With PD low while VDD ramped from 0 V in 10 us, the far end peaked
       100.6 / 149.0 / 47.9 / 86.6 mV above its settled value and RDY rose
       0.37 / 0.26 / 0.74 / 0.49 us before the far end entered its 1% band
       (ramp bench on the landed circuit). On a 100 us ramp at tt RDY rose
       at 42.8 us, with VDD at 0.77 V.
     - high
     - supply_good, an always-on detector gated by PD, holds the
       sequencer's reset and the enable clamps through seq_power until VDD
       passes its rising trip. After: the release comes at VDD of 1.452 / 1.502 / 1.408 /
       1.370 V, OUT peaks 4.1 / 2.8 / 4.3 / 22.0 mV above its settled value
       and RDY rises 0.57 / 0.46 / 0.58 / 0.66 us after the far end's entry
       into its band (signoff run of line_driver.toml). On the 100 us ramp
       at tt the release comes at 1.430 V and RDY 0.56 us after the entry
       (make ramp_slow).
     - ramp bench, rows ramp_peak_out, ramp_peak_far and ramp_rdy_order,
       every corner; the 100 us ramp by make ramp_slow at tt
   * - 24
     - With VDD at 0 V, PD tied to it and the far end held at 0.6 V, the
       holder drove 74.8 / 65.0 / 65.0 / 85.9 uA into the dead supply at
       125 C, through M7, whose gate sits at 0 V, and MSW.
     - medium
     - No change to the circuit, and the datasheet states the condition with
       the figure. A tolerant output stage needs M7's well and gate taken to
       the higher of VDD and OUT, with M7's gate split from IBIAS and a
       pull-up that must release with EN_BIAS, and the same for the rail
       switch MSW, all on the main loop's output node. The line is the
       macro's own output, so another domain holding it while VDD is off is
       left as a condition of use.
     - pd bench (backdrive_ua, backdrive_vdd_ua), every corner at 125 C;
       datasheet section 4.1
   * - 25
     - No row ran at VREF = 0.4 V, where at ff_hot the main input pair sits
       at the edge of saturation and the crossover falls from 12.41 MHz to
       9.59 MHz.
     - low
     - The loop, nic_loop and nic_ac benches take the reference as a
       parameter, and rows of the project's own hold the specification's
       limits at 0.4 V. Crossover 9.65 / 7.54 / 7.77 / 9.59 MHz, margin
       77.8 / 82.9 / 80.9 / 76.7 deg, converter margin 63.8 / 64.2 / 70.4 /
       67.8 deg, cancellation 9.76 / 11.09 / 10.69 / 7.92 pF.
     - rows ugb_low_ref, pm_low_ref, nic_pm_low_ref, cancel_low_ref and
       net_load_low_ref, every corner
   * - 26
     - The warm-up divider drew 18.8 / 17.1 / 15.7 / 20.6 uA from OUT for as
       long as the converter ran (whole bench, 2.5 us to 3 us).
     - low
     - MWSLOW, in series with the divider's foot, has its gate pulled up
       while EN_NIC is low and discharged by a diode into 1 pF after it, so
       the divider opens over a few hundred ns and no step reaches OUT. The
       current falls to 0.53 / 0.26 / 0.80 / 1.07 uA over the same window
       and goes on falling. A divider of ten times the resistance was built
       first and dropped, because it left 0.02 mV of the held-line
       re-wake's 60 mV at ff_hot. The supply current did not change,
       because M6 sinks whatever OUT's load does not take.
     - whole bench, row nic_start, every corner
   * - 29
     - A soft start of the reference from 0 V cannot be followed: at VREF =
       0.1 V the far end sat 42 mV high at ss_hot and 59 mV high at ff_hot.
     - low
     - No change to the circuit. The specified range starts at 0.4 V, and
       the datasheet states the limit with the figures of the soft_start
       bench.
     - soft_start bench, printed per corner in the datasheet
   * - 33
     - A supply-good trip from device thresholds spreads about 15% over the
       corners, so a nominal 1.45 V would reach about 1.66 V at ss_cold,
       where a supply that stops at 1.62 V never wakes.
     - high
     - The trip is the source-gate voltage of a 0.42/12 pfet_01v8 in strong
       inversion, divided by a res_high_po ratio: rising 1.429 / 1.465 /
       1.379 / 1.348 V, hysteresis 43 mV to 53 mV. Each corner's trip is
       held above the lowest supply at which the whole and rewake benches
       met their rows there (1.10 / 1.25 / 1.30 / 1.30 V), and below 1.58 V
       with three sigma of mismatch. The trip was lowered by case 34.
     - supply_good bench, rows trip_rise, trip_rise_mismatch,
       trip_rise_good_* and supply_good_idd; ramp bench at ss_cold, where
       the ramp stops at exactly 1.62 V

6. Review of the supply-good wake and the repairs
================================================

The change of section 5 was read once before it landed by a reviewer with no
part in it, given the specification, the plan's second revision and the
change. It simulated the four locked corners and the four crossings, with
stress decks of its own (a supply dip while awake, a short deep dip, PD
toggled through a ramp) that were not kept. Its findings and what became of
each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 34
     - At the crossing of ss transistors with low resistors at -40 C
       (ss_low_cold, 1.62 V) the rising trip was 1.613 V, above 1.58 V. Of
       10 mismatch samples on a slow ramp to 1.62 V, one never released and
       four released only once the ramp had stopped. The trip current is
       set by the absolute resistance of the 2.8 Mohm load, and the locked
       corners pair ss only with high resistors.
     - high
     - RB1 shortened from 145 um to 40 um, so every trip falls by about
       60 mV: 1.549 V nominal and 1.565 V in the worst of 10 samples at
       ss_low_cold, 1.348 V at ff_hot. A trip current independent of the
       absolute resistance was suggested and not built. The crossings now
       run the supply_good and ramp benches beside whole.
     - make crossings; supply_good bench at the crossings with 10 samples
       (signoff sim, run once for this change)
   * - 35
     - The same cause at PD release with VDD fixed at 1.62 V: at ss_low_cold
       2 of 10 mismatch samples of the whole bench never raised an enable
       within 3 us, which breaks the wake row there.
     - high
     - As case 34. Afterwards all 10 samples wake in 1.03 us to 1.14 us, and
       on the 10 us ramp the release comes at 1.563 V to 1.606 V.
     - whole and ramp benches at ss_low_cold with 10 samples (signoff sim,
       run once for this change)
   * - 36
     - The detector's awake current exceeded 2 uA at three sigma at a
       1.62 V supply: mean plus three sigma 2.09 uA at ss_low_hot and
       2.11 uA at ff_hot with VDD at 1.62 V. The row supply_good_idd is
       nominal only.
     - low
     - No change of its own. With the trip lowered by case 34, the largest
       current over 10 samples is 1.74 uA at ff_hot and 1.34 uA at
       ss_low_hot; the path of the earlier excess was not probed. No row on
       the sampled current was added.
     - supply_good bench with 10 samples at the four corners and four
       crossings (signoff sim, run once for this change)

The reviewer also simulated, and found sound: the trips and hysteresis at
the four corners with mismatch; the 10 us ramp at every corner; a dip to
1.3 V for 5 us while awake and a 200 ns dip to 1.0 V at ff_hot, each of
which clears RDY and re-wakes cleanly (overshoot 3.2 mV to 13.6 mV); PD
toggled through the ramp and across the release; PD released below the
trip, which wakes nothing; and a supply resistance estimate under which the
hysteresis does not chatter (about 25 ohm to 36 ohm, estimated). These ran
on the trip before case 34. The long power-down repair, the warm-up
divider's release and the 0.4 V rows were read but not simulated in this
review.

After these fixes, make crossings on the final netlists found three rows of
the project's own missed at the ss crossings with low resistors and
capacitors: the wake after a long power-down moves OUT by 83.3 mV at
ss_low_cold and 74.7 mV at ss_low_hot, and the re-wake after a 300 ns pulse
reaches 60.4 mV at ss_low_hot, against 60 mV. Their causes were not
analysed. They are open and stand in signoff/pending.

7. The modes
============

This revision answers the mode findings of the second landed revision's
reading (21 and 28) and of the reading of the modes plan (30 to 32). Figures
are tt / ss_cold / ss_hot / ff_hot with the converter core extracted. The
"before" figures of finding 30 come from the mode bench run on this
revision's sequencer with the landed converter, which is also the converter
of this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 21
     - The converter drew 0.686 of the macro's 1.049 mA at tt for 0.3 MHz
       to 0.7 MHz of crossover, and holding EN_NIC low saved nothing,
       because its amplifier ran from EN_MAIN and IB_NIC flowed on into
       MN4.
     - high
     - A pin LP selects a low-power mode. EN_WARM, a new enable of the
       sequencer, now drives the converter core's enable pin, so with LP
       high the amplifier, both dividers and the ratio's foot are off and
       the tie holds NLOAD at OUT. IB_NIC is cut in bias_core by MN10 on
       EN_WARM, with MN4's gate fed from NB through RNB (about 1 Mohm), so
       that the switch's charge does not kick IB_MAIN. Low-power supply
       current 0.365 mA at tt (0.244 / 0.366 / 0.587 mA at the other corners);
       crossover 9.13 / 6.94 / 7.46 / 11.77 MHz; margin 69.9 / 75.1 / 72.9 /
       63.9 deg (signoff run of line_driver.toml). The
       cancellation mode's smaller Miller capacitor, which the plan gives
       the stretch crossover, is left for a later revision, so row
       ugb_stretch stays open.
     - rows ugb_lp, pm_lp, settle_lp, wake_lp, function_lp, idd_lp,
       ipd_lp, offset_lp and the low-reference rows at LP high, every
       corner; make mismatch
   * - 28
     - On a 12 pF line at ss_cold the converter loop's margin was 41.4 deg
       and the net load 0.82 pF.
     - low
     - No change to the circuit. The datasheet gives the loops on 12 pF to
       40 pF lines per mode, each the least of the four corners, so the
       line range of each mode can be read from it.
     - loop and nic_loop on 12, 16, 20 and 40 pF lines (make datasheet)
   * - 30
     - Entering the cancellation mode while awake: the landed converter
       opens its tie, closes its feet and releases MSOURCE's gate at once,
       and OUT moves 13.8 / 18.3 / 12.3 / 13.0 mV; leaving it, the
       amplifier is cut with the tie and OUT moves 19.4 / 20.9 / 18.9 /
       19.3 mV (mode bench), against 6 mV.
     - high
     - Not mended. A converter core with a self-timed start and stop
       (amplifier biased behind the tie, feet ramped, tie released last,
       bias held through the stop) met 3.1 to 4.7 mV on its schematic at
       tt, ss_hot and ff_hot, but 6.3 / 6.4 mV at ss_cold, and once drawn
       and extracted it moved OUT by up to 50.5 mV and broke rows
       nic_start, rewake_long_out and long_pd_float_out. It is not in this
       revision (doc/design_failures.rst section 1.10). The four mode-change
       rows stand unmet in signoff/pending with these figures.
     - rows mode_to_run_out, mode_to_run_far, mode_to_lp_out,
       mode_to_lp_far, mode_rdy, mode_to_run_time and mode_to_lp_time,
       every corner; make mismatch, 10 samples a corner
   * - 31
     - LP falling late in MAIN gave EN_NIC without a warm-up.
     - medium
     - LP passes two flops and is sampled once, at the end of BIAS, as the
       wake's mode; MAIN raises EN_WARM only in the cancellation mode, and
       a later change goes through DARK or WARM once the wake is done.
       EN_WARM leads EN_NIC by at least four cycles on every path, which
       the sequencer benches check on every run (399.5 ns on the
       transistor-level macro at tt).
     - seq_bench (LP toggled at every wake edge from 0 to 17, both modes,
       Icarus and Verilator); mode bench
   * - 32
     - The clock gate could close on an asynchronous LP edge and cut a
       clock edge short.
     - medium
     - The gate in seq_power is open while PD is low and either idle is
       low or LP differs from the run state's mode (LP xnor EN_WARM), so
       LP only opens it and the registered idle flop closes it. The plan's
       reasoning was not enough on its own: the edge that clears idle is
       enabled by LP alone, and if it also moved RUN to DARK a runt could
       split the state code. While idle is set every state and counter flop
       therefore holds, and a run state is left one edge after idle has
       cleared, which costs one cycle.
     - seq_bench (LP pulses shorter than a period and pulses ending within
       2 ns of an edge, PD during a change, random starts); the mode bench
       at every corner

8. Review of the modes change
=============================

The change of section 7 was read once before it landed by a reviewer with no
part in it, given the specification, the plan's section 10 and the change.
It ran the mode bench at tt, ss_cold and ff_hot, the whole bench at tt, and
two decks of its own at tt (one with internal nodes probed and PD raised in
WARM, one with a 10 us stay in the low-power mode, also at ss_cold), which
were not kept. Its findings and what became of each are below. Figures are
extracted core, no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 37
     - A mode change moves OUT by 13.0 to 20.9 mV and the far end by
       11.3 to 17.5 mV at tt, ss_cold and ff_hot, with RDY high, and the
       datasheet source still said 6 mV.
     - high
     - The datasheet states the figures and the rows stand open in
       signoff/pending (finding 30). Not done: taking LP only at the wake,
       or holding RDY low through a change, which the plan does not ask
       for.
     - mode bench, rows mode_to_*, every corner
   * - 38
     - With the landed core, DARK makes most of the move into the
       low-power mode: joining SENSE (0.150 V) to the warm-up tap (0.587 V)
       lifts NLOAD to 0.764 V and OUT by 12.6 mV within 4 ns, and the
       warm-up divider's 19 uA then lands on OUT. EN_WARM's fall adds only
       3.9 mV. The planted fault seq_dark_skipped describes a tie that
       DARK does not close in this core.
     - high
     - Open. Proposed: with this core, drop EN_NIC and EN_WARM on one
       edge, or keep the warm-up foot closed in RUN (not simulated). The
       fault's description now names only the cycle of the state table
       that it removes, and seq_bench catches it.
     - mode bench
   * - 39
     - Into the cancellation mode NLOAD sags to 0.27 V (0.22 V at ss_cold)
       at EN_WARM and recovers abruptly 180 ns (290 ns) later, kicking OUT
       by 13.0 mV (16.4 mV), 110 ns before EN_NIC at ss_cold.
     - medium
     - Open, with finding 30. Proposed: a longer WARM until the self-timed
       start lands, and a row on NLOAD's recovery against WARM's length.
     - mode bench; make mismatch at ss_cold
   * - 40
     - The mode bench stays about 1.7 us in the low-power mode, while SENSE
       needs about 10 us to float up to OUT, so the first WARM kick seen at
       tt is 10.2 mV against 12.5 mV after a long stay. The rows' worst
       figures do not change.
     - low
     - Open. A longer stay costs about 10 us of simulation a corner.
     - mode bench
   * - 41
     - MN10 closing kicks MN4's gate from 0.775 V to 0.857 V at tt, and
       NB_NIC is still 50 mV low at MAIN entry; no bench measures IB_NIC at
       EN_WARM (bias_start holds EN_WARM low). The wake holds at tt
       (0.938 us, step after EN_NIC 0.81 mV) and, in the sign-off run, at
       every corner.
     - medium
     - Open. Proposed: a settling measure of IB_NIC after EN_WARM at every
       corner.
     - whole bench (wake and nic_start rows)
   * - 42
     - The model adds no step at a mode change, and counts DARK as
       cancelling although EN_NIC is low there; its low-power settling and
       wake errors are printed but judged by no row.
     - medium
     - Open. The datasheet says that the model leaves the change's move
       out.
     - model and model_wake benches
   * - 43
     - Finding 21 is half answered: the cancellation mode keeps the landed
       Miller capacitor, so ugb_stretch stays at 7.37 MHz at ss_cold.
     - medium
     - Left for the revision with the smaller Miller capacitor; ugb_stretch
       stays in signoff/pending.
     - loop bench, row ugb_stretch
   * - 44
     - The low-power rows are the project's own; idd_lp's 0.40 mA is the
       plan's target, and the specification's 1.6 mA row applies in both
       modes.
     - low
     - The datasheet and README call them the project's own rows.
     - rows *_lp
   * - 45
     - mode_rdy reads a state output that DARK, RUN_LP and WARM all hold
       high, so it says little about the output, and the mismatch rows of
       the excursions carry no check that each sample made its change.
     - low
     - Open. Proposed: a row on the far end's error while RDY is high, and
       the change times judged per sample.
     - mode bench; make mismatch
   * - 46
     - PD raised 75 ns into WARM: OUT falls 18.8 mV in 4 ns and about
       35 mV over the 300 ns window of pd_entry (24.5 mV from RUN), under
       60 mV; no bench covers PD during a change.
     - low
     - Open. Proposed: PD during WARM and DARK in the rewake or mode bench.
     - none yet

The reviewer also checked, and found sound: the state table against the
plan, with LP sampled as BIAS passes to MAIN and EN_WARM four cycles ahead
of EN_NIC on both paths (0.727 us from LP to EN_NIC, 0.427 us from LP to
EN_WARM's fall); the hold of every state and counter flop while idle is set,
by reading, so that a runt edge moves only the synchroniser and idle; the
reset and PD paths of the clock gate and of LP; the dark state's current
(nothing left on, 0.365 mA at tt, 19 uA saved by the IB_NIC switch); and
the low-power wake (0.826 / 0.960 / 0.811 us at tt / ss_cold / ff_hot).

9. Crossover under mismatch
===========================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 47
     - The crossover's mean minus three sigma was 4.95 MHz at ss_cold
       with LP high.
     - high
     - Mended: MP1/MP2 at 12/6 and CC at 30.4 um (doc/design_failures.rst
       section 1.12).
     - rows ugb_3sigma, ugb_lp_3sigma

10. Datasheet
=============

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 48
     - The datasheet's text was that of the revision before the low-power
       mode: no LP pin, no DARK or WARM state, older figures.
     - medium
     - Written again by make datasheet from this revision's runs.
     - make datasheet
