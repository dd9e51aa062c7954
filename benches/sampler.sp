Livtri sampler bench: bootstrap Ron, phase gaps, settling, power and power-down leakage

.include $ROOT/spice/sampler.sp

.param vcmt=0.65

* the direct Newton step of the operating point wanders off on the floating bottom plates, so start from gmin stepping
.option noopiter

* supplies, with the Ron test bank on its own supply
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vddr vddr 0 {vdd}
Vhalf half 0 {vdd/2}

* sources through 1 kOhm: -1.0 V differential for the first sample, +1.0 V for the second
Vsrcp srcp 0 pwl(0 0 350n 0 351n 1.0)
Vsrcn srcn 0 pwl(0 1.0 350n 1.0 351n 0)
Rsrcp srcp vinp 1k
Rsrcn srcn vinn 1k

* controls with 150 ps edges: power-down, wake, then two samples 500 ns apart
Vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.15n 0)
Vwake wake 0 pwl(0 0 100n 0 100.15n {vdd} 200n {vdd} 200.15n 0)
Vsmp smp 0 pwl(0 0 200n 0 200.15n {vdd} 283n {vdd} 283.15n 0 700n 0 700.15n {vdd} 783n {vdd} 783.15n 0)

Xdut vinp vinn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp wake smp_top drv_en pd vdda vssa sampler

* cdac load: three copies per bottom plate, top plates held at vcmt through a top-switch stand-in
Xcp10 bp10 tp cap_cmim w=1.15u l=1.15u m=1536
Xcp9 bp9 tp cap_cmim w=1.15u l=1.15u m=768
Xcp8 bp8 tp cap_cmim w=1.15u l=1.15u m=384
Xcp7 bp7 tp cap_cmim w=1.15u l=1.15u m=192
Xcp6 bp6 tp cap_cmim w=1.15u l=1.15u m=96
Xcp5 bp5 tp cap_cmim w=1.15u l=1.15u m=48
Xcp4 bp4 tp cap_cmim w=1.15u l=1.15u m=24
Xcp3 bp3 tp cap_cmim w=1.15u l=1.15u m=12
Xcp2 bp2 tp cap_cmim w=1.15u l=1.15u m=6
Xcp1 bp1 tp cap_cmim w=1.15u l=1.15u m=3
Xcp0 bp0 tp cap_cmim w=1.15u l=1.15u m=3
Xcn10 bn10 tn cap_cmim w=1.15u l=1.15u m=1536
Xcn9 bn9 tn cap_cmim w=1.15u l=1.15u m=768
Xcn8 bn8 tn cap_cmim w=1.15u l=1.15u m=384
Xcn7 bn7 tn cap_cmim w=1.15u l=1.15u m=192
Xcn6 bn6 tn cap_cmim w=1.15u l=1.15u m=96
Xcn5 bn5 tn cap_cmim w=1.15u l=1.15u m=48
Xcn4 bn4 tn cap_cmim w=1.15u l=1.15u m=24
Xcn3 bn3 tn cap_cmim w=1.15u l=1.15u m=12
Xcn2 bn2 tn cap_cmim w=1.15u l=1.15u m=6
Xcn1 bn1 tn cap_cmim w=1.15u l=1.15u m=3
Xcn0 bn0 tn cap_cmim w=1.15u l=1.15u m=3
Vcmt cmt 0 {vcmt}
Rtp tp cmt 20
Rtn tn cmt 20

* the bottom plates float in power-down; these switches stand in for the drivers' leakage
* there and give the operating point a DC path, and open when pd falls
.model pdhold sw vt={vdd/2} vh=0.05 ron=1meg roff=1e14
Sholdp10 bp10 cmt pd 0 pdhold
Sholdp9 bp9 cmt pd 0 pdhold
Sholdp8 bp8 cmt pd 0 pdhold
Sholdp7 bp7 cmt pd 0 pdhold
Sholdp6 bp6 cmt pd 0 pdhold
Sholdp5 bp5 cmt pd 0 pdhold
Sholdp4 bp4 cmt pd 0 pdhold
Sholdp3 bp3 cmt pd 0 pdhold
Sholdp2 bp2 cmt pd 0 pdhold
Sholdp1 bp1 cmt pd 0 pdhold
Sholdp0 bp0 cmt pd 0 pdhold
Sholdn10 bn10 cmt pd 0 pdhold
Sholdn9 bn9 cmt pd 0 pdhold
Sholdn8 bn8 cmt pd 0 pdhold
Sholdn7 bn7 cmt pd 0 pdhold
Sholdn6 bn6 cmt pd 0 pdhold
Sholdn5 bn5 cmt pd 0 pdhold
Sholdn4 bn4 cmt pd 0 pdhold
Sholdn3 bn3 cmt pd 0 pdhold
Sholdn2 bn2 cmt pd 0 pdhold
Sholdn1 bn1 cmt pd 0 pdhold
Sholdn0 bn0 cmt pd 0 pdhold

