# Time constant of a slow DAC driver

The cdac bench used to fit the time constant between the 63% and 95% points of the MSB step, measured against the top plate's level at the end of the 25 ns test step. That is fine for the 1.1 to 1.5 ns of the real drivers, but it can't see a slow one. With the bit-10 pull-up left at the symbol's default size (w=0.15u, one finger, against 6.4u in eight), the end of the step is far from settled, so the fit gave about 8 ns at slow_cold, and the model, which needs the part of each step left at the decision, kept its SNDR near 58 dB.

We found this while planting that slip as the fault aimed at the model. The bench now takes two figures and prints the larger as tau_ns:

- tau_fit_ns, the same 63% to 95% fit, but for the mid copy against its level 100 ns later (the mid copy has no remainder, so nothing else moves its plate in between);
- tau_decision_ns, the part of the bit-10 bottom-plate step still missing from vref 20.833 ns after the code changes, where the comparators decide, written as the time constant that leaves that part. Below exp(-9) of the step it is simulation noise and counts as 0.

The real drivers give the same figures as before at every corner (tau_decision_ns is 0, and tau_ns 1.143, 1.447 and 0.818 ns at tt, slow_cold and fast_hot in single runs of `signoff sim signoff/livtri.toml cdac --corner CORNER --samples 0 -j 1`). The unsized pull-up gives 107 ns at slow_cold (fit 16.9 ns) and 44.8 ns at fast_hot, and the model's SNDR at fast_hot falls to 27.3 dB. A pull-up with l=1.3u instead of 0.13u, whose rise is slow to start, gives a fit of 9.2 ns and 15.2 ns at the decision.
