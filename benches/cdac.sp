Livtri cdac testbench

.include $ROOT/spice/cdac.sp

* supplies
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Vvref vref_s 0 {vref}
Rvref vref_s vref 50

* vcmt as the bias block gives it
Vvcmt vcmt_s 0 PWL(0 0.65 671.367n 0.65 671.517n 0)
Rvcmt vcmt_s vcmt 2.5k
Xcvcmt vcmt 0 cap_cmim w=60u l=50u m=1

* in power-down the bias pulls vcmt to vssa, here fast so that the leakage window starts settled
Svcmt vcmt 0 pd 0 vcmt_pd
.model vcmt_pd sw vt=0.6 ron=250 roff=1e12

* input behind 1k, 0.2 V differential at 0.5 V common mode, then mid-input in power-down
Vinp inp_s 0 PWL(0 0.6 671.367n 0.6 671.867n 0.5)
Vinn inn_s 0 PWL(0 0.4 671.367n 0.4 671.867n 0.5)
Rinp inp_s vip 1k
Rinn inn_s vin 1k

* sampler stand-in: NMOS switches with an ideal bootstrapped gate, about 80 ohm per side
Bgp gsp 0 V = v(smp_in) / {vdd} * (v(vip) + {vdd})
Bgn gsn 0 V = v(smp_in) / {vdd} * (v(vin) + {vdd})
Xswp10 bp10 gsp vip 0 sg13_lv_nmos w=6u l=0.13u ng=1
Xswp9 bp9 gsp vip 0 sg13_lv_nmos w=3u l=0.13u ng=1
Xswp8 bp8 gsp vip 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
Xswp7 bp7 gsp vip 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
Xswp6 bp6 gsp vip 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
Xswp5 bp5 gsp vip 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
Xswp4 bp4 gsp vip 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswp3 bp3 gsp vip 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswp2 bp2 gsp vip 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswp1 bp1 gsp vip 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswp0 bp0 gsp vip 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswn10 bn10 gsn vin 0 sg13_lv_nmos w=6u l=0.13u ng=1
Xswn9 bn9 gsn vin 0 sg13_lv_nmos w=3u l=0.13u ng=1
Xswn8 bn8 gsn vin 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
Xswn7 bn7 gsn vin 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
Xswn6 bn6 gsn vin 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
Xswn5 bn5 gsn vin 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
Xswn4 bn4 gsn vin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswn3 bn3 gsn vin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswn2 bn2 gsn vin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswn1 bn1 gsn vin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswn0 bn0 gsn vin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* device under test
Xdut bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ rhp8 rhp7 rhp6 rhp5 rhp4 rhp3 rhp2 rhp1 rhp0 rhn8 rhn7 rhn6 rhn5 rhn4 rhn3 rhn2 rhn1 rhn0
+ rlp8 rlp7 rlp6 rlp5 rlp4 rlp3 rlp2 rlp1 rlp0 rln8 rln7 rln6 rln5 rln4 rln3 rln2 rln1 rln0
+ drv_en smp_top pd tmp tmn thp thn tlp tln vcmt vref vdda vssa
+ cdac

* comparator inputs
Xltmp tmp 0 cparasitic c=20f
Xltmn tmn 0 cparasitic c=20f
Xlthp thp 0 cparasitic c=20f
Xlthn thn 0 cparasitic c=20f
Xltlp tlp 0 cparasitic c=20f
Xltln tln 0 cparasitic c=20f

