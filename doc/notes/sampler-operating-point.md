# Sampler bench: operating point

The operating point of `benches/sampler.sp` failed at fast_hot (gmin and source stepping failed, then the transient operating point stopped with "timestep too small"), and at tt it only came through the transient fallback. The bench starts in power-down, where every bottom-plate net hangs between a cap_cmim and an off switch, with no DC path except leakage. Removing the cdac load made it converge, but bleed resistors alone did not help reliably. We added a switch from each bottom-plate net to the 0.65 V node that is closed (1 MOhm) only while pd is high, as a stand-in for the tri-stated drivers, and `.option noopiter` so that ngspice goes straight to gmin stepping. Both are needed, and the operating point now converges at all three corners.
