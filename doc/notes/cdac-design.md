# cdac

The DAC has three copies of the 1024-unit main array on each side, one for each comparator, with the unit cap_cmim of 1.15 × 1.15 um. The copies of a side share the bottom-plate nets bp10..bp0 (bn10..bn0) and their drivers, so one main code sets Vm on all three top-plate pairs. The upper and lower copies carry a 511-unit remainder sub-array on the same top plate. The sampler drives the bottom plates during sampling, and the top plates are held at vcmt by one top switch per pair.

## Cells

| Cell | Contents |
|---|---|
| cdac_array | 11 caps from `top` to b10..b0 with m = 512 ... 1, and the unit dummy on b0. The top plate is the MIM top (PLUS). |
| rem_array | 9 caps from `top` to r8..r0 with m = 256 ... 1. |
| cdac_driver | Tri-state unit driver for 64 units of one copy (192 units over the three copies). |
| rem_driver | Remainder driver, one per remainder cap, sized for the 256-unit cap. |
| top_switch | Two transmission gates from tp and tn to vcmt and an equalizer gate between tp and tn. |

### Main driver

We split the main driver into units rather than sizing one cell for the MSB. An MSB-sized cell on every bit would put 22 copies of the MSB logic on vdda, and that logic is what leaks in power-down. With one unit per 64 units of a copy, bits 10, 9, 8 and 7 use 8, 4, 2 and 1 instances, and every lower bit uses one, so 44 instances in all. Every unit on the upper four bits then sees the same load, so the bottom plates of those bits settle with one time constant.

The output is a PMOS to vref (0.8u) and an NMOS to vssa (0.3u), both at L = 0.13 um. The PMOS gate comes from NAND(d, drv_en) and the NMOS gate from NOR(d, not drv_en), so with drv_en low the PMOS gate sits at vdda, above vref, and the NMOS gate at vssa. The PMOS stays off with its source at vref for any b up to vref, and the NMOS off-current flows from the bottom plate to vssa, never from a supply. The single-device edges of the NAND and NOR turn the output devices off faster than the stacked edges turn them on, which gives break-before-make without extra delay.

### Remainder driver

The remainder driver drives r to vref when d is high and db is low, and to vssa otherwise or whenever pd is high. We picked vssa in power-down because the PMOS is then off with its gate above vref and the NMOS has no voltage across it. The two code inputs give both polarities from one cell. In spice/cdac.sp the normal drivers (rhp, rln) take the code on d with db tied to vssa, and the inverted ones (rhn, rlp) take the code on db with d tied to vdda. Mn is sized to the same Ron as Mp (about 3 kOhm at ss), see cdac-copy-offset.md.

### Top switch

An NMOS alone cannot pass 0.65 V with its gate at 1.08 V at slow_cold, and a transmission gate of 1u + 1u is 29 kOhm there. The gates are 8u + 8u, and the equalizer between tp and tn makes the differential time constant a third of the common-mode one (about 4 ns and 13 ns on an outer plate at slow_cold, estimated from the on-resistance). The PMOS wells sit at vdda. A plate at 1.16 V with vdda at 1.08 V forward-biases the drain junction by only 0.08 V, and the PMOS sees Vgs = -0.08 V. At slow_cold the switch then leaks 6 pA into the plate (from an .op of the cell with tp = 1.16 V and tn = 0.14 V), which is negligible. The second inverter is strong (2u NMOS), so s falls while s_b is still rising and the two halves open together.

## Ports and codes

The port order of `cdac` is as specified:

| Ports | Meaning |
|---|---|
| bp10..bp0, bn10..bn0 | bottom-plate nets, driven by the sampler while drv_en is low |
| dp10..dp0, dn10..dn0 | main code, dp[k] = 1 drives bp[k] to vref |
| rhp8..rhp0, rhn8..rhn0 | upper remainder, rhp[k] = 1 drives the p cap k to vref (idle vssa), rhn[k] = 1 drives the n cap k to vssa (idle vref) |
| rlp8..rlp0, rln8..rln0 | lower remainder, rlp[k] = 1 drives the p cap k to vssa (idle vref), rln[k] = 1 drives the n cap k to vref (idle vssa) |
| drv_en | main drivers enabled when high, tri-stated when low |
| smp_top | top plates held at vcmt when high |
| pd | remainder drivers to vssa when high |
| tmp tmn, thp thn, tlp tln | top plates of the middle, upper and lower copies |
| vcmt, vref, vdda, vssa | common mode, reference and supplies |

The code semantics are exactly those the logic assumes: p = 512 + ceil(Vm/2), n = 512 - floor(Vm/2), one-hot remainder codes with step n flipping k = 9 - n on both sides, and step 10 flipping rhp0 and rlp0 alone. The middle comparator sees inp = tmn and inn = tmp. The remainder drivers are always enabled, so the idle pattern is part of the sampled charge.

## Wire loads

spice/cdac.sp puts 40 fF on each top plate (routing and comparator-input wiring), 40 fF on bp10..bp7 and bn10..bn7, 25 fF on the lower bottom-plate nets, 60 fF on drv_en and 20 fF on smp_top.

## Testbench

benches/cdac.sp drives each bottom-plate net through its own NMOS switch (6u for bit 10, scaled down to 0.15u) with an ideal bootstrapped gate at vin + vdd, from vinp = 0.6 V and vinn = 0.4 V behind 1 kOhm each. It precharges the top plates with smp_top and drv_en high at mid code, samples for 83 ns, ends sampling in the order smp_top, input switches, drv_en with 350 ps between them, and then runs the ten codes of an ideal conversion of 0.2 V. Six test steps of 25 ns follow, and the run ends in power-down with the bottom plates at 0.5 V. Each top plate carries 20 fF for the comparator input. The top-plate time constant is taken from the 63% and 95% points of the MSB step, and every threshold shift is referred to the input through the alpha of the same copy.

| Figure | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| tau_ns | 1.14 | 1.44 | 0.82 | 3 design, 9.9 tolerated |
| alpha_mid | 0.963 | 0.963 | 0.962 | about 0.93 |
| alpha_outer | 0.650 | 0.651 | 0.650 | about 0.64 |
| vcm_top_v (middle, after step 1) | 0.649 | 0.649 | 0.648 | 0.65 |
| rem_step1_hi_mv / rem_step1_lo_mv | 499.99 / -499.99 | 499.99 / -499.99 | 499.99 / -499.99 | ±500 |
| rem_step10_hi_mv / rem_step10_lo_mv | 0.976 / -0.976 | 0.974 / -0.974 | 0.977 / -0.977 | ±0.977 |
| lsb_mv (p + 1, n - 1 through the major carry) | 1.953 | 1.953 | 1.952 | 1.953 |
| copy_error_lsb (steps 2 and 9) | 0.006 | 0.011 | 0.009 | small fraction of 1 |
| top_diff_uv at the end of sampling | 0.4 | 28 | 0.1 | |
| i_vref_ua / i_vdda_ua over ten steps | 31.3 / 1.28 | 34.2 / 1.12 | 28.4 / 1.88 | |
| dac_power_uw at 2 MS/s | 27.4 | 29.5 | 25.8 | 45 |
| pd_leak_na | 32 | 17 | 140 | most of 600 with the input switches |

One run takes 50 to 100 CPU seconds. The alphas are higher than the plan assumed, because the bench loads each plate with only 20 fF for the comparator. Two preamp gates of 4u/0.5u would add about 40 fF more, which brings alpha_mid to about 0.95.
