# Power-down leakage by block

The power-down bench reads the current of every block through its own supply branch. With the first circuit and the new power-down state it read 0.96 uA at fast_hot: comparators 506 nA, bias 236 nA, cdac 159 nA, sampler 52 nA (`signoff sim signoff/livtri.toml powerdown --corner fast_hot`).

Two devices held nearly half of it, each an L = 1 um or L = 0.5 um NMOS with the whole supply across it, where the off-current peaks:

- Bias: M2, the 16 um reference device, had pb (pulled to vdda to turn the PMOS mirror off) on its drain, so it leaked about 200 nA. M14, a 2 um switch between pb and M2, now opens in power-down. Start-up current at tt went from 4.99 to 4.80 uA and the bias rows hold.
- Preamp: the 40 um input pair and the 16 um tail sat under the load resistors at vdda, 93 nA for each comparator. A shared PMOS header (4 um, L = 0.2 um) now feeds both load resistors and opens in power-down. It drops about 5 mV at 20 uA, and the comparator rows hold at the three corners (tail margin 120 mV and pair margin 293 mV at slow_cold, noise 143 uV at tt).

Measured on the leaf cells alone at fast_hot, with a one-point `.op` in power-down: bias 236 to 24 nA, preamp 93 to 3 nA.
