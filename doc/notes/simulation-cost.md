# Cost of the whole-circuit runs

The convert, wakeup and powerdown decks integrate the whole circuit with trapezoidal integration and a largest time step of 2 ns (`.tran 2n`), at reltol = 1e-4. With gear and a 1 ns step, which the first decks used, a convert run at tt took 17.3 CPU minutes. Each change was held to the same conversion log: every decision of every step and every code stayed the same, and the supply power moved by 0.1 uW.

| Deck, corner | gear, 1 ns | trap, 1 ns | trap, 2 ns |
|---|---|---|---|
| convert, tt | 17.3 min | 14.4 min | 11.8 min |
| convert, slow_cold | | 13.9 min | |
| convert, fast_hot | | 12.6 min | |
| wakeup, tt | | 4.85 min | 3.8 min |
| wakeup, slow_cold | 5.7 min | 4.7 min | |

These are CPU minutes of `signoff sim signoff/livtri.toml convert --corner CORNER --samples 0 -j 1` (and wakeup), with seven other runs on the machine's eight cores at the same time. The wake-up time and the top-plate common mode at the first sampling agreed to 0.01 ns and 0.01 mV.

The trim core keeps a 1 ns step, because 2 ns moved one threshold by 16 uV there, which matters for a residual measured to 10 uV but not for a conversion.

Two other savings were tried on the extracted core and not kept. Dropping the coupling capacitors under 0.1 fF (1.8% of the 3.46 pF that Magic extracts) made a trim run 40% faster and moved the thresholds by up to 19 uV, but signoff extracts with no threshold, and Magic's own extraction from its database, which would have let us set one, leaves out the rppd resistors (`signoff run` refuses it as an extraction of the cell).

## Linear solver

ngspice here factors with Sparse 1.3 unless a deck asks for KLU. On the extracted comparator core (4868 equations with the PSP devices' inner nodes, 6537 wiring capacitors) Sparse spent 55 of 66 seconds of a two-cycle run factoring, and KLU ran the same 285 time points in 6 seconds. The trim runs of the core therefore ask for KLU. Its first Newton iteration at the operating point stopped on a singular matrix between two rppd segments of the trim reference in 3 of 16 samples, where Sparse went on, so the core runs go straight to gmin stepping (`noopiter`), which reaches the same point.

On the whole circuit KLU saved only 5 to 10% (convert at tt 10.1 CPU minutes), and the powerdown deck at fast_hot stopped on the same kind of singular matrix in a driver's gate node. The whole-circuit decks stay on Sparse, so that their operating point is still first tried without stepping (design review C1).
