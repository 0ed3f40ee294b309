==================================
Bias-line driver: design failures
==================================

1. Failures met and mended
==========================

Each failure met during the first cut is listed below with its cause and its
fix. The analog failures were found in block simulations of the schematic in
ngspice, made during design at the corner named and not kept as benches. The
figures after each fix are from the same runs. The logic failures were found
in the sequencer's own benches and flow, and the model's in its testbench.

1.1 Bias core and main amplifier
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bias mirror had no headroom at 1.62 V.
     - A pfet_01v8 at L = 2 um needs 1.15 V to 1.26 V of source-gate voltage
       at 1 uA.
     - The bias mirror is pfet_01v8_lvt.
   * - The main amplifier's output PMOS would leak about 0.24 uA in
       power-down at ff_hot.
     - LVT PMOS leaks about 5 nA/um at ff, 1.98 V and 125 C, even with its
       gate at VDD.
     - The tail and output PMOS sit on a rail cut by a standard-threshold
       switch. The IBIAS diode sits behind an always-on copy of that switch
       at 1/14 size, so that both see the same drop.
   * - PMOS switches and inverters leaked about 0.18 uA/um at ff_hot.
     - pfet_01v8 at L = 0.15 um.
     - Every PMOS switch and inverter uses L = 0.35 um.
   * - Systematic offset of 3.8 mV at ff_hot.
     - The L = 1 um pair gave a loop gain of only 54 dB, and the mirror's
       output sat 35 mV above its diode.
     - The pair was lengthened to L = 2 um and the second-stage device was
       widened so that the two mirror nodes match, which gives about 0.3 mV.
   * - The input pair ran in triode at a 0.4 V input at ff_hot, with 3 mV to
       10 mV of offset.
     - A standard-threshold NMOS mirror put the pair's drains above the
       input plus the PMOS threshold.
     - LVT NMOS mirror and second-stage device. Their leakage (0.08 nA/um)
       leaves power-down unaffected.
   * - Offset sigma of 2.14 mV (32/2 pair), then 1.73 mV (64/2 pair).
     - Pair and mirror area too small for the 1.5 mV budget.
     - A 96/2 pair over an LVT 16/4 mirror, with the Miller capacitor raised
       to hold the crossover, gives 1.42 mV over 300 samples.

