# Operating point of the whole circuit

The whole-circuit decks start in power-down with reset asserted, as the macro does in use. The pd gate (`pd_gate`) turns reset into power-down for the analog blocks, smp_top is high in power-down so the top plates sit on vcmt, vcmt falls to vssa through its lower leg, and the sequencer clears every DAC code and enters OFF at once on pd or reset. Every node then has a defined level.

Even so, ngspice's plain Newton iteration does not reach the operating point. It does not reach it for a chain of six sg13_lv inverters either (`tests/cases/inverter_chain_op.sp`, tt and fast_hot), where dynamic gmin stepping then completes.

At tt and slow_cold the first decks still went past gmin stepping, and at slow_cold source stepping failed too and the run fell back to a transient operating point. The cause is the end-of-sampling interlock in `sampler_phases`: sw_on, the off_late delay chain and drv_en form a loop of ten inversions, which power-down breaks twice but gmin stepping cannot settle. Cutting the loop in a copy of the cell, or a nodeset on any node of it, let dynamic gmin stepping complete. The decks now give `.nodeset v(xadc.drv_en)=0`, its power-down level, and dynamic gmin stepping completes at tt, slow_cold and fast_hot (one-point runs of the convert deck).

Gmin stepping stayed fragile at slow_cold. With the same circuit it completed for one set of trim codes and failed for another (hi 16 against 17, one-point runs), and the convert run at slow_cold with codes 17, 16 and 15 fell back to a transient operating point, which finished. Because power-down and reset now clear every SR latch, the danger of a transient operating point, latches left metastable, can be checked directly. The convert, wakeup and powerdown benches read the three latch outputs at time zero and fail when any is above 20% of the supply, and they print the method by which the operating point was reached. A direct operating point without any stepping stays open in `signoff/pending`.

The fragility at slow_cold came from the trim DAC: in power-down its PMOS mirror gate was held only by leakage (see the note on the trim DAC's operating point). With that node held at vdda, run S of the README reached the operating point by dynamic gmin stepping in every convert, wakeup and powerdown deck at every corner, with no transient fallback.
