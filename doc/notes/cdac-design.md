# cdac

The DAC has three copies of the 1024-unit main array on each side, one for each comparator, with the unit cap_cmim of 1.15 × 1.15 um. The copies of a side share the bottom-plate nets bp10..bp0 (bn10..bn0) and their drivers, so one main code sets Vm on all three top-plate pairs. The upper and lower copies carry a 511-unit remainder sub-array on the same top plate. The sampler drives the bottom plates during sampling, and the top plates are held at vcmt by one top switch per pair.

## Cells

| Cell | Contents |
|---|---|
| cdac_array | 11 caps from `top` to b10..b0 with m = 512 ... 1, and the unit dummy on b0. The top plate is the MIM top (PLUS). |
| rem_array | 9 caps from `top` to r8..r0 with m = 256 ... 1. |
| cdac_driver, cdac_driver_2x, _4x, _8x | Main driver of one bit and side, with output devices of 1, 2, 4 and 8 units (one unit per 64 caps of a copy). Bits 7 to 0 use cdac_driver, bits 8, 9 and 10 the larger cells. |
| rem_driver_rise | Remainder driver that rises to vref when its code is set (rhp, rln), idle at vssa. |
| rem_driver_fall | Remainder driver that falls to vssa when its code is set (rhn, rlp), idle at vref. |
| driver_enable | Makes en, en_b and pd_buf from drv_en and pd, once for all 58 drivers. |
| top_switch | Two transmission gates from tp and tn to vcmt and an equalizer gate between tp and tn. |

### Main driver

Each bit and side has one driver, 22 in all. Its output is a PMOS to vref and an NMOS to vssa at L = 0.13 um, 0.8u and 0.3u for every 64 caps of a copy (192 over the three copies), so bit 10 has 6.4u and 2.4u in eight fingers. These are the widths the earlier parallel unit copies added up to, so every bottom plate keeps the time constant it had. The pre-drive keeps the unit sizes of those copies in every cell.

The PMOS gate comes from NAND(d, en) and the NMOS gate from NOR(d, en_b). Both gates are three transistors, because their enable halves are shared: the NAND's series NMOS is the driver_enable output en_b, which every NAND uses as its footer, and the NOR's series PMOS is en, which every NOR uses as its header. A hold transistor in each gate (PMOS on en, NMOS on en_b) keeps the PMOS gate at vdda and the NMOS gate at vssa while en is low. The PMOS then stays off with its source at vref for any b up to vref, and the NMOS off-current flows from the bottom plate to vssa, never from a supply. The single code transistor that turns each output device off is faster than the path through the shared rail that turns the other one on, and the NOR's code PMOS has L = 0.3 um, so the driver breaks before it makes. A clamp NMOS on pd_buf, 0.15u a unit, pulls b to vssa in power-down.

### Remainder drivers

A remainder driver passes its code only while en is high, and holds its idle level otherwise. drv_en therefore gates the code and never the output, and the idle pattern is part of the sampled charge. The step-1 code changes on the clock edge that ends sampling, before smp_top has opened the top plates, and a driver that followed it at once lost part of the step to vcmt (the note "Remainder step lost to vcmt at the end of sampling").

rem_driver_rise is NAND(c, en) on the shared en_b footer, followed by the output inverter, five transistors in all. rem_driver_fall passes c to the output inverter through a transmission gate while en is high, and pd_buf through a second one while en is low, six transistors in all. pd_buf is low while sampling, so r holds vref, and high in power-down, so r goes to vssa. The output devices are Mp = 1u to vref and Mn = 0.3u to vssa in both cells, sized for the 256-unit cap, with Mn matched to the Ron of Mp (the note "Outer copies sampled an offset").

### Enable and power-down

driver_enable has 14 transistors. en_b = NAND(drv_en, pd_b) falls first when drv_en rises, and en = NOR(en_b, not drv_en) rises only once en_b is low, because a NOR header that rose while the hold NMOS of the other drivers still conducted would fight twenty of them (the note "Slow driver release through the shared enable rails"). When drv_en falls, en falls one small inverter later and en_b rises through a 2u PMOS. At slow_cold the bit-10 PMOS turns on 0.6 ns after drv_en rises and off 0.55 ns after it falls. The input switches start to conduct about 0.9 ns after drv_en falls at tt (sampler bench), so the drivers let go first.

The cdac's pd port carries pd or reset from the top level. pd forces en low and en_b high whatever drv_en does, and pd_buf high. In that state:

| Net | Level | Held by |
|---|---|---|
| bp10..bp0, bn10..bn0 | vssa | the clamp of each main driver, whose Mp and Mn are both off |
| remainder nets | vssa | Mn of each remainder driver, Mp off with its gate at vdda |
| top plates | vcmt, which the bias pulls to vssa | the top switches, with smp_top held high by the sampler |