1.2 Converter core
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - nic_amp input pair in triode at tt, 17 mV of input offset.
     - An LVT PMOS pair needs only about 0.2 V of source-gate voltage at
       ff_hot with its inputs near 0.15 V, so no NMOS mirror fits below it.
     - Standard-threshold pfet_01v8 pair on its own well over an nfet_01v8
       mirror. The tail now sits at 0.94 V to 1.28 V.
   * - Cancelled capacitance 9.08 pF at tt with C_N at 3.3 pF.
     - The 2 pF attenuator bypass and the pair's input capacitance form a
       divider, so the signal gain at 5 MHz was 3.79 instead of 4.
     - C_N made of two 29.5 um units (3.53 pF), which gives 9.80 pF.
   * - Converter closed-loop bandwidth 37 MHz at tt.
     - Miller capacitor of 0.215 pF.
     - A 6 um by 6 um Miller capacitor (81 fF) gives 54 MHz.
   * - OUT jumped by 74 mV when EN_NIC rose.
     - The 600 uA output source turned on with the tail, before the first
       stage could raise the output stage's gate, so its current flowed
       through the tie and C_N into OUT.
     - 50 kohm and 1 pF on the output source's gate delay it behind the first
       stage. The step is now under 22 mV at every corner.
   * - A slowly released tie drove OUT between 0.15 V and 0.84 V at ff_hot.
     - While the tie is half on and the amplifier is live, the path NLOAD,
       tie, OUT, attenuator is positive feedback stronger than the ratio's
       0.25.
     - The tie and the tap-joining switch open together on the fast enable
       complement.
   * - Soft clamp of 0.5 um had almost no effect on the clipped first stage.
     - Too weak against the first stage's output current.
     - A 3 um clamp holds the first stage within 0.83 V (tt) to 0.89 V
       (ss_cold) of its tail.
   * - With the warm-up divider raised tenfold, to 79 kohm units, the
       held-line re-wake rose by about 10 mV at every corner, to 59.98 mV at
       OUT at ff_hot against 60 mV, and the wake grew by 39 ns to 53 ns
       (signoff run of line_driver.toml, converter core extracted).
     - SENSE sits at OUT in power-down, because the attenuator's foot is
       open, and at EN_MAIN its 2 pF bypass must discharge through the
       divider's tap, now 60 kohm instead of 6 kohm. Meanwhile the warmed
       amplifier can drive NOUT above OUT through C_N. The internal nodes
       were not recorded, so this cause is inferred from the timing.
     - The divider keeps its 8 kohm units and is cut after EN_NIC instead.
       MWSLOW, in series with its foot, has its gate discharged by a diode
       into 1 pF. Within 300 ns of EN_NIC the divider's current falls to
       3 uA to 5 uA over the corners, from 16 uA to 20 uA, and it goes on
       falling as the discharge slows, to 0.3 uA to 1.1 uA over the last
       0.5 us of the whole bench (scratch runs of that bench, probed at the
       divider's foot).
   * - Cutting the warm-up divider left the supply current unchanged: 1.049
       mA at tt and 1.728 mA at ff_hot in the whole bench (signoff sim at the
       four corners, converter core extracted).
     - The main amplifier's output source M7 runs at a fixed current and M6
       sinks whatever the load on OUT does not take, so the divider's
       current was never drawn from VDD in addition.
     - None in this block. The supply current falls only when M7 is sized
       again.

1.3 Sequencer and always-on cells
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Yosys reported the sequencer outputs as undriven.
     - The kit cells were black boxes without port directions.
     - The Liberty file is read first with read_liberty -lib.
   * - The reset test failed on every sample.
     - Icarus returns 1 from $isunknown on a concatenation even when every
       bit is known.
     - The testbench tests the XOR reduction of a named vector.
   * - The reset test missed a state flop without reset.
     - Clock edges before rst_n cleared the unknown value through the default
       arm.
     - rst_n is asserted before the first clock edge.
   * - The corner timing script would not run.
     - sta::worst_slack_corner does not exist in this OpenROAD.
     - sta::worst_slack -max or -min with -corner.
   * - The flow stopped at global placement (DPL-0039).
     - set_placement_padding -masters takes cell names.
     - The padding names conb_1 directly.
   * - The SPICE writer's check that every sequencer port reaches a cell
       could never fail.
     - It searched the .subckt line too, which names every port.
     - It searches the instance lines only. A netlist with the rdy flop
       removed now stops the writer.

1.4 Real-number model
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model woke 0.3 us early.
     - Its testbench set PD high by a variable initialiser, which raises no
       event, so the sequencer was never reset.
     - PD is driven high at the start of the testbench.
   * - model_settle was 17.5% off at ff_hot once the converter core ran
       extracted.
     - The model measured OUT after a step of the reference, while the
       settle bench measures the far end after a 5 ns edge: the model had
       neither the line's lag nor the edge.
     - The far end follows OUT through one lag of the line's Elmore delay,
       R C / 2, and the model's reference has the settle bench's 5 ns edge.
       Worst error 7.4% at ss_hot over tt, ss_cold, ss_hot and ff_hot
       (signoff sim, model bench, extracted converter core).
   * - In Verilator the model's amplifier started only after RDY, with the
       far end at 0 V, in every wake with a running clock.
     - The bias timer was written ``always @(en_bias)``, which Verilator takes
       as combinational logic and reruns on every clock edge, so the bias
       never counted as settled while the clock ran. Icarus was not
       affected. The sequencer bench around the model found it.
     - The timer names both edges of EN_BIAS. The bench gives no failure in
       either simulator.
   * - The model's settling error stays above the 5% goal at ss_hot (7.4%),
       within the 15% limit.
     - The two-pole fit to crossover and margin puts the closed loop's
       dominant pole at 63 Mrad/s at ss_hot, where the transistors' tail
       decays at about 55 Mrad/s (18 ns). A small-signal step computed from
       the measured loop gain of the loop bench at ss_hot, through the
       line, settles in 90.4 ns against the transistors' 96.2 ns, so the
       rest is large-signal. Three forms were tried against the sign-off
       figures of the four corners: a ten-section line in place of the lag
       changed no corner by more than 0.3 points; the loop as an integrator
       with a delay that gives the measured margin brought ss_hot to 4.0%
       but ff_hot to 16.4%; the same with a tanh input stage in place of the
       slew clip gave 28.7% at ff_hot.
     - None adopted. The two-pole form with the far-end slew clip stays,
       worst 7.4% at ss_hot. These trials ran the model's equations in a
       script outside the project and were not kept.
   * - With the supply-good detector in the macro, the model woke 16% to
       27% earlier than the whole bench (model bench of the sign-off run).
     - The model's reset followed PD alone, so it held nothing for the
       detector's start (34 ns at ff_hot to 169 ns at ss_cold). Its bench
       also clocked the model with rising edges at 50 ns and every 100 ns
       after, while the whole bench's clock rises at 25 ns, so a start that
       misses an edge in the transistors cost the model nothing.
     - GOOD_NS holds the model's reset for the detector's start, taken at
       each corner from the good_start deck, and the model bench's clock
       rises when the whole bench's does. The model now wakes 7% to 12%
       early.
   * - The model's loop stayed dark after EN_NIC rose, in Icarus, with a
       scratch sequencer that decoded its enables from a binary state code
       (not kept).
     - The mode was latched by the edges, set on EN_NIC's rise and cleared on
       EN_WARM's fall. Icarus gave EN_WARM a zero-time low glitch at the step
       to NIC, which cleared the mode again in the same time step.
     - The mode is read from the levels of EN_NIC and EN_WARM at each step of
       the model's integration, which a zero-time glitch cannot reach. The
       bench's check that RDY stays high reads RDY after a zero delay for the
       same reason.
   * - In Verilator the sequencer bench around the model reported the
       sequencer's clock running with RDY high after every mode change (15
       failures), and Icarus reported none.
     - The count of gated edges since the last change was cleared by
       ``always @(lp or outputs)``, which Verilator takes as combinational
       logic, so the count was never cleared.
     - The count is cleared on both edges of LP and in the monitor of the
       outputs. The bench gives no failure in either simulator.
   * - The low-power mode's settling error is 32.7% at tt, against 5.2%,
       5.4% and 3.6% at ss_cold, ss_hot and ff_hot (model bench, settle
       deck at lp = 1, extracted converter core, with the converter circuit
       of the landed revision).
     - At tt the transistors' far end overshoots its settled value by
       2.65 mV, just past the 2 mV band, and settles at 81.2 ns once it is
       back inside. The two-pole fit to 9.13 MHz and 69.9 deg overshoots by
       1.88 mV, inside the band, so the model settles at 54.7 ns, before
       the peak. The responses differ by 0.4% of the step at the peak, and
       the band turns that into a third of the settling time.
     - None. The figure is printed as model.settle_lp_error_pct and judged
       by no row.

