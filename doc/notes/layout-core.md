# Comparator core layout

![core](../comparators.png)

The core is drawn by `layout/comparators.tcl`, which `make layout` runs in Magic in batch mode.
It writes `build/layout/comparators.gds`, and `layout/flatten.py` writes the flat netlist that
LVS holds it to (`build/layout/comparators.spice`, from the xschem netlists and the two SPICE
levels, without the wire loads). The core measures 334 x 214 um (71,500 um²).

The three comparators (hi, mid, lo) sit side by side, each in ten rows from the bottom:

| Row | Contents |
|---|---|
| 1 | preamp pair, four fingers a side as a b b a a b b a with a dummy at each end, and the four tail fingers |
| 2 | clock buffer, StrongARM (M4 M1 M2 M3 M2 M1 M5) and SR latch NMOS, mirrored about the middle |
| 3 | trim DAC steering pairs |
| 4 | trim DAC inverters and MS |
| 5, 6 | trim cascodes and unit mirrors, binary weights spread as 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, dummies at both ends |
| 7 | trim bias mirror (MD x9, MUB, MDB) |
| 8 | every PMOS of the comparator, in one NWell |
| 9 | preamp loads, six 23 um rppd segments a side interleaved, and the two MIM capacitors |
| 10 | trim reference, twenty 52 um rppd segments |

Every device comes from Magic's IHP generator with one finger (multi-finger devices are drawn
as parallel fingers, which LVS merges). Gates and resistor tops leave upwards on Metal2, and
drains, sources, resistor bottoms, ties and capacitors downwards, into Metal3 tracks in the
channels between the rows. Metal4 spines to the right of each comparator join a net's tracks,
and a Metal3 bus below the core carries clk, nbias, pd, vref, vdda and vssa. Substrate ties sit
at both ends of every NMOS row and at most 14 um apart, and NWell ties likewise in the PMOS row.

Magic leaves EXTBlock out of its rppd GDS, so `layout/extblock.py` copies each resistor's pSD
onto 111/0 after the write. The trim DAC sizes live in the `trim_dac` procedure only.

## Pins

Every port is labelled in the top cell: the shared nets on the Metal3 bus at its left end, and
the top plates, trim bits and decisions on Metal4 at the bottom end of their spines.

## Checks

```
make layout
signoff run signoff/livtri_core.toml --only drc,lvs
make rules
```

`make rules` runs `layout/rules.py`, which measures LU.b (every N+ area outside an NWell
within 20 um of a contacted P+ tie) and the wide-metal spacing classes on the GDS. The farthest
N+ point of the core is 8.5 um from a tie.

The routing is a first cut: the latch nets carry 60 to 120 fF of wire, and the extracted core
does not decide yet (see layout-wiring-load.md).
