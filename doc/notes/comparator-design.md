# Comparator

Each of the three comparators is a resistively loaded NMOS preamp driving a StrongARM latch, followed by an SR latch. A 5-bit trim DAC pulls a current from one preamp load or the other to cancel the offset. The latch evaluates while clk is low, through its own clock buffer, and resets while clk is high. In power-down the buffer holds the latch in reset and nbias turns the tail off, so both loads pull the preamp outputs to vdda.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| preamp | inp inn outp outn nbias vdda vssa | pair w=20u l=0.5u ng=4, tail of four w=4u l=1u units (20 uA), rppd loads w=1u l=138u (36 kOhm), cap_cmim 3.6 x 3.6 um on each output |
| trim_dac | t4 t3 t2 t1 t0 outp outn pd vref vdda vssa | rppd w=0.5u l=947u from vref into a diode of nine units (w=1u l=2u) with rppd l=2706u across it, cascoded binary mirrors, one switch each to outp, outn or vdda, NOR gates for the switch gates |
| strongarm | inp inn lclk sb rb vdda vssa | input pair w=3u l=0.15u ng=2, evaluates while lclk is high |
| sr_latch | sb rb out vdda vssa | input inverters, NOR pair, output driver and a dummy driver |
| comp_clkbuf | clk pd lclk vdda vssa | lclk = NOR(clk, pd), then two inverters |

The preamp's outp is the drain of the inn device, so outp rises when inp > inn. Out is high when v(inp) > v(inn).

The SPICE levels are:

```
.subckt comparator inp inn clk t4 t3 t2 t1 t0 out nbias pd vref vdda vssa
.subckt comparators tmp tmn thp thn tlp tln clk trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0
+ trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0
+ c_hi c_mid c_lo nbias pd vref vdda vssa
```

In comparators the top plates are crossed (upper: inp = thn, inn = thp; middle: tmn, tmp; lower: tln, tlp), so a high decision means the input is above that threshold.

## Preamp headroom

The pair runs in weak inversion so that its Vgs stays low and the tail keeps its saturation at a gate common mode of 0.60 V. At slow_cold the tail keeps 121 mV over its PSP vdss and the pair 309 mV, against 50 mV required. The gain is gm R, about 6.5 at tt, and the output pole (about 1.3 ns) is set on purpose with the two cap_cmim to band-limit the noise.

## Trim DAC

The trim code is offset binary with code 16 neutral. Each bit k has a cascoded mirror of 2^k units and three switches, all scaled with the bit: to outp when t4 and the bit are high, to outn when both are low, and to vdda otherwise. The extra unit goes to outn when t4 is low and to vdda when it is high. So for t4 high the bits t3..t0 steer m units to outp, and for t4 low the inverted bits plus the extra unit steer 16 - m units to outn. NOR gates make the switch gates from the pins and one inverter on each pin.

A higher code pulls more current from outp, which the preamp reads as a lower inp. So a higher code moves the threshold, referred to v(inp) - v(inn), up by one step. Code 0 gives -16 steps, code 31 gives +15 steps.

Two rules keep the steps even (see the note "Comparator: trim switches that loaded one preamp output" and the note "Comparator: trim cascode bias after a code change"):