1.5 Power-down entry and wake
-----------------------------

The failures below were met while the power-down entry and wake transients
were repaired. They were found in the rewake and whole benches on the
schematic at tt, and at ff_hot where named, in runs made during design and
not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the converter amplifier warmed behind the tie from EN_MAIN, OUT
       sat at 0.27 V when EN_NIC rose, and the step at EN_NIC was 531 mV.
     - The tap join held both inputs of the warmed amplifier equal, so its
       output current was set by offsets alone and flowed through the tie
       into OUT against the main amplifier's 120 uA.
     - The tie is on in power-down only. A warm-up divider on OUT, a copy of
       the feedback ratio, holds SENSE at OUT / 4 from EN_MAIN, so the
       amplifier runs closed-loop with NLOAD following OUT. The step at
       EN_NIC fell to 0.5 mV.
   * - Holding STAGE1 on the mirror diode during warm-up still left a kick
       of 100 mV at EN_NIC.
     - The tie carried the difference between MSOURCE and MSINK and the
       ratio's 19 uA, about 57 uA, which moved to the main amplifier when the
       tie opened.
     - Dropped in favour of the warm-up divider above.
   * - A PMOS bypass of RGATE left the output source's gate 0.15 V high for
       200 ns.
     - A PMOS pass device with its channel near 0.8 V is close to its
       threshold.
     - Dropped. With the warm-up divider the amplifier starts in closed loop
       and RGATE delays the source as before.
   * - At power-down entry OUT fell by 52 mV to 63 mV.
     - MHOLD turned MSINK off within 2 ns while the output source's gate
       returned through RGATE, and the main amplifier's N1 pull-down moved
       1.2 pC through the Miller capacitor into the line.
     - MGATEOFF (24 um) pulls the source gate up, MHOLD stays at minimum
       size so the sink turns off no sooner, and N1 is no longer pulled down
       in power-down. M6 is cut by a footer instead.
   * - A wake from a line at 0 V overshot by 185 mV, and by 270 mV once the
       converter was warmed from EN_MAIN.
     - The 120 uA output source could not supply C_line I_tail / Cc (about
       210 uA), so M6 cut off during the slew and N1 fell to 0 V.
     - M7 carries 306 uA and N1 is preset to its operating voltage while the
       bias runs, so the slew stays under Miller control. The overshoot fell
       to 10 mV at tt and 32 mV at ff_hot.
   * - After the footer was added, OUT still rose by 28 mV at power-down
       entry.
     - The charge on the switched rail VSW drained through M7 into the line
       after MSW opened.
     - MSWOFF empties VSW at power-down, and the footer is driven one
       inverter after MSW. The step is 30 mV at tt and 37 mV at ff_hot, now
       in the falling direction.
   * - A preset with the replica at the density of the old output stage
       started M6 at twice the current of M7, and OUT dipped by 25 mV at
       EN_MAIN.
     - The replica was fed 25 uA into one M6 finger.
     - The replica is a 10 uA copy of the bias diode into 6.7 um, the
       density of M7's current in M6.
   * - With MSWOFF at 8 um, OUT fell by 28 mV at power-down entry at tt and
       by 46 mV at ss_low_hot, and the re-wake after a 300 ns pulse reached
       63.6 mV at ss_low_hot (make crossings, converter core extracted).
     - When the footer opens, M6 keeps conducting until VSSW has risen about
       0.3 V, and that charge comes from the line. The strong MSWOFF emptied
       VSW to ground before its charge could pass through M7 into the line
       and offset it.
     - MSWOFF is 0.42/1 um: it still holds VSW at 0 V in power-down, but lets
       VSW drain partly through M7 at entry. The entry step is 23 mV at tt
       and 37 mV at ss_low_hot, and the 300 ns re-wake 41 mV at tt and
       58 mV at ss_low_hot.
   * - Tying N1 to OUT in power-down, with a 100 uA replica and a preset
       released by a slow inverter, raised the 300 ns re-wake to 70 mV at
       ff_hot.
     - The largest excursion at a re-wake comes from the sag of NLOAD after
       EN_MAIN, coupled to OUT through C_N, and from the step at power-down
       entry, which the tie did not touch.
     - Dropped. The circuit keeps the 10 uA replica preset.

