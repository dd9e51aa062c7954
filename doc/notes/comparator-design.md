# Comparator

Each of the three comparators is a resistively loaded NMOS preamp driving a StrongARM latch, followed by an SR latch. A 5-bit trim DAC pulls a current from one preamp load or the other to cancel the offset. The latch evaluates while clk is low, through its own clock buffer, and resets while clk is high. In power-down the buffer holds the latch in reset and nbias turns the tail off, so both loads pull the preamp outputs to vdda.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| preamp | inp inn outp outn nbias vdda vssa | pair w=20u l=0.5u ng=4, tail of four w=4u l=1u units (20 uA), rppd loads w=1u l=138u (36 kOhm), cap_cmim 3.6 x 3.6 um on each output |
| trim_dac | t4 t3 t2 t1 t0 outp outn pd vref vdda vssa | rppd w=0.5u l=1040u from vref into a diode of nine units (w=1u l=2u), cascoded binary mirrors, series switches to outp or outn |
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

The trim code is offset binary with code 16 neutral. For t4 high the magnitude bits t3..t0 steer m units to outp. For t4 low the inverted bits plus one extra unit steer 16 - m units to outn. Each path is two series NMOS switches, a sign switch next to the output and a bit switch behind it, so no XNOR gates are needed, and a bit whose paths are both open simply carries no current.

A higher code pulls more current from outp, which the preamp reads as a lower inp. So a higher code moves the threshold, referred to v(inp) - v(inn), up by one step. Code 0 gives -16 steps, code 31 gives +15 steps.

The unit current is (vref - Vx) / R / 9, where Vx is the Vgs of the diode (0.15 V at fast_hot, 0.23 V at tt, 0.31 V at slow_cold). The mirror outputs are cascoded with a gate bias y = Vx + Vgs taken from a replica stack fed by one mirrored unit, so every mirror drain sits at Vx like the diode. The step is I_unit / gm. With the constant-gm bias, gm goes as 1/R_bias and the rppd spread cancels, which leaves (1 - Vx) and the mirror ratio as the corner error, so the step is largest at slow_cold.

Two faults of this cell are open in `signoff/pending` (C3 of the design review). At fast_hot the step from code 16 to 17 collapses to about 0.16 mV, because the conducting sign switches put about 6 fF more on one preamp output than on the other, where the latch's kickback meets it (comparator-trim-switches.md). And the Vx term leaves the step at slow_cold just above 0.7 mV. A cell with one switch a path, idle bits to vdda and a second resistor that makes the unit current track Vx mends both (steps of 0.639 to 0.673 mV at the three corners), but with three copies of it the whole circuit does not reach its operating point at slow_cold (comparator-trim-operating-point.md), so the circuit keeps this cell for now.

The step also varies from code to code in a mismatch sample, because a unit mirror (w = 1 um, l = 2 um, weak inversion) has a current mismatch of about 8% (1 sigma). A step that moves one unit varies by that much, and the step at a major carry (7 to 8, 23 to 24) by about four times that.

## Results

From benches/comparator.sp and benches/comparator_noise.sp, schematic with wire loads, code 16 unless stated.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain_db | 16.2 | 17.9 | 14.9 |
| tau_ns (preamp output pole) | 1.45 | 1.64 | 1.29 |
| offset_raw_mv | 0.00 | 0.00 | 0.003 |
| trim_step_mv | 0.631 | 0.418 | 0.880 |
| trim_min_mv, trim_max_mv | -10.20, 9.52 | -6.75, 6.30 | -14.25, 13.30 |
| trim_sign | +1 | +1 | +1 |
| margin_tail_mv | 179 | 121 | 237 |
| margin_pair_mv | 309 | 309 | 330 |
| decide_pos, decide_neg (±0.4 mV) | 1, 1 | 1, 1 | 1, 1 |
| t_decide_ns | 0.67 | 1.37 | 0.45 |
| i_vdda_ua, i_vref_ua | 27.2, 1.59 | 23.2, 1.30 | 31.1, 1.92 |
| noise_uv_rms (estimate from .noise) | 136 | 105 | 167 |
| white_nv_rthz at 10 MHz | 10.1 | 8.3 | 11.7 |

The bench's trim step differs from the trim bench's because the bench feeds nbias from a fixed 5 uA.

The noise is the preamp output noise integrated from 1 kHz to 100 GHz and divided by the low-frequency gain, with the latch held in reset as its load. It is an estimate, since ngspice has no periodic noise analysis. The same deck checks that rppd makes thermal noise (rppd_noise_ratio = 1.00 against 4kTR).

The margins read the PSP vdss of the devices (@n...[vdss]), which works on the schematic only.

Not run yet on this bench: mismatch and the crossing corners. The trim bench covers the trim in four mismatch samples at tt (doc/notes/trim-bench.md).
