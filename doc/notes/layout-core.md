# Comparator core layout

![core](../comparators.png)

The core is drawn by `layout/comparators.tcl`, which `make layout` runs in Magic in batch mode.
It writes `build/layout/comparators.gds`, and `layout/flatten.py` writes the flat netlist that
LVS holds it to (`build/layout/comparators.spice`, from the xschem netlists and the two SPICE
levels, without the wire loads). The core measures 274.1 x 234 um (64,100 um²).

The three comparators (hi, mid, lo) sit side by side, each in twelve rows from the bottom. The
trim DAC fills the lower rows, and the preamp, StrongARM and SR latch the upper ones, so the latch
nets stay within the top two rows:

| Row | Contents |
|---|---|
| 1 | trim reference: R1 (2 segments of 36 um and 25 of 35 um) and the first 26 segments of R2 |
| 2 | the other 53 segments of R2 (20 segments of 35 um and 59 of 34 um in all) |
| 3 | trim diode and replica mirrors as MDB MDB MUB MUB, MD x9, MUB MUB MDB MDB, dummies at both ends |
| 4 | trim unit mirrors, binary weights spread as 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, then the extra unit, dummies at both ends |
| 5 | trim cascodes in the same order, two MKB at each end, dummies, then the sixteen dump switches |
| 6 | trim inverters and NOR gates bit by bit, MS and MUBS |
| 7 | their PMOS, in their own NWell, and MPBH, which holds pb at vdda in power-down |
| 8 | replica PMOS as MPB1 MPB2 MPB2 MPB1 MPB1 MPB2 MPB2 MPB1 between dummies, dump header MPH |
| 9 | preamp loads, six 23 um rppd segments a side interleaved, folded so that both outputs end on the axis |
| 10 | pn steering switches, pn capacitor, preamp pair (a b b a \| b a a b with a dummy at each end), pp capacitor, pp steering switches, tail |
| 11 | clock buffer, the SR half driven by s, tie, SR input inverter for sb, StrongARM (M4 M1 M2 M3 \| M3 M1 M2 M5), SR input inverter for rb, tie, the SR half driven by r |
| 12 | the PMOS of row 11 above their NMOS, and the preamp header |

The steering switches of row 10 are mirror images about the axis: MSNX, MSN0, MSN1 x2, MSN2 x4
and MSN3 x8 from the left end towards the pn capacitor, and MSP3 x8 down to MSP0 and the off dummy
MSPX from the pp capacitor to the right end. Each output therefore carries sixteen drains of the
same size at the same places, whatever the code. The dump switches (MSD) do not touch the outputs
and sit at the end of the cascode row.

Rows 9 to 12 share one axis (the `axis` anchor, marked \| above). An anchor moves the whole
row, not only the items after it, so both halves of each row sit against the axis. About it, the StrongARM, the
SR input inverters and the preamp pair are mirror images with the sides swapped: sb for rb,
xp for xn, pp for pn, s for r. The right half is drawn flipped (drain and source exchanged),
and the StrongARM tail device is split in two so that it is symmetric too. The NOR latch is split
so that the half driven by s sits beside the sb inverter and the half driven by r beside the rb
one. Only q and qb cross the StrongARM, and they switch after the decision.

Every device comes from Magic's IHP generator with one finger (multi-finger devices are drawn
as parallel fingers, which LVS merges). Gates and resistor tops leave upwards on Metal2, and
drains, sources, resistor bottoms, ties and capacitors downwards, into Metal3 tracks in the
channels between the rows. A net that lands on more than one track is strapped by a Metal4
spine near the median of its terminals. The lclk spine sits on the axis, and the spines of sb
and rb, xp and xn, pp and pn, s and r at mirror places either side of it, with the same vertical
extent and at least two pitches from any other spine. No other spine comes near them. Only ports and shared nets have spines at the right
of their comparator, and a Metal3 bus below the core carries clk, nbias, pd, vref, vdda and
vssa. The two top plates of each copy float during conversion, so they are shielded: their
spines sit side by side between two vssa spines, and in the channel of the preamp gates their
tracks lie between two vssa tracks, with both gate stubs across the group
(note on top-plate coupling). In every channel half, s, sb, xp, pp, pn, xn, rb and r take adjacent tracks in that
order, between a vssa and a vdda track, so both sides of each pair have the same neighbours.
Their Metal2 stubs run across the whole bundle, so both nets of a pair cross the same tracks
whatever their place in the stack. The lclk tracks reach as far right of the axis as left.
Substrate ties sit at both ends of every NMOS row and at most 14 um apart, and NWell ties
likewise in the PMOS rows.

Magic leaves EXTBlock out of its rppd GDS, so `layout/extblock.py` copies each resistor's pSD
onto 111/0 after the write. Resistor segments are whole microns long, because the extraction
drops the fraction from each one (the note "Trim reference lost 22 um of R1 in LVS"). The trim DAC sizes live in the
`trim_dac` procedure only.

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
N+ point of the core is 9.5 um from a tie.

## Wiring load

From `signoff extract signoff/livtri_core.toml comparators`, the sum of Magic's wire and
coupling capacitance on each net (device capacitance is in the device models). The three
comparators are drawn alike and give the same figures.

| Net pair | Extracted (fF) |
|---|---|
| sb, rb | 13.0, 13.1 |
| StrongARM xp, xn | 8.2, 8.2 |
| preamp pp, pn | 43.5, 43.7 |
| SR latch s, r | 7.4, 7.4 |
| SR latch q, qb | 28.1, 29.6 |
| lclk | 22.4 |
| top plates p, n | 67.4, 67.2 |

pp and pn now match within 0.2 fF, where the earlier trim DAC left pn 1.6 fF above pp because of
its extra steering switch. Both grew by about 15 fF, since each output runs past sixteen switches
instead of eight or nine. The k3 and k2 tracks run under both rows of switches and take 9 to
10 fF of it, alike on both sides. About 6 fF of each is the pair's own source metal against
pre_tail and 3 fF the other output. q and qb carry about 8 fF more than before, mostly against
the clk spine and lclk, and they switch after the decision. See the note "The extracted core never decides high" for the
first cut, which had 60 to 120 fF here.

## Trim on the extracted core

The configuration of the drawn core (`signoff/livtri_core.toml`) trims the extracted comparators in 16 mismatch samples at tt, with nbias from a bench reference and one settling cycle after every code change (see the note on the trim bench). In run S of the README the offset after trim is 0.26 to 0.66 mV (at most 1.9 mV) and the offset before trim 1.91 to 4.35 mV, about 1.2 mV of it systematic (see the note on the systematic offset). Each run took 25 to 27 clock cycles of the core with the bisection search. Since run Z, whose search starts from the raw offset, the runs take 17 to 25 cycles, the offset after trim is 0.26 to 0.67 mV and the offset before trim 1.91 to 4.41 mV.

On the shielded core the whole run of `signoff/livtri_core.toml` gave 0.21 to 0.73 mV after trim and 1.59 to 6.91 mV before trim, in 16 to 31 cycles. The redrawn core's netlist lists its devices in another order, so each sample's mismatch draws fall on other devices and the samples do not compare one by one with run Z.

An earlier run on the first trim DAC, with the bias cell feeding nbias and without the settling cycle, gave 0.61 to 0.66 mV after trim in two samples, and a threshold of +0.22 mV at code 16 without mismatch.