1.6 Converter core layout
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the first drawn core the control nets NIC_OFF and EN_MAIN coupled
       into STAGE1, the converter amplifier's high-impedance node, in the
       extracted netlist.
     - Control risers crossed the amplifier's rows on their way to the
       switches, in a cell of 177 x 305 um.
     - Control tracks run beside the device rows under a VDD shield and the
       control devices sit beside the amplifier, so no control riser crosses
       an amplifier node. The largest control coupling into a quiet node is
       1.2 fF (EN_MAIN to the output source's gate), read from the extracted
       netlist, and the cell is 221 x 181 um.

1.7 Wake after a long power-down
--------------------------------

The failure below was found with the long_pd bench, which wakes the macro
from the DC operating point of power-down with the line at 0.6 V, either
floating or held at its far end until about 25 ns before EN_MAIN. Its figures
are the largest excursion of OUT from its settled value, from signoff sim of
that bench with the converter core extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After a long power-down OUT rose by 108.1 mV at tt, 96.0 mV at
       ss_cold, 117.7 mV at ss_hot and 113.5 mV at ff_hot with the line
       floating. With the far end held until just before EN_MAIN it still
       moved by 47.7 mV to 68.3 mV.
     - N1 floats in power-down and leaks to its DC value, 0.4 mV to 74 mV.
       The preset at EN_BIAS lifts it to VR (0.55 V at ff_hot), and CC
       (2.07 pF) couples the step into the floating line. The rewake
       bench did not show it, because its power-downs last at most 1.1 us.
     - MCS opens the Miller path between RZ and CC while EN is low, and MCT
       shorts CC from its top plate NC to OUT in that time. The preset then
       moves no charge into the line, CC holds no charge that could leak,
       and shorting both plates leaves OUT where it is. CC takes its charge
       at EN_MAIN with the loop live. The excursion is now 44.1 mV to
       48.4 mV over the four corners, floating or held. What remains is the
       sag of NLOAD after EN_MAIN and the footer's kick, as in a re-wake.
       Because CC shares its charge with N1 at EN_MAIN, the preset now
       counts for less. With the replica MRN drawn at 67 um the 300 ns
       re-wake reaches 54.1 mV at ff_hot, so the planted fault
       main_preset_replica_wide is no longer caught by rewake_long_out.
       The row long_pd_preset now holds N1 at the end of the preset within
       30 mV of its settled value (0.7 mV to 5.1 mV as drawn), and the fault
       moves it by 95 mV to 159 mV.
   * - Closing the Miller path at EN_BIAS instead, with CC shorted only
       while EN_BIAS is low, left 65.8 mV at OUT at ff_hot after a long
       power-down with the line floating, and 65.6 mV with it held.
     - CC then takes its charge at the preset, so the wake at EN_MAIN
       starts much as in the landed circuit. The cause was not traced
       further.
     - Dropped. MCS closes at EN.

1.8 Supply-good wake
--------------------

The failures below were met in the supply_good, whole, rewake and ramp
benches on the schematic (converter core extracted), in runs made during
design with ``signoff sim`` and not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first detector released at 1.285 V at ss_hot and 1.276 V at
       ff_hot, below 1.30 V, the lowest supply at which the rewake bench was
       seen to meet its rows at those corners. At ss_hot the held-line
       re-wake reaches 68.4 mV at 1.2 V, and at ff_hot 84.1 mV at 1.0 V,
       against 60 mV.
     - Its sense device, 0.42/4 um at 0.25 uA, is in moderate inversion,
       where its source-gate voltage falls by 13% from ss_cold to ss_hot.
       The whole bench alone had put the lowest good supply at 1.0 V
       (ss_hot) and 0.9 V (ff_hot); the re-wakes of the rewake bench need
       more.
     - The sense device is 0.42/12 um, in strong inversion at the same
       current, with a 16-unit divider. The rising trip now falls by 6% from
       ss_cold to ss_hot: 1.489 / 1.523 / 1.439 / 1.405 V at tt / ss_cold /
       ss_hot / ff_hot.
   * - RDY appeared to rise at VDD = 0.60 V on the 10 us ramp.
     - Below about 0.55 V RDY floats near half of VDD with no device
       conducting, and the first threshold, half of VDD with an offset
       below 0.6 V, met it where the offset ended.
     - RDY is judged against 80% of VDD plus 50 mV, which a floating output
       never reaches.
   * - The far end's settling measure failed at the end of the run.
     - The last time point of the transient fell short of 16 us, where the
       settling window closed.
     - The transient runs to 16.1 us, past the measurement windows.
   * - At the crossing of ss transistors with low resistors at -40 C and
       1.62 V the rising trip was 1.613 V, above 1.58 V, and 2 of 10
       mismatch samples of the whole bench never woke at 1.62 V (crossing
       runs of the supply_good and whole benches).
     - The divider sets the trip as a ratio, but the trip current is set by
       the absolute value of the 2.8 Mohm load against x1's threshold. The
       sense device runs at about 0.4 V of overdrive, so the resistor
       corner alone moved the trip by 90 mV, and the locked corners pair ss
       only with high resistors.
     - RB1 was shortened from 145 um to 40 um, which lowers every trip by
       about 60 mV: 1.549 V at that crossing (1.565 V in its worst of 10
       samples), and 1.348 V at ff_hot, the lowest. A trip current set
       independently of the absolute resistance was not tried. The whole
       bench then wakes every sample there, and the crossings are run by
       make crossings.
   * - The model bench gave no value for model_settle at any corner in the
       sign-off run.
     - Its own copy of the whole bench includes the macro, and supply_good
       was not among the cells that the bench lists, so that deck stopped
       on an unknown subcircuit.
     - supply_good is listed in the model bench's cells.

1.9 Sequencer modes
-------------------

The failures below were met in the sequencer's own benches (tb/seq/run.sh,
Icarus and Verilator), in a reading of the clock gate against the RTL, and in
a transistor-level run of the whole macro with the routed sequencer.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With idle computed from the synchronised LP alone, the edge that left
       RUN for DARK also cleared idle, so that edge was let through by LP
       alone. An LP pulse ending in the gate latch's setup window could cut
       it to a runt and split the state code.
     - idle and the state flops changed on the same edge.
     - While idle is set, every state and counter flop holds, and a run
       state is left one edge after idle has cleared. An edge that LP alone
       enables can then move only the LP synchroniser and idle. seq_tb
       checks this on every sequencer edge.
   * - The planted fault seq_short_state shortened BIAS alone, not every
       counted state as its description says.
     - The step counter was cleared only by wrapping from 3 to 0, so with
       the last cycle at 2 the next state started at 3 and lasted four
       cycles.
     - The counter is cleared on every change of state.
   * - Icarus refused the testbench functions.
     - Icarus does not support inside expressions.
     - The legal codes are listed in a case statement.
   * - seq_random_tb stalled on some random starts.
     - A start with idle set and LP at the mode of en_warm holds the clock
       gate closed, so the sequencer sees no edge until LP changes or PD
       is asserted. In the macro the rail-up reset clears idle before the
       first edge.
     - The bench reports such a start and changes LP to open the gate.
   * - seq_random_tb reported unused codes that did not decode to OFF.
     - Starts with the reset synchroniser not at 11 are cleared by the
       synchronised reset instead.
     - The unused-code check is made only on starts with the synchroniser
       released.
   * - The sequencer's rail drooped 0.21 V at the clock edge that enters
       NIC, against 0.17 V before the modes (tt, whole bench, converter
       core extracted, run by hand from the signoff deck and not kept).
     - The routed sequencer grew from 31 cells with 8 flops to 87 cells
       with 13 flops, all fed through the 8 um header.
     - The header is 12 um, which gives 0.17 V. A 0.34 pF rail capacitor
       instead gave 0.20 V.

