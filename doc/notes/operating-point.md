# Operating point of the whole circuit

The whole-circuit decks start in power-down with reset asserted, as the macro does in use. The pd gate (`pd_gate`) turns reset into power-down for the analog blocks, smp_top is high in power-down so the top plates sit on vcmt, vcmt falls to vssa through its lower leg, and the sequencer clears every DAC code and enters OFF at once on pd or reset. Every node then has a defined level.

Even so, ngspice's plain Newton iteration does not reach the operating point. It does not reach it for a chain of six sg13_lv inverters either (`tests/cases/inverter_chain_op.sp`, tt and fast_hot), where dynamic gmin stepping then completes. We accept completed dynamic gmin stepping and fail the convert, wakeup and powerdown benches on anything further: failed gmin stepping, source stepping or a transient operating point.

At tt and slow_cold the first decks still went past gmin stepping, and at slow_cold source stepping failed too and the run fell back to a transient operating point. The cause is the end-of-sampling interlock in `sampler_phases`: sw_on, the off_late delay chain and drv_en form a loop of ten inversions, which power-down breaks twice but gmin stepping cannot settle. Cutting the loop in a copy of the cell, or a nodeset on any node of it, let dynamic gmin stepping complete. The decks now give `.nodeset v(xadc.drv_en)=0`, its power-down level, and dynamic gmin stepping completes at tt, slow_cold and fast_hot (one-point runs of the convert deck).
