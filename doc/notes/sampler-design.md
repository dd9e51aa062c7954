# Sampler

The sampler is two bootstrapped switch banks, one per input, and a small phase generator. Each bank connects its input (vinp or vinn) to the eleven bottom-plate nets of its side through NMOS switches whose gates are lifted to about vin + vdda while sampling, so the switch sees a nearly constant Vgs over the 0 to 1.0 V input range. The top-level subcircuit is `spice/sampler.sp`. It holds `bootstrap` twice, `sampler_phases` once, and the wire loads on the phase nets, the inputs and the bottom-plate nets.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| vinp, vinn | in | inputs, after the 1 kOhm source resistance |
| bp10 ... bp0, bn10 ... bn0 | inout | bottom-plate nets of the cdac, weights 512 ... 1 and the unit dummy |
| smp | in | high while sampling (logic level from its bridge) |
| wake | in | high during the wake-up count |
| smp_top | out | top-plate switches on, high active |
| drv_en | out | DAC drivers enabled, high active |
| pd | in | power-down, high active |
| vdda, vssa | supply | |

`bootstrap` has the ports `vin b10 ... b0 sw_on sw_off vdda vssa`. It needs no pd of its own, because sw_off is held high in power-down and that alone discharges the boosted gate. `sampler_phases` has `smp wake pd smp_top drv_en sw_on sw_off vdda vssa`, where sw_on is high while the input switches must conduct and sw_off is its complement.

| pd | wake | smp | smp_top | sw_on | drv_en |
|---|---|---|---|---|---|
| 0 | 0 | 1 | 1 | 1 | 0 |
| 0 | 0 | 0 | 0 | 0 | 1 |
| 0 | 1 | x | 1 | 0 | 1 |
| 1 | x | x | 0 | 0 | 0 |

## Phase generator

Every input passes through its own inverter. smp_top takes the shortest path from smp (four gates), so it falls first. sw_on comes from a three-input NOR of a delayed smp, wake-or-pd and drv_en. The delay acts only on the falling edge of smp: it is two inverters with a slow rise (PMOS 0.15/0.4 um) each followed by a normal inverter. drv_en rises after a second chain of the same kind on sw_off, so the driver gap starts when the gate discharge starts. When smp rises, drv_en falls within four gate delays, and because drv_en feeds the NOR, the input switches can only close once drv_en is already low. In power-down every output is forced by pd_n (smp_top and drv_en low, sw_off high).

## Bootstrap

The boot capacitor is a 1 pF cap_cmim (26 x 26 um), about eight times the load it lifts (40 um of switch gate plus 30 fF of wire). While sw_off is high, Mbot holds its bottom plate at vssa and Mchgoff with Mchg charge its top plate to vdda, and the gate is held at vssa through the cascode Mcas and Mdis. When sw_on rises, Mpon pulls the gate of Mtop to the bottom plate (still at vssa), Mtop connects the top plate to the gate, and Min then lifts the bottom plate to vin. From there Mpin holds Mtop on with its gate at vin. At turn-off Mdis pulls the gate down through Mcas, Mpg turns Mtop off once the gate has fallen, and Mbot returns the bottom plate to vssa.

The switch widths follow the bit weights at 39 nm a unit (b10 is 20 um in 16 fingers), except bits 2 to 0, which are at the 0.15 um minimum and so settle faster than their weight asks. With 40 um in all the bank is 55 Ohm at slow_cold.

## Voltage stress

Only the boosted gate, the boot capacitor's top plate and the wells of the three PMOS tied to it (Mtop, Mpg, Mchg) go above vdda, to at most vin + 0.88 vdda (2.08 V at fast_hot in the bench). No gate oxide sees more than vdda:

- The input switches and Min have their gate at vin + vdda only while they conduct, so the inversion layer at vin shields the oxide from the bulk and Vgs stays at vdda. Their gate-to-bulk voltage does reach vin + vdda, which we accept as the usual bootstrap case. When they are off their gate is at vssa.
- The PMOS wells sit on the top plate, so their gate-to-bulk voltage is at most vdda in both phases.
- The gate discharge is cascoded. Mcas has its gate at vdda, so its drain-to-gate voltage is at most vin. Its drain-to-source voltage reaches 1.5 V at slow_cold (cascode_vds_v), and its drain junction sees the full gate voltage.
- Mchgoff, in series with Mchg, has its gate at vdda while sampling and its drain at most one junction drop above vdda.

## Figures

Figures of `benches/sampler.sp`, schematic with wire loads:

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| ron_ohm | 31.6 | 55.2 | 25.4 | < 100 at slow_cold |
| gap_top_in_ps | 722 | 988 | 581 | >= 200 |
| gap_in_drv_ps | 798 | 1070 | 645 | >= 200 |
| gap_drv_in_ps | 940 | 1476 | 666 | > 0 |
| tau_ns | 7.22 | 7.99 | 6.53 | <= 8 |
| c_in_pf | 7.00 | 7.57 | 6.37 | |
| track_error_mv | 0.028 | 0.087 | 0.020 | |
| power_uw | 2.66 | 2.25 | 3.39 | 8 at tt |
| pd_leak_na | 2.2 | 0.16 | 51.6 | |
| boost_min_v | 1.00 | 0.91 | 1.08 | |

tau_ns at slow_cold sits on the 8 ns budget. Almost all of it is the 1 kOhm source on 7.3 pF of cap wcs, which alone gives 7.3 ns, so a lower Ron cannot bring it down much. 83 ns of sampling still give 10.4 time constants there.

## Bench

`benches/sampler.sp` holds the block in power-down for 100 ns, in wake-up for 100 ns, then takes a sample of -1.0 V differential and, 500 ns later, one of +1.0 V, so the second sample settles a full-scale step of 2 V. Each bottom-plate net carries its three copies of cap_cmim units to a top-plate node tied to 0.65 V through 20 Ohm. smp_top and drv_en each drive a 10/1 um NMOS gate (about 100 fF).

- ron_ohm comes from a second sampler on its own supply, with its bottom plates shorted per side and fed 0.5 mA while an ideal input ramps from 0 to 1.0 V within one 83 ns sampling window. It is the worst parallel Ron of the eleven switches over the ramp (the worst point is vin = 1.0 V).
- The switch counts as off when its gate falls below vin + 0.6 V for gap_top_in_ps and below vin + 0.25 V for gap_in_drv_ps. These bound the gate-source voltage at which the switch reaches 100 times its on-resistance over all corners and inputs (0.57 V at ss, -40 C, vin = 1.0 V; 0.28 V at ff, 85 C, vin = 0), so both gaps are worst-case. Both are taken over both sides and both sampling edges. gap_drv_in_ps is the margin by which drv_en falls before the first gate reaches vin + 0.25 V at the start of sampling.
- tau_ns is fitted between 10 % and 1 % of the full-scale step on bp10 - bn10, and includes the 1 kOhm, the switch and the 20 Ohm top-plate stand-in. c_in_pf is tau_ns over 1 kOhm + ron_ohm.
- track_error_mv is the difference between the source and bp10 - bn10 (or bp0 - bn0) at the end of the second sample.
- power_uw is the average vdda current over one 500 ns period from 250 to 750 ns, which contains every edge once. pd_leak_na is the average vdda current over 20 to 95 ns of power-down.