No path conducts from vref, and none of this depends on the codes, which the bench holds at their last values for the first 50 ns of power-down. Devices that are off in power-down are sized for leakage: NMOS at the minimum length, PMOS at 0.3 or 0.5 um, the footer and header stacks of driver_enable in series pairs. At fast_hot the cdac draws 81 nA from vdda and 1 nA from vref in power-down (from an .op of the bench's final state, split by cell):

| Contributor | nA |
|---|---|
| top switches, 3 | 55.8 |
| driver_enable, including the pass gates of the 18 falling remainder drivers on pd_buf | 21.9 |
| main drivers, 22, vdda and vref | 1.8 |
| remainder drivers, 36, vdda and vref | 2.1 |

The top switches are new in this list, because smp_top is now high in power-down. Their 1.2u input PMOS and 2u second-stage NMOS are then off with vdda across them, and the 24u of transmission-gate NMOS has its gate at vdda.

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
| drv_en | drivers enabled when high: main drivers tri-stated and remainder drivers at their idle level when low |
| smp_top | top plates held at vcmt when high |
| pd | power-down or reset: bottom-plate and remainder nets to vssa, overrides drv_en |
| tmp tmn, thp thn, tlp tln | top plates of the middle, upper and lower copies |
| vcmt, vref, vdda, vssa | common mode, reference and supplies |

The code semantics are exactly those the logic assumes: p = 512 + ceil(Vm/2), n = 512 - floor(Vm/2), one-hot remainder codes with step n flipping k = 9 - n on both sides, and step 10 flipping rhp0 and rlp0 alone. The middle comparator sees inp = tmn and inn = tmp.

## Wire loads

spice/cdac.sp puts 40 fF on each top plate (routing and comparator-input wiring), 40 fF on bp10..bp7 and bn10..bn7, 25 fF on the lower bottom-plate nets, 60 fF on each of en, en_b and pd_buf, which run past every driver, and 20 fF on drv_en, pd and smp_top.

## Testbench

benches/cdac.sp drives each bottom-plate net through its own NMOS switch (6u for bit 10, scaled down to 0.15u) with an ideal bootstrapped gate at vin + vdd, from vinp = 0.6 V and vinn = 0.4 V behind 1 kOhm each. It precharges the top plates with smp_top and drv_en high at mid code and samples for 83 ns. Sampling ends as in the macro: the step-1 remainder codes change on the clock edge at 104.0 ns, smp_top falls over 400 ps from 104.4 ns (the edge the sampler makes at tt), and the input switches and drv_en follow at the minimum gaps of 200 ps. The ten codes of an ideal conversion of 0.2 V follow, then six test steps of 25 ns. The run ends in power-down: smp_top high, the input switches and drv_en low, vcmt pulled to vssa, the last codes held for 50 ns and then cleared. Each top plate carries 20 fF for the comparator input. The top-plate time constant is taken from the 63% and 95% points of the MSB step, and every threshold shift is referred to the input through the alpha of the same copy.

rem_loss_h is the shortfall of the step-1 shift of the upper and lower thresholds against 512 h, the worse of the two in magnitude. pd_node_mv is the highest bottom-plate or remainder net in power-down, with the codes held and after they are cleared. pd_top_mv is the largest top plate against vcmt there.

| Figure | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| tau_ns | 1.14 | 1.45 | 0.82 | 3 design, 9.9 tolerated |
| alpha_mid | 0.963 | 0.963 | 0.962 | about 0.93 |
| alpha_outer | 0.650 | 0.651 | 0.650 | about 0.64 |
| vcm_top_v (middle, after step 1) | 0.649 | 0.649 | 0.648 | 0.65 |
| rem_step1_hi_mv / rem_step1_lo_mv | 499.99 / -499.99 | 499.99 / -499.99 | 499.99 / -499.99 | ±500 |
| rem_step10_hi_mv / rem_step10_lo_mv | 0.977 / -0.976 | 0.974 / -0.974 | 0.977 / -0.977 | ±0.977 |
| lsb_mv (p + 1, n - 1 through the major carry) | 1.953 | 1.953 | 1.953 | 1.953 |
| copy_error_lsb (steps 2 and 9) | 0.007 | 0.011 | 0.011 | small fraction of 1 |
| rem_loss_h | 0.010 | 0.028 | 0.022 | at most 1 |
| top_diff_uv at the end of sampling | 0.4 | 28 | 0.1 | |
| i_vref_ua / i_vdda_ua over ten steps | 31.3 / 0.96 | 34.1 / 0.86 | 28.4 / 1.21 | |
| dac_power_uw at 2 MS/s | 27.1 | 29.3 | 25.0 | 45 |
| pd_leak_na | 5.6 | 0.5 | 83 | |
| pd_node_mv | 0.03 | 0.06 | 0.01 | |
| pd_top_mv | 0.00003 | 0.00003 | 0.0002 | |

One run takes 20 to 40 CPU seconds. The alphas are higher than the plan assumed, because the bench loads each plate with only 20 fF for the comparator. Two preamp gates of 4u/0.5u would add about 40 fF more, which brings alpha_mid to about 0.95.