- Each path is a single switch between an output and its mirror. An output sees either a conducting path, whose load is in proportion to its current, or an off drain, and both outputs carry the same off drains (a dummy on outp matches the extra unit's switch). The kickback of the latch therefore meets equal loads at code 16 and loads in proportion to the trim current elsewhere.
- A bit that is not steered to an output goes to vdda, so no mirror drain or cascode ever collapses, and a code change does not kick the diode x or the cascode bias y.

In power-down a PMOS header (MPH) cuts that path to vdda and an NMOS (MUBS) cuts the replica leg, because the off-current of the four-unit MUB through the replica mirror was 66 nA a comparator at fast_hot. The DAC then draws about 38 nA from vdda at fast_hot in power-down at code 16, against 44 nA for the first circuit. With the replica leg open, pb would be held only by leakage, which stopped the operating point of the whole circuit at slow_cold, so a PMOS (MPBH) gated by pdb pulls pb to vdda in power-down (the note "Trim DAC with one switch a path: operating point at slow_cold").

The diode of nine units (w = 1 um, l = 2 um) takes its current from vref through R1 (rppd w = 0.5 um, l = 947 um), less what R2 (l = 2706 um, from x to vssa) draws, so the unit current is (vref - 1.35 Vx) / R1 / 9, where Vx is the diode's Vgs (0.16 V at fast_hot, 0.23 V at tt, 0.32 V at slow_cold). The mirror outputs are cascoded with a gate bias y = Vx + Vgs from a replica stack of four units, so every mirror drain sits at Vx like the diode. The DAC draws about 1.6 uA from vref and about 3.2 uA from vdda at every code (16 units and the replica).

The step is I_unit / gm. With R1 alone (l = 1060 um) a unit gave 4.08 to 4.17 mV at the preamp output at all three corners, and the step still spread from 0.604 mV at fast_hot to 0.690 mV at slow_cold, because the preamp gain runs from 5.9 at slow_cold to 6.8 at fast_hot. R2 makes the unit current fall faster with Vx, that is at slow_cold, which takes out most of that spread for 2.7 mm more rppd in each comparator.

The step also varies from code to code in a mismatch sample, because a unit mirror (w = 1 um, l = 2 um, weak inversion) has a current mismatch of about 8% (1 sigma). A step that moves one unit varies by that much, and the step at a major carry (7 to 8, 23 to 24) by about four times that. In four mismatch samples at tt the step at the trimmed codes ran from 0.54 to 0.82 mV, so the 0.6 to 0.7 mV window holds at the corners but not in every sample. Four times the mirror area would halve the spread, but the diode node, which must settle within the eight wake-up cycles, would slow by the same factor.

## Results

From benches/comparator.sp and benches/comparator_noise.sp in run S of the README, schematic with wire loads, code 16 unless stated.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain_db | 16.1 | 17.8 | 14.9 |
| tau_ns (preamp output pole) | 1.44 | 1.63 | 1.28 |
| offset_raw_mv | 0.00 | 0.00 | 0.003 |
| trim_step_mv | 0.630 | 0.418 | 0.880 |
| trim_min_mv, trim_max_mv | -10.19, 9.51 | -6.74, 6.30 | -14.24, 13.29 |
| trim_sign | +1 | +1 | +1 |
| margin_tail_mv | 179 | 120 | 236 |
| margin_pair_mv | 293 | 293 | 315 |
| decide_pos, decide_neg (±0.4 mV) | 1, 1 | 1, 1 | 1, 1 |
| t_decide_ns | 0.67 | 1.37 | 0.45 |
| i_vdda_ua, i_vref_ua | 27.1, 1.59 | 23.1, 1.30 | 31.0, 1.92 |
| noise_uv_rms (estimate from .noise) | 137 | 105 | 168 |
| white_nv_rthz at 10 MHz | 10.1 | 8.3 | 11.7 |

The trim switches, scaled with their bits, put a few fF more on each preamp output than the first trim DAC did (16 units of switch drain against 5), which moved the output pole from 1.33 to 1.45 ns at tt and lowered the noise estimate. The bench's trim step differs from the trim bench's because the bench feeds nbias from a fixed 5 uA.

The noise is the preamp output noise integrated from 1 kHz to 100 GHz and divided by the low-frequency gain, with the latch held in reset as its load. It is an estimate, since ngspice has no periodic noise analysis. The same deck checks that rppd makes thermal noise (rppd_noise_ratio = 1.00 against 4kTR).

The margins read the PSP vdss of the devices (@n...[vdss]), which works on the schematic only.

Not run yet on this bench: mismatch and the crossing corners. The trim bench covers the trim in four mismatch samples at tt (the note "Trim bench").
