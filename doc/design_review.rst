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
       ratio tap, which sits at OUT / 4 while NLOAD is tied to OUT.
     - whole bench (row wake), nic_step_mv printed
   * - 5
     - A falling step of 0.2 V asks NOUT for -0.2 V, so the converter clips
       for about 0.5 us while the main loop drives the uncancelled 23.3 pF.
     - medium
     - Clipping is a designed state. The converter amplifier has a soft clamp,
       the main loop is checked into the uncancelled load, and the datasheet
       states the falling-step limit.
     - settle bench (fall_settle_ns, a listed case), loop bench
       (pm_clipped_deg)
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
     - seq_bench from random flop values (Verilator)
   * - 8
     - The whole bench dominates CI time, 14 runs of 110 s to 220 s each.
     - medium
     - The clock stops in RUN, the deck ends at 3 us, and each bench's CPU
       time at ss_cold is recorded.
     - CI wall time, printed by .ci/run
   * - 9
     - The binding rows are judged on the schematic ald_core, while the
       specification holds them with the converter core extracted. Layout
       capacitance at the attenuator tap (0.3 pF) lowers the cancellation from
       9.9 pF to 8.2 pF and costs the main loop about 3 deg, which no row on
       the schematic sees.
     - high
     - Open. The converter core is not drawn yet. When it is, loop, nic_loop,
       settle, whole and pd are to run with the extracted core inside ald_core
       and line_driver at every corner.
     - not built yet; listed in signoff/pending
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
run measures on the schematic.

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