1.10 Converter modes, not in this revision
------------------------------------------

The failures below were met while the converter was given its dark state
and a start and stop of its own on EN_WARM and EN_NIC. They were found with
a bench of converter starts and stops on the analog core, which is not
kept, and the whole, pd and bias_start benches on the converter's schematic,
in runs made during design with ``signoff sim --schematic`` and not kept. Figures are the worst excursion of
OUT from its settled value unless marked.

The converter described here was built, drawn and signed off alone
(``signoff run signoff/nic_core.toml``, SIGNOFF PASS, cell 234330 um2),
but it fails rows of the whole macro once extracted, so this revision
keeps the landed converter core. Its dark state is the landed core with
EN_WARM on the pin that was EN_MAIN, and IB_NIC is cut in bias_core.
The mode-change rows stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the feet switched while the amplifier followed SENSE, NLOAD
       swung by up to 280 mV and OUT by 12 mV at tt.
     - SENSE carries the 2 pF of CATT to OUT, so it lags the warm-up tap
       by tens of ns as the feet change, while FEEDBACK has only CZERO.
     - The amplifier follows REF_TAP, the tap of an unloaded copy of the
       ratio on OUT, while EN_NIC is low (MSELW, MSELS), and CREF matches
       CZERO. SENSE is still held at the warm-up tap by MJOIN2.
   * - With the tail and MSOURCE on one held node, the tie carried up to
       87 uA into OUT while the converter biased, and OUT rose by 4 mV.
     - MSOURCE conducted before the first stage could hold STAGE1, since
       both gates moved together and the tail was twelve times smaller.
     - The tail takes IBIAS directly (through MPASST), and MSOURCE through
       RGATE of 50 kohm after CKICK has taken its gate to just above its
       threshold.
   * - Switching IB_NIC in bias_core moved OUT by -5.8 mV at the stop and
       +5.5 mV at the start at tt, with NLOAD still.
     - MN4's gate charge changes as its drain falls to 0 V, which kicks
       NB and so IB_MAIN and the output stage of the main amplifier. An RC
       on MN10's gate only moved the kick in time.
     - MN4's gate takes NB through RNB of 1 Mohm, so the charge returns to
       NB over about 150 ns. A 0.5 pF capacitor on that node slowed the
       start of the bias core to 792 ns at ss_cold and was dropped.
   * - The feet closed within 30 ns and OUT fell by 11 mV at tt.
     - The warm-up and reference dividers drew 38 uA from OUT in that
       time, since an NMOS foot goes from open to closed within about
       0.2 V of its gate.
     - The warm-up divider hangs from NLOAD, so the amplifier carries its
       current. FEET first approaches FEET_TOP, a threshold and about
       0.4 V, through RFEET, and rises to VDD at EN_NIC (MFULL). The tie
       is released only once FEET_CLOSED is high.
   * - Untied with the feet open, the converter rang at about 65 MHz and
       moved OUT by 2.5 mV at tt.
     - The amplifier is compensated for a feedback factor of a quarter, and
       rings as a follower.
     - The tie holds NLOAD until the feet are closed.
   * - At ss_cold MSOURCE and the tail never reached their bias within
       600 ns of EN_WARM, and NLOAD fell by 0.59 V after the tie opened.
     - The PMOS pass switches of the held bias cannot pass a gate voltage
       1.16 V below VDD.
     - MPASS and MPASST are transmission gates (MPASSN, MPASSTN).
   * - At ss_cold the stop moved OUT by 24.6 mV.
     - LAST came from a second inverter on DELAY with a high threshold,
       which at 1.62 V fell together with LATE, so MHOLD cut MSINK while
       MSOURCE was still at its bias.
     - LAST comes from a second RC stage (RDELAY2, CDELAY2) after LATE.
   * - With the 2.5/0.15 mirror, NLOAD settled 35 mV below OUT when the
       tie opened at tt.
     - The first stage's systematic offset follows STAGE1, which is low
       while MSOURCE is still short of its bias.
     - MMIRD and MMIRO are 8.3/0.5. NLOAD then lies within 5 mV of OUT
       at the tie's release.
   * - The first power-down test moved OUT by 106 mV at PD entry at tt
       (rewake bench), against 60 mV.
     - PD clears EN_WARM and EN_NIC at once, and the converter ran its slow
       stop against a line that the main amplifier no longer held.
     - CUT_B, low for about 30 ns when EN_WARM falls with EN_NIC still
       high, turns MSOURCE, the tail and MSINK off and closes the tie at
       once (MCUTG, MCUTT, MCUTS, MCUTTIE, MCUTF), as MGATEOFF did before.
   * - Power-down current of 11.6 uA at ff_hot.
     - The new CUT net shared its name with the node between RFAST and
       MFAST, which shorted DELAY's discharge path.
     - Renamed. The logic PMOS are also L = 0.35 um against leakage.
   * - Taking the amplifier onto SENSE as soon as the feet had closed,
       instead of at EN_NIC, moved OUT by 90 mV at tt.
     - SENSE then sits at the warm-up tap, which hangs from NLOAD, so the
       amplifier compared NLOAD with itself and lost its reference to OUT.
     - Dropped. The amplifier moves to SENSE at EN_NIC.

