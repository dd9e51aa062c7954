# Comparator: trim mirror ratio

The first trim DAC mirrored its unit current straight from the reference diode. The diode sits at Vds = Vx (about 0.23 V) while the output mirrors sit near 0.6 V behind their switches, and DIBL in weak inversion raised the output current by 30% at tt, 11% at slow_cold and 43% at fast_hot, even at l = 2 um (l = 6 to 8 um still left 8 to 24%). The ratio error moved with the corner and so could not be sized out.

We added a cascode to every mirror output, with its gate at y = Vx + Vgs from a replica stack (a diode at unit density under a cascode-sized diode, fed by one mirrored unit through a PMOS mirror). The mirror drains then sit at Vx, and the output to reference ratio is 1.00 to 1.05 over the corners. The stack costs about 0.3 uA from vdda.