* gate loads of the top switches and drivers, about 100 fF each
Xgtop vssa smp_top vssa vssa sg13_lv_nmos w=10u l=1u ng=1 m=1
Xgdrv vssa drv_en vssa vssa sg13_lv_nmos w=10u l=1u ng=1 m=1

* Ron test: a second sampler held on, its bottom plates shorted per side and fed 0.5 mA,
* while an ideal input ramps over 0 to 1.0 V within one sampling window
Vtp vtp 0 pwl(0 0 30n 0 100n 1.0)
Vtn vtn 0 pwl(0 0 30n 0 100n 1.0)
Vsmpr smpr 0 pwl(0 0 20n 0 20.15n {vdd} 105n {vdd} 105.15n 0)
Xron vtp vtn btp btp btp btp btp btp btp btp btp btp btp
+ btn btn btn btn btn btn btn btn btn btn btn smpr 0 rtop rdrv 0 vddr vssa sampler
Itp 0 btp pwl(0 0 25n 0 26n 0.5m 104n 0.5m 105n 0)
Itn 0 btn pwl(0 0 25n 0 26n 0.5m 104n 0.5m 105n 0)
Rbtp btp 0 1meg
Rbtn btn 0 1meg
Bronp ronp 0 v=(v(btp)-v(vtp))/0.5m
Bronn ronn 0 v=(v(btn)-v(vtn))/0.5m

* boosted gate overdrive of the main bank
Bovp ovp 0 v=v(xdut.xbootp.gate)-v(vinp)
Bovn ovn 0 v=v(xdut.xbootn.gate)-v(vinn)
Bgp gp 0 v=v(xdut.xbootp.gate)
Bgn gn 0 v=v(xdut.xbootn.gate)
Bcasp casp 0 v=v(xdut.xbootp.gate)-v(xdut.xbootp.mid)
Bcasn casn 0 v=v(xdut.xbootn.gate)-v(xdut.xbootn.mid)
Bvd vd 0 v=v(bp10)-v(bn10)
Berr10 err10 0 v=(v(srcp)-v(srcn))-(v(bp10)-v(bn10))
Berr0 err0 0 v=(v(srcp)-v(srcn))-(v(bp0)-v(bn0))

.control
set num_threads=1
save casp casn vdda half smp_top drv_en vinp vinn ronp ronn ovp ovn gp gn vd err10 err0 vdd#branch
tran 0.5n 820n

* input switch Ron, worst over the ramp
meas tran ronp_max max v(ronp) from=31n to=100n
meas tran ronn_max max v(ronn) from=31n to=100n
let ron_ohm = max(ronp_max, ronn_max)

* the switch counts as off below vin + 0.6 V for the first gap (highest Vth seen, ss -40 C at vin = 1.0 V)
* and below vin + 0.25 V for the second (lowest, ff 85 C at vin = 0), so both gaps are worst-case
meas tran ttop1 when v(smp_top)=v(half) fall=1 td=280n
meas tran tpe1 when v(ovp)=0.6 fall=1 td=280n
meas tran tne1 when v(ovn)=0.6 fall=1 td=280n
meas tran tpl1 when v(ovp)=0.25 fall=1 td=280n
meas tran tnl1 when v(ovn)=0.25 fall=1 td=280n
meas tran tdrv1 when v(drv_en)=v(half) rise=1 td=280n
meas tran ttop2 when v(smp_top)=v(half) fall=1 td=780n
meas tran tpe2 when v(ovp)=0.6 fall=1 td=780n
meas tran tne2 when v(ovn)=0.6 fall=1 td=780n
meas tran tpl2 when v(ovp)=0.25 fall=1 td=780n
meas tran tnl2 when v(ovn)=0.25 fall=1 td=780n
meas tran tdrv2 when v(drv_en)=v(half) rise=1 td=780n
let gap_top_in1 = min(tpe1, tne1) - ttop1
let gap_top_in2 = min(tpe2, tne2) - ttop2
let gap_in_drv1 = tdrv1 - max(tpl1, tnl1)
let gap_in_drv2 = tdrv2 - max(tpl2, tnl2)
let gap_top_in_ps = min(gap_top_in1, gap_top_in2) * 1e12
let gap_in_drv_ps = min(gap_in_drv1, gap_in_drv2) * 1e12

