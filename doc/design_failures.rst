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