The failures below are not mended in this revision. Their figures come from
``signoff sim signoff/line_driver.toml whole rewake long_pd --corner
tt,ss_cold,ss_hot,ff_hot --samples 0`` and the start-and-stop bench, with
the converter core extracted,
and are given as tt / ss_cold / ss_hot / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - State
   * - The step on OUT after EN_NIC in the whole bench (row nic_start,
       6 mV) is 6.59 / 18.8 / 46.5 / 3.09 mV.
     - In the wake the line still slews at EN_NIC, and SENSE lags OUT / 4
       by the time constant of CATT on the warm-up tap, while REF_TAP does
       not. The amplifier's move from REF_TAP to SENSE at EN_NIC is then a
       step, which the landed circuit, whose amplifier followed SENSE
       throughout, did not have.
     - Open.
   * - The start-and-stop bench moves OUT by 8.08 / 10.1 / 4.97 / 4.81 mV at the
       stop and 6.99 / 24.3 / 50.5 / 5.57 mV at the start, against
       4.68 / 6.27 / 4.06 / 3.72 mV and 3.91 / 6.41 / 3.08 / 4.74 mV with
       the schematic core.
     - The drawn core is about 1000 um wide, and the long tracks of FEET,
       REF_TAP, AMP_IN and SENSE add capacitance that slows the feet and
       upsets the matching of the taps. At ss_hot the feet are not closed
       by EN_NIC, so FEET steps to VDD and the amplifier moves to SENSE
       with the taps 80 mV apart.
     - Open.
   * - The re-wakes after 300 ns and 20 ns move OUT by 52.9 / 46.1 / 66.9 /
       62.4 mV and 52.3 / 45.9 / 66.1 / 61.8 mV (rows rewake_long_out and
       rewake_short_out, 60 mV). PD entry itself moves OUT by 46.0 / 44.0 /
       57.5 / 50.4 mV, against 24.5 / 25.5 / 30.8 / 26.5 mV in the landed
       circuit.
     - The converter's cut at power-down acts through CUT_B, two gates
       behind EN_WARM, where MGATEOFF and MTIE once took EN_MAIN directly.
       Widening the NAND that drives CUT_B and the WARM_OFF inverter took
       PD entry from 68.9 mV to 57.5 mV at ss_hot. The re-wakes were not
       analysed further.
     - Open.
   * - After a long power-down OUT moves by 49.0 / 61.7 / 46.8 / 49.4 mV
       with the line floating (row long_pd_float_out, 60 mV).
     - Not analysed.
     - Open.

