# Trim DAC with one switch a path: operating point at slow_cold

The trim DAC with one switch a path, idle bits to vdda and a Vx-tracking reference (commit be93c05, notes on the trim switches and the cascode bias) mends the first trim unit at fast_hot: its steps are 0.639 to 0.673 mV at the three corners. With it, the whole circuit's convert deck stopped at slow_cold before its first step: dynamic and true gmin stepping and source stepping failed, and the transient operating point failed with "timestep too small" (`signoff sim signoff/livtri.toml convert --corner tt,slow_cold,fast_hot`, tt and fast_hot converted to 1 LSB).

The core alone shows it. Three comparators with the bias, held in power-down at slow_cold, fail gmin stepping with the new cell and pass it with the earlier one; two comparators with the new cell pass. Nodesets on the trim DAC's floating power-down nodes (x, pb, y, z, the cascode and switch sources) and a pull-down on the preamp's load node did not help.

For a while we went back to the earlier trim DAC (commit 515899a), so that the whole circuit reached its operating point at every corner, and the first trim unit at fast_hot stayed open. The new cell also cost 108 MOSFETs in the core and about 3 CPU minutes a conversion run.

## Cause

In power-down MUBS opens the replica leg, and nothing but leakage is left to set the PMOS mirror gate pb. MPB1 is a diode that carries only the off-current of the MUBS and MUB stack, 0.35 pA at slow_cold, so pb sits 0.1 V below vdda with a conductance of about 14 pS, not far above the 1 pS gmin that ngspice puts across each junction. The cascode bias y hangs on MPB2 at the same current level. The earlier cell's pb was held hardly better (0.72 pA and 30 pS, with the drain of MUB on pb), so we cannot say exactly why its three copies converge and those of the new cell do not. The tests below put the trouble on pb and y, though, and nowhere else in the cell.

We found it with a deck of our own: the three comparators and the bias in power-down at slow_cold, top plates on fixed sources, `op` alone (about 6 CPU seconds). In that deck two comparators already failed with the new cell, and one passed. A 1 GOhm resistor from pb to vdda, or from y to vssa, was enough for dynamic gmin stepping to complete. The same resistor on the idle node dump, on the five cascode drains k0 to k3 and kx, or removing R2, did not help. That also explains why nodesets did not help, since the trouble is the conductance of the node and not the starting guess.

## Fix

A PMOS (MPBH, w = 0.3 um, l = 0.3 um) from vdda to pb, gated by pdb, holds pb at vdda in power-down, so MPB1 and MPB2 are firmly off. In normal operation its gate is at vdda, and the long channel keeps its leakage into the replica low. That is one MOSFET a comparator, three in the core.

| Check | Command | Result |
|---|---|---|
| core, power-down, slow_cold, codes 16, 0, 31, (31, 0, 16), (15, 16, 17), (7, 8, 24) | own deck, `op` | dynamic gmin stepping at every code (without MPBH the transient op at every code, and at (7, 8, 24) not even that) |
| whole circuit, power-down, slow_cold | `signoff sim signoff/livtri.toml powerdown --corner slow_cold` | gmin stepping (transient op failed before) |
| convert, slow_cold | `signoff sim signoff/livtri.toml convert --corner slow_cold` | gmin stepping, latches cleared, 1 LSB |
| convert, fast_hot | `signoff sim signoff/livtri.toml convert --corner fast_hot` | gmin stepping, 1 LSB |
| convert, tt | `signoff sim signoff/livtri.toml convert --corner tt` | gmin stepping, 1 LSB |
| wake-up, slow_cold (pb now starts from vdda) | `signoff sim signoff/livtri.toml wakeup --corner slow_cold` | gmin stepping, first conversion in spec, wake_us 0.439 |

MPBH is off in normal operation, and the trim stays within its limits (`signoff sim signoff/livtri.toml trim --corner tt` and so on).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim_step_mv | 0.674 | 0.668 | 0.639 |
| trim_step_max_mv | 0.679 | 0.668 | 0.648 |
| trim_range_down_mv | 10.98 | 11.03 | 10.28 |
| trim_range_up_mv | 10.29 | 10.32 | 9.66 |
| outer_residuals_outward | 1 | 1 | 1 |

In power-down at fast_hot the comparators draw 154.8 nA from vdda, 4.3 nA less than without MPBH, because MPB2 no longer mirrors the leakage of MUBS, and the whole circuit draws 0.321 uA.