* controls and codes, 150 ps edges
* precharge to 20 ns, sampling to 104.0 ns, ten conversion steps at 24 MHz, six test steps of 25 ns, power-down
* sampling ends as in the macro: the step-1 remainder codes change on the clock edge at 104.0 ns,
* smp_top falls over 400 ps from 104.4 ns as the sampler makes it at tt,
* then the switches and drv_en follow at the 200 ps minimum gaps
* power-down holds the step-f codes for 50 ns, then clears them as the sequencer does
* conversion Vm in h: 0, 256, 128, 192, 224, 208, 200, 204, 206, 205
* test steps: a p=256 n=512 remainders idle, b dp10 rises (p=768), c remainder step 1,
* d remainders idle, e remainder step 10, f p=769 n=511 (one LSB through the major carry of n)
Vdp10 dp10 0 PWL(0 {vdd} 521.367n {vdd} 521.517n 0 546.367n 0 546.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdp9 dp9 0 PWL(0 0 521.367n 0 521.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdp8 dp8 0 PWL(0 0 146.367n 0 146.517n {vdd} 188.033n {vdd} 188.183n 0)
Vdp7 dp7 0 PWL(0 0 188.033n 0 188.183n {vdd} 521.367n {vdd} 521.517n 0)
Vdp6 dp6 0 PWL(0 0 229.700n 0 229.850n {vdd} 521.367n {vdd} 521.517n 0)
Vdp5 dp5 0 PWL(0 0 271.367n 0 271.517n {vdd} 313.033n {vdd} 313.183n 0)
Vdp4 dp4 0 PWL(0 0 313.033n 0 313.183n {vdd} 354.700n {vdd} 354.850n 0)
Vdp3 dp3 0 PWL(0 0 354.700n 0 354.850n {vdd} 521.367n {vdd} 521.517n 0)
Vdp2 dp2 0 PWL(0 0 396.367n 0 396.517n {vdd} 521.367n {vdd} 521.517n 0)
Vdp1 dp1 0 PWL(0 0 438.033n 0 438.183n {vdd} 521.367n {vdd} 521.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdp0 dp0 0 0
Vdn10 dn10 0 PWL(0 {vdd} 146.367n {vdd} 146.517n 0 521.367n 0 521.517n {vdd} 646.367n {vdd} 646.517n 0)
Vdn9 dn9 0 PWL(0 0 146.367n 0 146.517n {vdd} 521.367n {vdd} 521.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn8 dn8 0 PWL(0 0 146.367n 0 146.517n {vdd} 521.367n {vdd} 521.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn7 dn7 0 PWL(0 0 188.033n 0 188.183n {vdd} 229.700n {vdd} 229.850n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn6 dn6 0 PWL(0 0 229.700n 0 229.850n {vdd} 271.367n {vdd} 271.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn5 dn5 0 PWL(0 0 271.367n 0 271.517n {vdd} 521.367n {vdd} 521.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn4 dn4 0 PWL(0 0 313.033n 0 313.183n {vdd} 521.367n {vdd} 521.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn3 dn3 0 PWL(0 0 354.700n 0 354.850n {vdd} 396.367n {vdd} 396.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn2 dn2 0 PWL(0 0 396.367n 0 396.517n {vdd} 438.033n {vdd} 438.183n 0 479.700n 0 479.850n {vdd} 521.367n {vdd} 521.517n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn1 dn1 0 PWL(0 0 438.033n 0 438.183n {vdd} 479.700n {vdd} 479.850n 0 646.367n 0 646.517n {vdd} 721.367n {vdd} 721.517n 0)
Vdn0 dn0 0 0
Vrhp8 rhp8 0 PWL(0 0 104.000n 0 104.150n {vdd} 146.367n {vdd} 146.517n 0 571.367n 0 571.517n {vdd} 596.367n {vdd} 596.517n 0)
Vrhp7 rhp7 0 PWL(0 0 146.367n 0 146.517n {vdd} 188.033n {vdd} 188.183n 0)
Vrhp6 rhp6 0 PWL(0 0 188.033n 0 188.183n {vdd} 229.700n {vdd} 229.850n 0)
Vrhp5 rhp5 0 PWL(0 0 229.700n 0 229.850n {vdd} 271.367n {vdd} 271.517n 0)
Vrhp4 rhp4 0 PWL(0 0 271.367n 0 271.517n {vdd} 313.033n {vdd} 313.183n 0)
Vrhp3 rhp3 0 PWL(0 0 313.033n 0 313.183n {vdd} 354.700n {vdd} 354.850n 0)
Vrhp2 rhp2 0 PWL(0 0 354.700n 0 354.850n {vdd} 396.367n {vdd} 396.517n 0)
Vrhp1 rhp1 0 PWL(0 0 396.367n 0 396.517n {vdd} 438.033n {vdd} 438.183n 0)
Vrhp0 rhp0 0 PWL(0 0 438.033n 0 438.183n {vdd} 521.367n {vdd} 521.517n 0 621.367n 0 621.517n {vdd} 721.367n {vdd} 721.517n 0)
Vrhn8 rhn8 0 PWL(0 0 104.000n 0 104.150n {vdd} 146.367n {vdd} 146.517n 0 571.367n 0 571.517n {vdd} 596.367n {vdd} 596.517n 0)
Vrhn7 rhn7 0 PWL(0 0 146.367n 0 146.517n {vdd} 188.033n {vdd} 188.183n 0)
Vrhn6 rhn6 0 PWL(0 0 188.033n 0 188.183n {vdd} 229.700n {vdd} 229.850n 0)
Vrhn5 rhn5 0 PWL(0 0 229.700n 0 229.850n {vdd} 271.367n {vdd} 271.517n 0)
Vrhn4 rhn4 0 PWL(0 0 271.367n 0 271.517n {vdd} 313.033n {vdd} 313.183n 0)
Vrhn3 rhn3 0 PWL(0 0 313.033n 0 313.183n {vdd} 354.700n {vdd} 354.850n 0)
Vrhn2 rhn2 0 PWL(0 0 354.700n 0 354.850n {vdd} 396.367n {vdd} 396.517n 0)
Vrhn1 rhn1 0 PWL(0 0 396.367n 0 396.517n {vdd} 438.033n {vdd} 438.183n 0)
Vrhn0 rhn0 0 PWL(0 0 438.033n 0 438.183n {vdd} 479.700n {vdd} 479.850n 0)
Vrlp8 rlp8 0 PWL(0 0 104.000n 0 104.150n {vdd} 146.367n {vdd} 146.517n 0 571.367n 0 571.517n {vdd} 596.367n {vdd} 596.517n 0)
Vrlp7 rlp7 0 PWL(0 0 146.367n 0 146.517n {vdd} 188.033n {vdd} 188.183n 0)
Vrlp6 rlp6 0 PWL(0 0 188.033n 0 188.183n {vdd} 229.700n {vdd} 229.850n 0)
Vrlp5 rlp5 0 PWL(0 0 229.700n 0 229.850n {vdd} 271.367n {vdd} 271.517n 0)
Vrlp4 rlp4 0 PWL(0 0 271.367n 0 271.517n {vdd} 313.033n {vdd} 313.183n 0)
Vrlp3 rlp3 0 PWL(0 0 313.033n 0 313.183n {vdd} 354.700n {vdd} 354.850n 0)
Vrlp2 rlp2 0 PWL(0 0 354.700n 0 354.850n {vdd} 396.367n {vdd} 396.517n 0)
Vrlp1 rlp1 0 PWL(0 0 396.367n 0 396.517n {vdd} 438.033n {vdd} 438.183n 0)
Vrlp0 rlp0 0 PWL(0 0 438.033n 0 438.183n {vdd} 521.367n {vdd} 521.517n 0 621.367n 0 621.517n {vdd} 721.367n {vdd} 721.517n 0)
Vrln8 rln8 0 PWL(0 0 104.000n 0 104.150n {vdd} 146.367n {vdd} 146.517n 0 571.367n 0 571.517n {vdd} 596.367n {vdd} 596.517n 0)
Vrln7 rln7 0 PWL(0 0 146.367n 0 146.517n {vdd} 188.033n {vdd} 188.183n 0)
Vrln6 rln6 0 PWL(0 0 188.033n 0 188.183n {vdd} 229.700n {vdd} 229.850n 0)
Vrln5 rln5 0 PWL(0 0 229.700n 0 229.850n {vdd} 271.367n {vdd} 271.517n 0)
Vrln4 rln4 0 PWL(0 0 271.367n 0 271.517n {vdd} 313.033n {vdd} 313.183n 0)
Vrln3 rln3 0 PWL(0 0 313.033n 0 313.183n {vdd} 354.700n {vdd} 354.850n 0)
Vrln2 rln2 0 PWL(0 0 354.700n 0 354.850n {vdd} 396.367n {vdd} 396.517n 0)
Vrln1 rln1 0 PWL(0 0 396.367n 0 396.517n {vdd} 438.033n {vdd} 438.183n 0)
Vrln0 rln0 0 PWL(0 0 438.033n 0 438.183n {vdd} 479.700n {vdd} 479.850n 0)
Vsmp_top smp_top 0 PWL(0 {vdd} 104.400n {vdd} 104.800n 0 671.367n 0 671.517n {vdd})
Vdrv_en drv_en 0 PWL(0 {vdd} 20.000n {vdd} 20.150n 0 104.955n 0 105.105n {vdd} 671.367n {vdd} 671.517n 0)
Vsmp_in smp_in 0 PWL(0 0 20.500n 0 20.650n {vdd} 104.750n {vdd} 104.900n 0)
Vpd pd 0 PWL(0 0 671.367n 0 671.517n {vdd})

.control
set num_threads=1
save v(tmp) v(tmn) v(thp) v(thn) v(tlp) v(tln) v(vcmt) v(vdda) v(vref_s) i(vvref) i(vvdda)
save v(bp10) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bn10) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0)
save v(xdut.qhp8) v(xdut.qhp7) v(xdut.qhp6) v(xdut.qhp5) v(xdut.qhp4) v(xdut.qhp3) v(xdut.qhp2) v(xdut.qhp1) v(xdut.qhp0) v(xdut.qhn8) v(xdut.qhn7) v(xdut.qhn6) v(xdut.qhn5) v(xdut.qhn4) v(xdut.qhn3) v(xdut.qhn2) v(xdut.qhn1) v(xdut.qhn0) v(xdut.qlp8) v(xdut.qlp7) v(xdut.qlp6) v(xdut.qlp5) v(xdut.qlp4) v(xdut.qlp3) v(xdut.qlp2) v(xdut.qlp1) v(xdut.qlp0) v(xdut.qln8) v(xdut.qln7) v(xdut.qln6) v(xdut.qln5) v(xdut.qln4) v(xdut.qln3) v(xdut.qln2) v(xdut.qln1) v(xdut.qln0)
tran 0.5n 761.367n

* top plates at the end of sampling
meas tran tmp_s find v(tmp) at=103.800n
meas tran tmn_s find v(tmn) at=103.800n
meas tran thp_s find v(thp) at=103.800n
meas tran thn_s find v(thn) at=103.800n
meas tran tlp_s find v(tlp) at=103.800n
meas tran tln_s find v(tln) at=103.800n
meas tran vcmt_s find v(vcmt) at=103.800n
let dm = abs(tmp_s - tmn_s)
let dh = abs(thp_s - thn_s)
let dl = abs(tlp_s - tln_s)
let top_diff_uv = 1e6 * max(max(dm, dh), dl)
let em = abs((tmp_s + tmn_s) / 2 - vcmt_s)
let eh = abs((thp_s + thn_s) / 2 - vcmt_s)
let el = abs((tlp_s + tln_s) / 2 - vcmt_s)
let top_cm_err_mv = 1e3 * max(max(em, eh), el)

* MSB step a to b, only dp10 rises: alpha and time constant
meas tran tmp_a find v(tmp) at=545.367n
meas tran thp_a find v(thp) at=545.367n
meas tran tlp_a find v(tlp) at=545.367n
meas tran bp10_a find v(bp10) at=545.367n
meas tran bp9_a find v(bp9) at=545.367n
meas tran tmp_b find v(tmp) at=570.367n
meas tran thp_b find v(thp) at=570.367n
meas tran tlp_b find v(tlp) at=570.367n
meas tran bp10_b find v(bp10) at=570.367n
meas tran bp9_b find v(bp9) at=570.367n
let dvdac = (512 * (bp10_b - bp10_a) + 256 * (bp9_b - bp9_a)) / 1024
let alpha_mid = (tmp_b - tmp_a) / dvdac
let alpha_outer = (thp_b - thp_a) / dvdac
let alpha_lo = (tlp_b - tlp_a) / dvdac
* the mid copy has no remainder, so its codes rest for 100 ns after the step and its level at the end
* of them is the settled one even where the end of step b is not
meas tran tmp_f find v(tmp) at=645.367n
let tmp_63 = tmp_a + 0.632 * (tmp_f - tmp_a)
let tmp_95 = tmp_a + 0.950 * (tmp_f - tmp_a)
meas tran tmp_t63 when v(tmp)=$&tmp_63 td=546.367n rise=1
meas tran tmp_t95 when v(tmp)=$&tmp_95 td=546.367n rise=1
let thp_63 = thp_a + 0.632 * (thp_b - thp_a)
let thp_95 = thp_a + 0.950 * (thp_b - thp_a)
meas tran thp_t63 when v(thp)=$&thp_63 td=546.367n rise=1
meas tran thp_t95 when v(thp)=$&thp_95 td=546.367n rise=1
let tau_mid = (tmp_t95 - tmp_t63) / 2
let tau_outer = (thp_t95 - thp_t63) / 2
let tau_fit_ns = 1e9 * max(tau_mid, tau_outer)

* what is left of the MSB driver's step at the decision, half a clock period after the code changes,
* as a first-order time constant: it rules where the rise is slow to start or far from first order;
* below exp(-9) of the step it is only simulation noise
meas tran vref_d find v(vref_s) at=567.200n
meas tran bp10_d find v(bp10) at=567.200n
let left_d = abs(vref_d - bp10_d) / abs(vref_d - bp10_a)
let tau_decision_ns = 0
if left_d > 1.234e-4
  let tau_decision_ns = 20.833 / ln(1 / left_d)
end
let tau_ns = max(tau_fit_ns, tau_decision_ns)

* differential top plates at the ends of the test steps
meas tran tmp_a find v(tmp) at=545.367n
meas tran tmn_a find v(tmn) at=545.367n
let dm_a = tmn_a - tmp_a
meas tran thp_a find v(thp) at=545.367n
meas tran thn_a find v(thn) at=545.367n
let dh_a = thn_a - thp_a
meas tran tlp_a find v(tlp) at=545.367n
meas tran tln_a find v(tln) at=545.367n
let dl_a = tln_a - tlp_a
meas tran tmp_b find v(tmp) at=570.367n
meas tran tmn_b find v(tmn) at=570.367n
let dm_b = tmn_b - tmp_b
meas tran thp_b find v(thp) at=570.367n
meas tran thn_b find v(thn) at=570.367n
let dh_b = thn_b - thp_b
meas tran tlp_b find v(tlp) at=570.367n
meas tran tln_b find v(tln) at=570.367n
let dl_b = tln_b - tlp_b
meas tran tmp_c find v(tmp) at=595.367n
meas tran tmn_c find v(tmn) at=595.367n
let dm_c = tmn_c - tmp_c
meas tran thp_c find v(thp) at=595.367n
meas tran thn_c find v(thn) at=595.367n
let dh_c = thn_c - thp_c
meas tran tlp_c find v(tlp) at=595.367n
meas tran tln_c find v(tln) at=595.367n
let dl_c = tln_c - tlp_c
meas tran tmp_d find v(tmp) at=620.367n
meas tran tmn_d find v(tmn) at=620.367n
let dm_d = tmn_d - tmp_d
meas tran thp_d find v(thp) at=620.367n
meas tran thn_d find v(thn) at=620.367n
let dh_d = thn_d - thp_d
meas tran tlp_d find v(tlp) at=620.367n
meas tran tln_d find v(tln) at=620.367n
let dl_d = tln_d - tlp_d
meas tran tmp_e find v(tmp) at=645.367n
meas tran tmn_e find v(tmn) at=645.367n
let dm_e = tmn_e - tmp_e
meas tran thp_e find v(thp) at=645.367n
meas tran thn_e find v(thn) at=645.367n
let dh_e = thn_e - thp_e
meas tran tlp_e find v(tlp) at=645.367n
meas tran tln_e find v(tln) at=645.367n
let dl_e = tln_e - tlp_e
meas tran tmp_f find v(tmp) at=670.367n
meas tran tmn_f find v(tmn) at=670.367n
let dm_f = tmn_f - tmp_f
meas tran thp_f find v(thp) at=670.367n
meas tran thn_f find v(thn) at=670.367n
let dh_f = thn_f - thp_f
meas tran tlp_f find v(tlp) at=670.367n
meas tran tln_f find v(tln) at=670.367n
let dl_f = tln_f - tlp_f

* remainder flips and one main LSB, as threshold shifts at the input
let rem_step1_hi_mv = -1e3 * (dh_c - dh_b) / alpha_outer
let rem_step1_lo_mv = -1e3 * (dl_c - dl_b) / alpha_lo
let rem_step10_hi_mv = -1e3 * (dh_e - dh_d) / alpha_outer
let rem_step10_lo_mv = -1e3 * (dl_e - dl_d) / alpha_lo
let lsb_mv = -1e3 * (dm_f - dm_e) / alpha_mid
let lsb_outer_mv = -1e3 * (dh_f - dh_e) / alpha_outer

* conversion steps: common mode after step 1, copies against the middle after steps 2 and 9
meas tran tmp_1 find v(tmp) at=145.367n
meas tran tmn_1 find v(tmn) at=145.367n
meas tran thp_1 find v(thp) at=145.367n
meas tran thn_1 find v(thn) at=145.367n
meas tran tlp_1 find v(tlp) at=145.367n
meas tran tln_1 find v(tln) at=145.367n
meas tran tmp_2 find v(tmp) at=187.033n
meas tran tmn_2 find v(tmn) at=187.033n
meas tran thp_2 find v(thp) at=187.033n
meas tran thn_2 find v(thn) at=187.033n
meas tran tlp_2 find v(tlp) at=187.033n
meas tran tln_2 find v(tln) at=187.033n
meas tran tmp_9 find v(tmp) at=478.700n
meas tran tmn_9 find v(tmn) at=478.700n
meas tran thp_9 find v(thp) at=478.700n
meas tran thn_9 find v(thn) at=478.700n
meas tran tlp_9 find v(tlp) at=478.700n
meas tran tln_9 find v(tln) at=478.700n
let vcm_top_v = (tmp_1 + tmn_1) / 2
let vcm_top_outer_v = (thp_1 + thn_1) / 2
let h = 1 / 1024
let xm_2 = (tmn_2 - tmp_2) / alpha_mid
let xh_2 = (thn_2 - thp_2) / alpha_outer
let xl_2 = (tln_2 - tlp_2) / alpha_lo
let copy_hi_2_lsb = (xm_2 - xh_2 - 256 * h) / (2 * h)
let copy_lo_2_lsb = (xl_2 - xm_2 - 256 * h) / (2 * h)
let xm_9 = (tmn_9 - tmp_9) / alpha_mid
let xh_9 = (thn_9 - thp_9) / alpha_outer
let xl_9 = (tln_9 - tlp_9) / alpha_lo
let copy_hi_9_lsb = (xm_9 - xh_9 - 2 * h) / (2 * h)
let copy_lo_9_lsb = (xl_9 - xm_9 - 2 * h) / (2 * h)
let copy_error_lsb = max(max(abs(copy_hi_2_lsb), abs(copy_lo_2_lsb)), max(abs(copy_hi_9_lsb), abs(copy_lo_9_lsb)))

* step-1 remainder shift of the outer copies, whose code changed before smp_top fell
let xm_1 = (tmn_1 - tmp_1) / alpha_mid
let xh_1 = (thn_1 - thp_1) / alpha_outer
let xl_1 = (tln_1 - tlp_1) / alpha_lo
let rem_loss_hi_h = 512 - (xm_1 - xh_1) / h
let rem_loss_lo_h = 512 - (xl_1 - xm_1) / h
let rem_loss_h = max(abs(rem_loss_hi_h), abs(rem_loss_lo_h))

* supply and reference over the ten steps, scaled to 2 MS/s
meas tran ivref_avg avg i(vvref) from=104.000n to=521.367n
meas tran ivdda_avg avg i(vvdda) from=104.000n to=521.367n
meas tran vdd_v find v(vdda) at=104.000n
let i_vref_ua = -1e6 * ivref_avg
let i_vdda_ua = -1e6 * ivdda_avg
let dac_power_uw = (i_vref_ua * 1.0 + i_vdda_ua * vdd_v) * 417.367e-9 * 2e6

* power-down leakage from vdda and vref, codes cleared
meas tran ipd_ref avg i(vvref) from=731.367n to=761.367n
meas tran ipd_dda avg i(vvdda) from=731.367n to=761.367n
let pd_leak_na = -1e9 * (ipd_ref + ipd_dda)

* power-down levels: bottom-plate and remainder nets with the codes held and cleared, top plates on vcmt
let pd_node = 0
foreach node bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 xdut.qhp8 xdut.qhp7 xdut.qhp6 xdut.qhp5 xdut.qhp4 xdut.qhp3 xdut.qhp2 xdut.qhp1 xdut.qhp0 xdut.qhn8 xdut.qhn7 xdut.qhn6 xdut.qhn5 xdut.qhn4 xdut.qhn3 xdut.qhn2 xdut.qhn1 xdut.qhn0 xdut.qlp8 xdut.qlp7 xdut.qlp6 xdut.qlp5 xdut.qlp4 xdut.qlp3 xdut.qlp2 xdut.qlp1 xdut.qlp0 xdut.qln8 xdut.qln7 xdut.qln6 xdut.qln5 xdut.qln4 xdut.qln3 xdut.qln2 xdut.qln1 xdut.qln0
  meas tran node_held find v($node) at=721.367n
  meas tran node_clear find v($node) at=761.367n
  let pd_node = max(pd_node, max(abs(node_held), abs(node_clear)))
end
let pd_node_mv = 1e3 * pd_node
meas tran vcmt_pd find v(vcmt) at=761.367n
let pd_top = 0
foreach node tmp tmn thp thn tlp tln
  meas tran top_pd find v($node) at=761.367n
  let pd_top = max(pd_top, abs(top_pd - vcmt_pd))
end
let pd_top_mv = 1e3 * pd_top
let pd_vcmt_mv = 1e3 * vcmt_pd

echo "tau_ns = $&tau_ns"
echo "tau_fit_ns = $&tau_fit_ns"
echo "tau_decision_ns = $&tau_decision_ns"
echo "alpha_mid = $&alpha_mid"
echo "alpha_outer = $&alpha_outer"
echo "alpha_lo = $&alpha_lo"
echo "vcm_top_v = $&vcm_top_v"
echo "vcm_top_outer_v = $&vcm_top_outer_v"
echo "rem_step1_hi_mv = $&rem_step1_hi_mv"
echo "rem_step1_lo_mv = $&rem_step1_lo_mv"
echo "rem_step10_hi_mv = $&rem_step10_hi_mv"
echo "rem_step10_lo_mv = $&rem_step10_lo_mv"
echo "lsb_mv = $&lsb_mv"
echo "lsb_outer_mv = $&lsb_outer_mv"
echo "copy_hi_2_lsb = $&copy_hi_2_lsb"
echo "copy_lo_2_lsb = $&copy_lo_2_lsb"
echo "copy_hi_9_lsb = $&copy_hi_9_lsb"
echo "copy_lo_9_lsb = $&copy_lo_9_lsb"
echo "copy_error_lsb = $&copy_error_lsb"
echo "rem_loss_hi_h = $&rem_loss_hi_h"
echo "rem_loss_lo_h = $&rem_loss_lo_h"
echo "rem_loss_h = $&rem_loss_h"
echo "top_diff_uv = $&top_diff_uv"
echo "top_cm_err_mv = $&top_cm_err_mv"
echo "i_vref_ua = $&i_vref_ua"
echo "i_vdda_ua = $&i_vdda_ua"
echo "dac_power_uw = $&dac_power_uw"
echo "pd_leak_na = $&pd_leak_na"
echo "pd_node_mv = $&pd_node_mv"
echo "pd_top_mv = $&pd_top_mv"
echo "pd_vcmt_mv = $&pd_vcmt_mv"
.endc

.end
