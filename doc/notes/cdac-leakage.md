# cdac power-down leakage

The first cut drew 285 nA from vdda in power-down at fast_hot, against a macro budget of 600 nA that the input switches share. Nearly all of it was the logic of the 44 main-driver units and 36 remainder drivers. Each cell left a 0.3 to 0.6u PMOS at L = 0.13 um off with vdda across it (4.3 nA/um at 85 C), and the output devices contributed almost nothing, because their PMOS gates sit above vref. We moved every PMOS that is off in power-down to L = 0.3 um (0.55 nA/um), shrank the NMOS that are off in power-down to 0.15 to 0.45u, and did the same for the top-switch inverters. The per-cell leakage at fast_hot fell from 3 to 4 nA to 1.2 to 1.6 nA, and pd_leak_na to 140 nA.

These cells have since been replaced by one driver per bit and side with a shared enable (the note "cdac"). With the new power-down state the cdac draws 81 nA at fast_hot, 56 nA of it in the top switches and about 26 nA in the drivers and driver_enable.
