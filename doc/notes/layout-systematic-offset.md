# Systematic offset of the drawn core

The extracted core trimmed at tt, but its raw offset at code 16 was about +7 mV in all six
comparators of two mismatch samples, while the schematic gives 0.0 mV. That used up most of the
upward trim range, which is only +6.8 mV at slow_cold.

We took it apart with a small deck at tt without mismatch, the core trim deck of
`livtri/core.py` on the extracted netlist with the bias schematic:

| Check | Schematic | Extracted |
|---|---|---|
| preamp pp - pn at zero input, clock held in reset | 0.000 mV | 0.000 mV |
| threshold at code 16 | +0.04 mV | +6.80 mV |

The preamp, its loads and the trim DAC at code 16 (both sides switched off) add nothing static,
so the offset was dynamic. Taking groups of coupling capacitors out of the extracted netlist
moved the threshold as follows:

| Left out | Threshold (mV) |
|---|---|
| nothing | +6.8 |
| sb and rb to lclk | -8.7 |
| sb and rb to s and r | +10.9 |
| pp and pn to xp, xn, sb and rb | +9.4 |
| everything on xp and xn | +13.8 |

The StrongARM resolves about 5 mV of input for every femtofarad of one-sided load or clock
coupling on sb or rb, so several one-sided couplings of 1 to 3 fF added up to +7 mV.

Cause: the local Metal4 spines were placed one net at a time near the median of each net's
terminals, so the sb spine ended next to the lclk spine and the rb spine next to the s spine,
for 25 um each (3.6 and 3.3 fF). The StrongARM row had every device in the same orientation and
the input pair in common-centroid order, so xp and xn had different wiring (6.5 against 8.5 fF),
and s crossed the StrongARM from the sb inverter to the SR latch on the right.

Fix: rows 7 to 10 share one axis, and the StrongARM, the SR input inverters and the preamp pair
are mirror images about it with the sides swapped, the right half flipped and the tail device
split in two. The NOR latch is split so that s and r stay on their own sides. The lclk spine
sits on the axis, the spines of each pair at mirror places with the same extent and two pitches
from any other spine, and the stubs of the bundle nets run across the whole bundle. The sides of
every pair then match within 0.1 fF on sb, rb, xp and xn, and the threshold at code 16 is
+0.48 mV. An anchor first moved only the items after it, which left the pp end of the load row
14 um left of the axis. With whole rows moved onto the axis the threshold is +0.22 mV:

| Net pair (fF) | Before | After |
|---|---|---|
| sb, rb | 15.6, 15.7 | 13.0, 13.0 |
| xp, xn | 6.5, 8.5 | 8.5, 8.5 |
| pp, pn | 28.3, 26.6 | 27.5, 29.1 |
| s, r | 16.1, 9.6 | 8.2, 7.7 |

The remaining 1.6 fF on pn comes from the extra steering switch of the trim DAC (MEX).

With the trim DAC of one switch a path, redrawn in twelve rows, the threshold at code 16 without mismatch is +1.21, +1.19 and +1.18 mV on the upper, middle and lower comparators (`signoff sim signoff/livtri_core.toml trim --corner tt --samples 0 -j 1`, nbias from the bench reference), about two trim steps and the same on all three. We have not traced it yet. It is well inside the trim range, and the 16 mismatch samples trim to 0.66 mV or better.