* closing order at the start of the second sample: drv_en low before the gates reach vin + 0.25 V
meas tran tdrvoff when v(drv_en)=v(half) fall=1 td=695n
meas tran tpon when v(ovp)=0.25 rise=1 td=695n
meas tran tnon when v(ovn)=0.25 rise=1 td=695n
let gap_drv_in_ps = (min(tpon, tnon) - tdrvoff) * 1e12

* settling of the +-1.0 V full-scale step in the second sample, from 10 % to 1 % error
meas tran t10 when v(vd)=0.8 rise=1 td=700n
meas tran t01 when v(vd)=0.98 rise=1 td=700n
let tau_ns = (t01 - t10) / ln(10) * 1e9
let c_in_pf = tau_ns * 1e3 / (1000 + ron_ohm)
meas tran e10 find v(err10) at=783n
meas tran e0 find v(err0) at=783n
let track_error_mv = max(abs(e10), abs(e0)) * 1e3

* supply: one 2 MS/s period with every edge once, and power-down
meas tran idd_avg avg vdd#branch from=250n to=750n
meas tran ipd_avg avg vdd#branch from=20n to=95n
meas tran vdd_v avg v(vdda) from=20n to=95n
let power_uw = -idd_avg * vdd_v * 1e6
let pd_leak_na = -ipd_avg * 1e9

* levels: gates in power-down and wake, boost at the end of the second sample
meas tran gate_pd max v(gp) from=10n to=99n
meas tran gate_pdn max v(gn) from=10n to=99n
meas tran gate_wake max v(gp) from=110n to=199n
meas tran gate_waken max v(gn) from=110n to=199n
meas tran top_pd max v(smp_top) from=10n to=99n
meas tran drv_pd max v(drv_en) from=10n to=99n
meas tran top_wake min v(smp_top) from=110n to=199n
meas tran drv_wake min v(drv_en) from=110n to=199n
meas tran boost_lo find v(ovn) at=780n
meas tran boost_hi find v(ovp) at=780n
let pd_gate_mv = max(gate_pd, gate_pdn) * 1e3
let wake_gate_mv = max(gate_wake, gate_waken) * 1e3
let boost_min_v = min(boost_lo, boost_hi)
meas tran gpeak max v(gp) from=100n to=820n
meas tran gpeakn max v(gn) from=100n to=820n
meas tran caspeak max v(casp) from=100n to=820n
meas tran caspeakn max v(casn) from=100n to=820n
let gate_peak_v = max(gpeak, gpeakn)
let cascode_vds_v = max(caspeak, caspeakn)

echo "ron_ohm = $&ron_ohm"
echo "gap_top_in_ps = $&gap_top_in_ps"
echo "gap_in_drv_ps = $&gap_in_drv_ps"
echo "gap_drv_in_ps = $&gap_drv_in_ps"
echo "tau_ns = $&tau_ns"
echo "c_in_pf = $&c_in_pf"
echo "track_error_mv = $&track_error_mv"
echo "power_uw = $&power_uw"
echo "pd_leak_na = $&pd_leak_na"
echo "pd_gate_mv = $&pd_gate_mv"
echo "wake_gate_mv = $&wake_gate_mv"
echo "pd_smp_top_v = $&top_pd"
echo "pd_drv_en_v = $&drv_pd"
echo "wake_smp_top_v = $&top_wake"
echo "wake_drv_en_v = $&drv_wake"
echo "boost_min_v = $&boost_min_v"
echo "gate_peak_v = $&gate_peak_v"
echo "cascode_vds_v = $&cascode_vds_v"
rusage time
.endc
.end
