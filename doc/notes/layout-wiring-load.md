# The extracted core never decides high

The trim bench on the extracted core stopped with "hi: offset outside the trim range
(boundary code 0)" in both tt mismatch samples. Every comparator gave a low decision at every
code and for inputs of +5 and -5 mV, while the schematic core decides both correctly.

First cause: nbias ran beside clk for the whole 330 um of the Metal3 bus and beside clock
spines in each comparator. Every clock edge kicked nbias by up to 90 mV (0.206 to 0.379 V
against 0.3006 to 0.3013 V in the schematic), and the diode-connected node took most of a cycle
to recover, which moved the preamp common mode by 0.25 V. Fix: the bus now runs nbias between
vssa and vdda, with clk at the far side, and the nbias spine sits between the supply spines.
nbias now stays within 0.6 mV.

Second cause: the first-cut router took every net that left one channel to a Metal4 spine at
the right edge of its comparator. The latch nets carried far more wire than the wire loads of
the SPICE level (2 fF on sb and rb):

| Net | First cut | Level |
|---|---|---|
| sb, rb | 98, 95 fF | 2 fF |
| StrongARM xp, xn | 61, 59 fF | |
| preamp pp, pn | 97, 121 fF | 5 fF |
| SR latch s, r, q, qb | 83 to 87 fF | |

The preamp outputs still reached +34 and -27 mV before the latch fired, close to the
schematic's ±31 mV, but the StrongARM with 0.5 um reset devices and 1 um cross-coupled pairs
did not regenerate against 95 fF within the half cycle, and rb always won.

Fix: the StrongARM and SR latch NMOS and PMOS now sit in the two top rows, the PMOS above
their NMOS, with the preamp pair and its capacitors in the row below and the loads below that.
Internal nets are strapped by local Metal4 spines near the median of their terminals, and only
ports and shared nets keep the spines at the right edge. sb and rb are now 15.6 and 15.7 fF,
pp and pn 28 and 27 fF (the note "Comparator core layout" has the table), and the comparators decide both ways.
