# Cost of the whole-circuit runs

The convert, wakeup and powerdown decks integrate the whole circuit with trapezoidal integration and a largest time step of 2 ns (`.tran 2n`), at reltol = 2e-4 since run X (below). With gear and a 1 ns step, which the first decks used, a convert run at tt took 17.3 CPU minutes. Each change was held to the same conversion log: every decision of every step and every code stayed the same, and the supply power moved by 0.1 uW.

| Deck, corner | gear, 1 ns | trap, 1 ns | trap, 2 ns |
|---|---|---|---|
| convert, tt | 17.3 min | 14.4 min | 11.8 min |
| convert, slow_cold | | 13.9 min | |
| convert, fast_hot | | 12.6 min | |
| wakeup, tt | | 4.85 min | 3.8 min |
| wakeup, slow_cold | 5.7 min | 4.7 min | |

These are CPU minutes of `signoff sim signoff/livtri.toml convert --corner CORNER --samples 0 -j 1` (and wakeup), with seven other runs on the machine's eight cores at the same time. The wake-up time and the top-plate common mode at the first sampling agreed to 0.01 ns and 0.01 mV.

## Tolerance

The whole-circuit decks run at reltol = 2e-4 and the trim core at 1e-4 (run X). The whole circuit's decks of run W were rerun with only reltol changed, one ngspice run a deck, five to seven at once on the machine's eight cores:

| Deck, corner | reltol | CPU | against 1e-4 |
|---|---|---|---|
| convert, tt | 1e-4 | 12.1 min | |
| convert, tt | 3e-4 | 8.9 min | every decision of the eight conversions the same, supply current 0.02% apart |
| convert, tt | 2e-4 | 8.3 min | the same decisions, 0.006% |
| convert, tt | 1e-3 | 6.8 min | the same decisions, 0.03% |
| convert, slow_cold and fast_hot | 3e-4 | 8.2 and 7.2 min | the same decisions (against run W's logs), 0.03% |
| convert, slow_cold and fast_hot | 1e-3 | 6.8 and 7.0 min | the same decisions, 0.07% |
| wakeup, three corners | 3e-4 | 2.4 to 2.8 min | the same codes, wake-up within 0.03 ns, vcmt and the top-plate common mode within 5 uV |
| powerdown, fast_hot | 3e-4 and 1e-3 | 0.11 and 0.13 min | every block's current the same to three digits |

The conversions' inputs sit 0.5 h from a code boundary, so equal decisions alone do not show how far the comparator thresholds move. The schematic core's trim run at tt (`signoff sim signoff/livtri.toml trim --corner tt --samples 0 -j 1`) shows it, measured to 10 uV:

| reltol | raw offsets hi / mid / lo | steps hi / mid / lo | CPU |
|---|---|---|---|
| 5e-5 | -0.003 / -0.003 / -0.007 mV | 0.674 / 0.679 / 0.677 mV | 0.71 min |
| 1e-4 | the same to the last digit | the same | 0.66 min |
| 2e-4 | +0.012 / -0.003 / -0.016 | 0.659 / 0.698 / 0.667 | 0.51 min |
| 3e-4 | -0.014 / -0.010 / +0.011 | 0.691 / 0.691 / 0.701 | 0.46 min |
| 1e-3 | +0.556 / +0.201 / -0.556 | 0.510 / 0.203 / 0.510 | 0.49 min |

So 1e-4 is converged, 2e-4 and 3e-4 move a threshold by 10 to 25 uV, and 1e-3 by half a millivolt (on the extracted core by 2 to 3 mV). The trim runs, which measure thresholds to 10 uV, therefore stay at 1e-4. The whole circuit goes to 2e-4: 20 uV at a comparator is 4 to 6% of the 0.5 h margin of its inputs, or about 0.03 h at the input against limits of 2 LSB and 2 h, and convert and wakeup run about a quarter faster. 1e-3 would have saved more, but a comparator moved by half a millivolt would let a bench pass decisions that the circuit does not make.

The trim core keeps a 1 ns step, because 2 ns moved one threshold by 16 uV there, which matters for a residual measured to 10 uV but not for a conversion.

Two other savings were tried on the extracted core and not kept. Dropping the coupling capacitors under 0.1 fF (1.8% of the 3.46 pF that Magic extracts) made a trim run 40% faster and moved the thresholds by up to 19 uV, but signoff extracts with no threshold, and Magic's own extraction from its database, which would have let us set one, leaves out the rppd resistors (`signoff run` refuses it as an extraction of the cell).

## Trim runs of the model's block figures

The model takes only each comparator's residual and trim step, so the block runs of the model bench and of convert run the trim in step mode (the search from the raw offset, then the step to the neighbouring code) instead of the full bisection with the range at both ends. One run each of `signoff sim signoff/livtri.toml model --corner CORNER --samples 0 -j 1`, five at once on eight cores:

| Corner | full | step | codes hi / mid / lo | sndr_db full / step |
|---|---|---|---|---|
| tt | 52.9 s | 46.3 s | 17 / 16 / 15 in both | 60.471 / 60.476 |
| slow_cold | 60.4 s | 53.5 s | 17 / 16 / 15 in both | 60.591 / 60.591 |
| fast_hot | 54.9 s | 50.4 s | 17 / 16 / 15 in both | 60.367 / 60.374 |

The residuals agree within 8 uV and the steps within 6 uV. Nine such runs in CI (model, its planted fault and convert at three corners) save about one CPU minute.

## Linear solver

ngspice here factors with Sparse 1.3 unless a deck asks for KLU. On the extracted comparator core (4868 equations with the PSP devices' inner nodes, 6537 wiring capacitors) Sparse spent 55 of 66 seconds of a two-cycle run factoring, and KLU ran the same 285 time points in 6 seconds. The trim runs of the core therefore ask for KLU. Its first Newton iteration at the operating point stopped on a singular matrix between two rppd segments of the trim reference in 3 of 16 samples, where Sparse went on, so the core runs go straight to gmin stepping (`noopiter`), which reaches the same point.

On the whole circuit KLU saved only 5 to 10% (convert at tt 10.1 CPU minutes), and the powerdown deck at fast_hot stopped on the same kind of singular matrix in a driver's gate node. The whole-circuit decks stay on Sparse, so that their operating point is still first tried without stepping (design review C1).
