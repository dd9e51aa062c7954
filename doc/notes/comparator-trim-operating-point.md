# Trim DAC with one switch a path: operating point at slow_cold

The trim DAC with one switch a path, idle bits to vdda and a Vx-tracking reference (commit be93c05, notes on the trim switches and the cascode bias) mends the first trim unit at fast_hot: its steps are 0.639 to 0.673 mV at the three corners. With it, the whole circuit's convert deck stopped at slow_cold before its first step: dynamic and true gmin stepping and source stepping failed, and the transient operating point failed with "timestep too small" (`signoff sim signoff/livtri.toml convert --corner tt,slow_cold,fast_hot`, tt and fast_hot converted to 1 LSB).

The core alone shows it. Three comparators with the bias, held in power-down at slow_cold, fail gmin stepping with the new cell and pass it with the earlier one; two comparators with the new cell pass. Nodesets on the trim DAC's floating power-down nodes (x, pb, y, z, the cascode and switch sources) and a pull-down on the preamp's load node did not help.

We went back to the earlier trim DAC, so that the whole circuit reaches its operating point at every corner, and the first trim unit at fast_hot is open again in `signoff/pending`. The new cell also cost 108 MOSFETs in the core and about 3 CPU minutes a conversion run.