1.11 Benches and datasheet of the modes
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole bench took 174 s of CPU at ss_cold against 62 s on the
       previous revision (Sparse 1.3, both run side by side).
     - The routed sequencer grew from 31 cells to 87, and the macro from
       about 4000 to 6500 circuit equations. A sequencer of 64 cells gave
       157 s, so the cell count alone does not explain it.
     - The sign-off runs with KLU (97 s with the same figures). CI's wall
       time under 30 minutes is not shown (signoff/pending, ci_time).
   * - The loop bench gave no crossover with LP high.
     - Its clipped case held NLOAD at 0.3 V, which the closed tie then
       forced onto OUT.
     - The clip source sits at the reference when lp = 1.
   * - The datasheet's runs failed once rows were missed.
     - signoff sim exits with 1 when a row is missed, as well as when a run
       gives no value.
     - A run is accepted when its only failures are missed rows
       (``simulated`` in doc/datasheet.py, with tests).
   * - The power-down curve against temperature ran every temperature at
       125 C.
     - The pd rows carry at = {temp = 125}, and signoff sim runs only the
       rows' conditions.
     - The temperature run takes one row of its own, without conditions.
   * - The datasheet read no low-power figures from the sign-off run, and
       no offset with LP high.
     - The rows with at = {lp = 1} run under folders ending _lp_1, while
       signoff sim --at lp=1 writes _lp_1.0; the offset rows' places read
       "tt, sigma of 30 samples".
     - Two folder suffixes, and one reader of a row per corner that takes
       the corner before a space or a comma.

1.12 Crossover under mismatch
-----------------------------

