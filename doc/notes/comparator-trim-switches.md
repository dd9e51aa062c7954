# Comparator: trim switches that loaded one preamp output

At fast_hot the first trim DAC moved the threshold by only 0.19 mV from code 15 to code 16, against 0.67 mV for the other steps, so the upper comparator trimmed at 27 C ended 0.18 mV inward. The DC currents were linear at every code. The error came from the latch evaluation. Each bit path was two series switches, and the one next to the preamp output was the sign switch (t4 on the outp side, its complement on the outn side). From code 16 up, the four outp sign switches conducted into the nodes behind them whatever the bits, and below 16 the five on outn did. The kickback of the StrongARM then met about 6 fF more on one output than on the other, which acts as an offset of -0.18 mV at code 16 and +0.31 mV at code 15 at fast_hot, and of about 0.02 mV at tt and slow_cold.

Putting the bit switch next to outp made code 16 symmetric, but every conducting path still cost about 0.065 mV at fast_hot, so the steps alternated between 0.61 and 0.74 mV with the number of bits set, and the dangling nodes behind conducting bit switches added a common-mode load that jumped at code 16 (a 0.75 mV step).

Each path is now one switch, scaled with its bit, whose gate comes from a NOR gate (t4 and bit for outp, neither for outn). A path either carries its current or shows only an off drain, so each output sees a load in proportion to its own trim current, which scales the step slightly and leaves it even. The extra unit's switch on outn has an off dummy on outp. Over codes 13 to 20 the step now stays within 0.627 ± 0.016 mV at fast_hot, 0.673 ± 0.008 mV at tt and 0.70 ± 0.005 mV at slow_cold (with R1 alone at l = 1040 um). The NOR gates add 48 MOSFETs to the core, and their PMOS are l = 0.3 um for low power-down leakage.
