Design review
=============

The plan was reviewed once by reading and calculation, before any circuit existed, and every finding below changed the plan. A second reading of the plan added the case W1. After the first circuit converted at tt, a review of its netlists and logs gave the cases C1 to C6, and a reading of the plan as changed by them gave D1 to D5. Planting the circuit fault aimed at the model gave M1, and a trial of the drawn core with floating top plates gave E1. The numbers in the failing cases are hand and numpy estimates unless the last column names a run. Each finding is covered by the test or run in its last column, or stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - vcmt from a 10 uA divider alone (25 kOhm Thevenin) charges about 20 pF of top plates with a 0.5 us time constant, so no conversion is in spec before 1 us at slow_cold.
     - A wake-only rppd divider (11 kOhm in all, about 2.5 kOhm Thevenin) runs during the eight-cycle wake count while smp_top holds the top plates on vcmt. Its legs are trimmed for the switch resistance so that both dividers give the same vcmt.
     - ``wakeup`` bench: top-plate common mode at the end of the first sampling (``vcm_top_first_v``) and ``wake_us`` at every corner. ``bias`` bench: ``vcmt_wake_error_mv`` 300 ns after release with 18 pF on vcmt.
   * - R2
     - high
     - Code 1021 with a 6 ns DAC time constant: step 2 reads 111, Vm(3) needs a main code beyond full scale, and the code ends at 1023. At 9.9 ns errors reach 15 to 20 LSB near full scale.
     - The sequencer saturates Vm(n+1) at +-(1024 - Vr(n+1)) h.
     - ``logic`` bench: full-scale sweeps with ideal settling (exact codes) and with a 9.9 ns DAC time constant (within 1 LSB, with undone early decisions counted). Removing the saturation in a copy gives 30 LSB and 110 failures there.
   * - R3
     - high
     - A trim current mirrored from nbias scales as 1/(mu R), so the step loses 22 to 45% at -40 C and a 7.5 mV raw offset is left at 1.7 to 2.7 mV.
     - The trim unit current comes from vref across rppd, of the bias resistor's kind.
     - ``trim`` bench prints the step of each comparator at every corner beside ``offset_mv``, with 16 mismatch samples.
   * - R4
     - high
     - Drivers leaving tri-state while the top plates still conduct lose 2% of each bottom-plate step to vcmt, and code 1021 reads 1011.
     - The sampler ends sampling in three phases: smp_top falls, the input switches open at least 200 ps later, and drv_en rises at least 200 ps after that.
     - ``sampler`` bench: ``gap_top_in_ps`` and ``gap_in_drv_ps`` at every corner, held by the project's own rows. ``convert`` bench at codes 2 and 1021.
   * - R5
     - medium
     - Outer residual offsets pulled inward by half a step make every code boundary non-monotonic and cost about 3 dB of SNDR.
     - The trim search puts the middle comparator at its nearest zero, the upper one between 0 and one step above, and the lower one between 0 and one step below, both taken against 50 uV from zero so that the drift to a corner cannot turn them inward.
     - ``trim`` bench prints ``hi_residual_sign`` and ``lo_residual_sign`` at every corner. The model bench converts its tone with the measured residuals and with the worst outward pattern within one step, and holds the worse to the ``sndr`` row.
   * - R6
     - medium
     - The middle preamp's gates sit at 0.60 to 0.70 V, so at slow_cold the tail or the pair keeps only a few mV of margin, and a top plate reaches 1.16 V above a 1.08 V supply.
     - The preamp is sized for 50 mV of margin over that range at slow_cold, and the top-plate switch is a transmission gate whose junctions stay reverse biased at 1.16 V.
     - ``comparator`` bench: ``margin_tail_mv`` and ``margin_pair_mv`` at both common-mode ends. Closed by run G of the crossings document: the whole circuit converts within 1 LSB at Vin,cm = 0.45 and 0.55 V at slow_cold.
   * - R7
     - medium
     - Three comparators at -1.9 mV each move the input 0.25 LSB below 767/768 to 769.
     - The residual offset referred to the input is budgeted at 1 LSB over corners.
     - ``trim`` bench prints each residual divided by its copy's alpha and the worst as ``offset_input_lsb``, held by the project's row ``residual_offset_input`` with 16 samples. ``conversion`` rows.
   * - R8
     - medium
     - A planted circuit fault aimed at the whole-circuit bench reruns 45 CPU minutes, past the 30-minute CI aim.
     - Circuit faults aim at the short benches (trim, bias, powerdown, model).
     - CPU and wall time printed by ``.ci/run``. The planted fault ``ungated_remainder`` aims at the ``cdac`` bench, and ``unsized_msb_pullup`` at the ``model`` bench (M1).
   * - R9
     - low
     - The SNDR budget summed to the wrong total and referred 250 uV of comparator noise wrongly.
     - The budget table was recomputed with every term referred to the input.
     - ``sndr`` row of the model bench at every corner, with the noise, residuals, step and attenuation from the extracted core (60.48 to 60.67 dB in run AG of the README; 60.37 to 60.59 dB with the schematic comparators in run AA), and each error term alone in ``make model-sweeps`` (notes on the model and on the model bench on the drawn core).
   * - R10
     - low
     - A 1.14 um square unit is under the 1.3 um2 minimum MIM area.
     - The unit is 1.15 x 1.15 um, so the input load is 7.3 pF per side at cap wcs and the input switch Ron must stay under 100 Ohm at slow_cold.
     - ``sampler`` bench prints ``ron_ohm`` at slow_cold (55 Ohm there). Only the comparator core is drawn, and it holds no MIM unit; the unit stays 1.15 x 1.15 um in the cdac netlist.
   * - R11
     - low
     - A 5-bit trim with code 16 neutral spans -16 to +15 steps, so a 0.5 mV step reaches only +7.5 mV.
     - The step is 0.6 to 0.7 mV.
     - ``trim`` bench prints ``trim_range_down_mv`` and ``trim_range_up_mv`` at every corner, held by the project's rows.
   * - W1
     - high
     - The sampler's only controls were smp and pd, so during the wake count the logic could not hold the top plates on vcmt with the input switches off. With smp low the plates float and the first sampling loads vcmt after the wake divider is off; with smp high the input is connected against the plan.
     - wake is a port of the sampler. While it is high, smp_top and drv_en are high, the input switches are off and the logic holds the main code at mid-scale.
     - ``sampler`` bench checks the wake state (switch gates at 0, smp_top and drv_en at vdd). ``wakeup`` bench.
   * - C1
     - high
     - The whole-circuit decks started with reset released and the SR latches bistable. The operating point failed gmin and source stepping and fell back to a transient operating point, once at tt and without end at fast_hot.
     - Reset and power-down give every node a defined level and clear the SR latches (D1), and the decks start in power-down with reset asserted. A nodeset on drv_en at its power-down level settles the end-of-sampling interlock loop, and a PMOS in each trim DAC holds its mirror gate at vdda in power-down (C3). Dynamic gmin stepping then reaches the operating point at every corner, with no transient fallback in run S of the README. ngspice's plain Newton iteration still fails, as it does on six inverters in a chain.
     - ``convert``, ``wakeup`` and ``powerdown`` fail when an SR latch is not cleared at the operating point, and print the method by which it was reached. A direct operating point stays in ``signoff/pending``.
   * - C2
     - high
     - convert cost 27 CPU minutes at tt and over 40 elsewhere, and the whole CI about 300. 960 of 1400 MOSFETs sat in 80 twelve-device DAC drivers.
     - One driver per bit and side with scaled output devices, shared enable and power-down gating, remainder drivers with only the devices that they need (853 MOSFETs before the new trim DAC). The whole-circuit decks integrate with the trapezoidal rule and a 2 ns largest step, and the extracted core's trim runs factor with KLU (note on simulation cost). The whole-circuit decks run at reltol 2e-4, which moves a comparator threshold by 10 to 20 uV and kept every decision, and the core's offset-only search starts from the raw offset (note on the trim bench).
     - CPU time printed by ``.ci/run`` and recorded per bench in the README: 81.4 CPU minutes for ``.ci/run`` in run Z, after 95.9, 102.8 and 122.3 in runs U, V and W, and 101.0 and 110.5 in runs AA and AC with the model and the flow (budget 120). The extracted core's trim run (1.62 CPU minutes at tt, over its minute) stays in ``signoff/pending``.
   * - C3
     - medium
     - The trim step between codes 16 and 17 was 0.18 mV at fast_hot, so the upper residual there was inward.
     - The cause is dynamic: each bit's sign switch sat next to the preamp output, so the latch kickback met about 6 fF more on one output than the other. The trim DAC now has one switch a path, idle bits to vdda and a reference that tracks the diode's Vgs. With three copies of it the whole circuit first reached no operating point at slow_cold, because in power-down the PMOS mirror gate pb was held only by leakage; a PMOS (MPBH) now holds it at vdda there.
     - ``trim_step_low``, ``trim_step_high`` and ``outer_residuals_outward`` at every corner, and the operating point of ``convert``, ``wakeup`` and ``powerdown``. Notes on the trim switches and on the trim DAC's operating point.
   * - C4
     - medium
     - A residual of one trim step is about 1 h at the input on an outer comparator (alpha 0.64).
     - The trim bench refers each residual to the input through its copy's attenuation.
     - ``trim`` bench, against 1 LSB.
   * - C5
     - low
     - Power-down current 0.91 uA at fast_hot, over the 0.6 uA budget.
     - The powerdown bench reads the current of every block. The bias reference device and the preamp pair and tail, each with the supply across it, are cut off in power-down.
     - ``powerdown`` bench and its split by block.
   * - C6
     - high
     - The outer thresholds sat about 15 h inward at tt, because the step-1 remainder flip shared the clock edge that ends sampling and its drivers had no drv_en.
     - The remainder drivers take their code only while the shared enable is high and hold their idle level until then.
     - ``convert`` prints the inward shift of each outer copy that its decisions force (``inward_outer_h``), at every corner. ``cdac`` bench changes the step-1 code on the edge that ends sampling.
   * - D1
     - high
     - Under the first wording of C1, top and bottom plates still floated in power-down, and in reset with pd low the SR latches held.
     - In power-down smp_top is high, vcmt goes to vssa, every bottom plate and remainder net goes to vssa with drv_en low, and reset acts as power-down on the analog blocks through the pd gate.
     - Operating point of ``convert``, ``wakeup`` and ``powerdown`` (C1). ``powerdown`` bench.
   * - D2
     - high
     - The sequencer read pd only at clock edges, so with the clock stopped across pd it resumed the old conversion and never raised wake, and a pd pulse shorter than a clock period was missed.
     - pd enters OFF asynchronously with reset, and its release passes two flip-flops before the wake count.
     - ``logic`` bench: the clock stopped in a conversion across a 10 us pd, and a pd pulse of a quarter period. Both fail on the earlier sequencer. ``wakeup`` deck with the clock stopped in power-down.
   * - D3
     - high
     - A remainder driver whose output drv_en forced to vssa would move both outer thresholds by 511 h, while all eight bench inputs still pass.
     - The enable gates the code, never the output: until it rises every remainder driver holds its idle level.
     - ``convert`` prints ``inward_outer_h`` (C6), which a 511 h shift would fail.
   * - D4
     - high
     - With one twelve-device driver per bit and side the circuit keeps 1139 MOSFETs and convert needs about 22 CPU minutes a corner.
     - Budgets from device count: 15 CPU minutes a corner, CI within 100 and then 120 CPU minutes.
     - CPU time printed by ``.ci/run`` and recorded per bench.
   * - D5
     - medium
     - A new power-down state could add top-switch and driver leakage past 1.0 uA.
     - Devices newly off in power-down are sized for least leakage, and the budget is rebuilt from the measured split by block.
     - ``powerdown`` bench and its split by block (C5).
   * - M1
     - medium
     - With the bit-10 pull-up left at the symbol's size (w=0.15u, one finger) the cdac bench read about 8 ns, because it fitted the rise against the top plate's level at the end of a 25 ns step that was far from settled. The true settling leaves 82% of the step at the decision at slow_cold, but the model took 8 ns and kept its SNDR near 58 dB, so the fault would not have been caught.
     - The bench takes the fit against the mid copy's level 100 ns later, and the time constant that leaves what the bit-10 bottom plate still lacks at the decision, and prints the larger as ``tau_ns`` (note on slow settling). The real drivers give the same figures as before.
     - Planted fault ``unsized_msb_pullup``: ``sndr`` fails at every corner (25.7, 23.0 and 27.2 dB at tt, slow_cold and fast_hot in run AG, with 68, 107 and 45 ns). ``cdac`` prints ``tau_fit_ns`` and ``tau_decision_ns``.
   * - E1
     - high
     - In the first drawing of the core each comparator's output spine ran beside the p top-plate spine of its copy with 23.9 fF between them. On floating top plates a decision moved the middle copy's plates by 10.7 mV, about 6 LSB at the input. The trim runs drive the plates through 1 kOhm and the model has no such term, so no row saw it.
     - Each top-plate pair is drawn between vssa shield tracks and shield spines, with every other spine at least one shield away (note on top-plate coupling). No switching net has more than 0.1 fF to a plate.
     - ``top_plate_kick`` row of the core's kick bench at every corner, which holds the extracted core on floating DAC capacitance and prints no figure if a decision is missed (10.68 mV on the first drawing, 0.004 to 0.008 mV on the shielded core, single ``signoff sim`` runs).
