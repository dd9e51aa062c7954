# Comparator outputs kicked the floating top plates

In the first drawing of the core each comparator's output spine (c_hi, c_mid, c_lo) ran beside the p top-plate spine of its copy (thp, tmp, tlp) over the whole height of the comparator, with 23.9 fF between them. In the converter the top plates float during conversion, so the charge of every output edge stayed on the p plate. A decision moved the middle copy's plates by 10.7 mV, about 6 LSB at the input, and the next decision then depended on the previous one. The trim runs drive the plates through 1 kOhm and the model has no such term, so neither saw it (note on the model bench on the drawn core).

## Cause

The ports' Metal4 spines sit right of each comparator in port order, and the output came straight after the two plates. The p plate had 24 fF to c_mid and only 3.6 fF to vssa, while the n plate had 32 fF to vssa. Two trim gate nets (gp0 and gp3) and nbias each added another 1.1 to 1.2 fF on the p plate alone.

## Fix

Each top-plate pair is now drawn as a shielded group (the `shielded` argument of `draw_block`). In the channel of the preamp gates the two plates take adjacent tracks of the same span between two vssa tracks, and their gate stubs run across the whole group, so both plates cross the same tracks. Their spines sit side by side between two vssa shield spines. All four spines run from the bottom of the core to the upper shield track, and the shields join the vssa bus. Every other spine, the output's included, is at least one shield away. The core grew from 270.5 x 232.2 um to 274.1 x 234.0 um.

In the first cut of the shields the n plate and the lower shield ended one pitch lower than the p plate and the upper shield. That left thp 0.32 fF more to vssa than thn. With all four ending on the upper shield track the difference is 0.11 fF.

## Coupling

We summed Magic's coupling capacitors between each net and each plate in the netlist of `signoff run signoff/livtri_core.toml --only drc,lvs,pex`. The three comparators give the same figures to the digit, so the table shows the middle copy (p plate tmp, n plate tmn).

| Net | First drawing, p and n (fF) | Shielded, p and n (fF) |
|---|---|---|
| c_mid | 23.916, 0 | 0, 0 |
| clk | 0.016, 0.023 | 0.016, 0.016 |
| lclk, SR latch qb | 0, 0 | 0.001 and 0.002 on each |
| trim bits trim_mid4 to trim_mid0 | 0.031 to 0.062 on each | the same |
| trim gates gp0, gp1 | 1.168, 0.059 and 0.044, 0.038 | 0.099, 0.097 and 0.080, 0.079 |
| trim gate gp3 | 1.082, 0.164 | 0, 0 |
| nbias | 1.184, 0.145 | 0.015, 0.016 |
| preamp outputs pp, pn | 0.550 and 0.014, 0.039 and 0.525 | 0.548 and 0.014, 0.036 and 0.524 |
| vssa | 3.610, 32.247 | 34.168, 34.053 |
| the other plate | 29.875 | 31.476 |
| total | 62.489, 64.167 | 67.352, 67.239 |

Every switching net now has at most 0.1 fF to a plate, and the two plates of a pair differ by at most 0.003 fF from any of them. The trim gates are static during conversion. pp and pn belong to the preamp, whose input pair couples them far more strongly through its own gate-drain capacitance.

## Kick bench

`benches/top_plate_kick.sp` (the kick bench of `signoff/livtri_core.toml`) holds the extracted core with each pair on its DAC capacitance (2.49 pF on the middle copy's plates, 3.60 pF on the outer ones), tied to the common mode through 1 GOhm only. A differential step of ±4 mV at the bottom of those capacitors changes sign every cycle, so every decision changes every output. The kick of a decision is the change of each pair's differential voltage from the end of the reset phase before it to the reset phase after it, where only the latch state differs. The deck prints the largest of two decisions on three copies, and prints nothing if any output fails to change or to reach a logic level, so the row then fails. The row top_plate_kick allows 0.25 mV (0.14 LSB on the middle copy).

Each figure is one run of `signoff sim signoff/livtri_core.toml kick --corner CORNER --samples 0 -j 1`, timed with `/usr/bin/time` (user time, signoff included).

| Layout | Corner | top_plate_kick_mv | CPU |
|---|---|---|---|
| first drawing (e2d9598) | tt | 10.68 | 14.1 s |
| shielded | tt | 0.0057 | 14.6 s |
| shielded | slow_cold | 0.0080 | 14.5 s |
| shielded | fast_hot | 0.0039 | 12.4 s |

On the shielded core the steps are a few microvolts, near the resolution of the deck, and the middle copy gives the largest.

## Other figures on the shielded core

| Run | Figure | First drawing | Shielded |
|---|---|---|---|
| `signoff sim signoff/livtri_core.toml trim --corner tt --samples 0 -j 1` | offset_mv (offset after trim) | 0.687 mV | 0.553 mV |
| | offset_raw_mv (threshold at code 16) | 1.219 mV | 1.156 mV |
| | cycles, CPU | 22, 74 s | 16, 54 s |
| `signoff sim signoff/livtri_core.toml model --corner fast_hot --samples 0 -j 1` | sndr_db | 60.48 dB | 60.48 dB |
| | alpha hi (lo), mid | 0.6157, 0.8887 | 0.6146, 0.8865 |
| | CPU | 3.26 min | 2.90 min |

The plates now carry 3 to 5 fF more, which lowers alpha by 0.2%. The SNDR does not move. The shielded core's trim and model runs shared the machine with two other runs, and the first drawing's model run had it alone.

The whole run of `signoff/livtri_core.toml` on the shielded core (`signoff run signoff/livtri_core.toml -j 3`) ended SIGNOFF PASS in 26.0 CPU minutes. It gave the kick figures above, 60.48 dB at fast_hot and 0.21 to 0.73 mV after trim in the 16 samples at tt.