Figures from ``signoff sim signoff/line_driver.toml loop`` with fixed-seed
mismatch (schematic bias and amplifier, extracted converter core), from
``signoff sim`` of the long_pd, rewake, whole and bias_start benches on
scratch copies with the devices named, and from the sign-off runs of each
attempt. Attempts 1 to 3 and the variants after them are not in this
revision; the last row is its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - On the landed circuit the crossover's mean minus three sigma over
       30 samples was 5.13 MHz at ss_cold with LP low and 4.95 MHz with LP
       high, against 6 MHz, with the lowest sample at 6.04 and 5.76 MHz.
       make mismatch's worst of ten samples (6.60 and 6.25 MHz) had passed,
       and no sign-off row drew the crossover under mismatch.
     - The crossover follows IB_MAIN, whose spread comes mostly from the
       beta multiplier's PMOS mirror MP1/MP2 (4/2): at four times that
       mirror's area alone the sigma at ss_cold fell from 10.3% to 6.9%,
       while the NMOS devices at four times their area left it at 10.7%;
       with an ideal IB_MAIN, attempt 2's amplifier alone gave 3.3% to 3.9%.
       The nominal crossover at ss_cold, 7.37 MHz, lay about 1.5 sigma
       above the limit.
     - Rows ugb_3sigma and ugb_lp_3sigma (with pm_3sigma, pm_lp_3sigma)
       in the sign-off, 30 samples at each corner; the fix is the last row.
   * - Attempt 1: MP1/MP2 at 12/6 and the tail MT at 2.5 units (25 uA)
       met the rows (7.39 and 6.88 MHz; over 100 samples at ss_cold the
       lowest 7.14 and 6.65 MHz), but wake_mismatch read 2.8 us at ff_hot
       in sample 9.
     - Sample 9 carries about 5.9 mV of random offset. The larger tail
       raised the mirror load's current density, so N0 no longer sat where
       M6 puts N1: the whole bench's far-end error at ff_hot rose from
       0.26 mV to 0.95 mV and left sample 9 6.42 mV from 0.6 V.
     - Attempt 2, below.
   * - Attempt 2: M3/M4 scaled with the tail (16 to 20 um) met
       wake_mismatch (0.23 mV at ff_hot), but the wake after a long
       power-down moved OUT by 60.3 mV at ss_hot against 60 mV.
     - The larger mirror load changed the first stage's start from the
       preset at EN_MAIN; with M3/M4 at 16 um and the same tail the figure
       was 50.7 mV. Not traced further.
     - Attempt 3, below.
   * - Attempt 3: M3/M4 at 16 um, M6 from 200 to 160 um and the replica
       MRN from 6.7 to 5.24 um met the crossover rows (7.42 and 6.90 MHz),
       wake_mismatch (sample 9 at 5.86 mV) and long_pd (49.2 mV at
       ss_hot), but in the clean-clone CI run the overshoot of a wake from
       0 V reached 64.0 mV at OUT and 61.2 mV at the far end at ff_hot
       (rows wake_over_out and wake_over_far, 60 mV; 24.6 mV on the landed
       circuit).
     - The 25 uA tail slews the Miller node at I_tail / Cc, about 20 V/us
       at ff_hot, close to what M7 can give the line, so the wake leaves
       Miller control; the smaller M6 raised the overshoot further (44.6 mV
       with attempt 2). Not traced further.
     - Not landed. The binding crossover needs both a smaller IB spread
       and more nominal crossover at ss_cold without a faster slew at
       ff_hot; a reference whose current tracks the corners less, or a
       tail whose current does not follow the fast corner, was not tried.
   * - The NMOS devices of bias_core at four times their area (4/4 unit)
       slowed bias_start to 879 ns at ss_cold.
     - MN4's gate charges through RNB (1 Mohm) from NB and at four times
       its area drew current from MN1 for about 600 ns; with RNB at
       250 kohm it still took 487 ns at tt. MN4 kept at the 2/2 unit
       while MN1 moved to 4/4 cut IB_NIC by 18% at tt and 30% at ss_cold.
     - Not kept. With MP1/MP2 at 12/6, RNB at 250 kohm and R1 at 54 um
       the same NMOS devices gave 489 ns at ss_cold, and the crossover with
       LP high 5.84 MHz as mean minus three sigma at ss_cold (sigma 5.0%).
   * - The tail mirror MB/MT and with it M7 and the replica MRP at
       L = 2 um (W kept, or W/L a quarter of the landed), with MP1/MP2 at
       12/6: the crossover's sigma at ss_cold fell to 4.9% and 4.7% over 30
       samples, but the wake after a long power-down moved OUT by 68.5 mV
       and 69.2 mV at ff_hot (rows long_pd_*, 60 mV).
     - In the long_pd waveform at ff_hot of the quarter-W/L variant (with
       CC at 31.1 um) N1 fell to 0.32 V at EN_MAIN against 0.45 V on the
       landed circuit, and OUT dipped to 0.535 V: the longer mirror comes
       up more slowly when VSW rises. Not traced further.
     - Not kept; the mirror stays at L = 1 um.
   * - MP1/MP2 at 12/6 with CC at 31.0 um met the rows over 30 samples
       (6.47 and 6.12 MHz at ss_cold), but over 100 samples at ss_cold the
       lowest sample with LP high was 5.92 MHz.
     - Over 100 samples the sigma at ss_cold was 7.6% and 7.2%, against
       6.0% and 5.6% over the first 30.
     - CC a little smaller, below.
   * - Fix of this revision.
     - MP1/MP2 at 12/6 (nine times the area) take most of the reference's
       spread out, and CC at 30.4 um (1.87 pF at typical, from 2.10 pF)
       raises the crossover by about 10% at ss_cold, where PM and the wake
       at ff_hot still had room.
     - In the sign-off run of this revision ugb_3sigma and ugb_lp_3sigma
       give 6.70 and 6.31 MHz at ss_cold (tt 9.33 / 8.66, ss_hot 7.93 /
       7.27, ff_hot 12.43 / 11.48 MHz). Over 100 samples at ss_cold every
       sample keeps 6 MHz (lowest 6.49 and 6.11 MHz), with mean minus three
       sigma at 6.32 and 5.96 MHz. The rows that lost most room: pm_lp_3sigma
       58.9 deg and wake_over_out 40.2 mV at ff_hot (63.0 deg and 24.6 mV
       before), long_pd_float_out 51.3 mV at tt (worst 48.3 mV before),
       model_settle 12.88% at ss_hot (8.24%); bias_start is 188 to 236 ns.
   * - After the fix, make crossings (outside CI) gives 64.1 mV at OUT
       for the wake with the line held until EN_MAIN at ss_low_cold
       (rewake_held_out, 60 mV; 59.0 mV before), and 92.2 and 86.4 mV for
       the wake after a long power-down at ss_low_cold and ss_low_hot
       (85.1 and 77.5 mV before).
     - Not analysed. These crossings have low resistors and capacitors,
       where the crossover is highest (14.1 MHz at ss_low_cold with VREF
       at 0.4 V).
     - None in this revision; open in signoff/pending (long_pd_crossings).
