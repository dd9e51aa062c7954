# Sampler: phase delays too long

The first phase generator used delay inverters with a 0.15/1 um PMOS. Both gaps were met with a wide margin (1.5 ns at tt, about 1.9 ns at slow_cold), but drv_en then rose 3 ns after smp fell at tt and nearly 4 ns at slow_cold, and that time comes out of the first DAC settling window of 20.8 ns. We shortened the PMOS to 0.4 um. The gaps are now 0.6 to 1.1 ns over the corners, still three times the 200 ps minimum, and drv_en follows smp by about 1.5 ns at tt.
