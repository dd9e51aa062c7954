Livtri bias: start-up after a slow supply ramp and after power-down release
.param tramp=20u
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vvref vref_src 0 pwl(0 0 {tramp} {vref})
rvref vref_src vref 50
* pd: low through the ramp, high 30u..34u, released at 34u
vpd pd 0 pwl(0 0 30u 0 30.15n 0 30.00015u {vdd} 34u {vdd} 34.00015u 0)
* wake: eight 24 MHz cycles after the release
vwake wake 0 pwl(0 0 34.02u 0 34.02015u {vdd} 34.353u {vdd} 34.35315u 0)

xbias nbias vcmt pd wake vref vdda 0 bias

* one mirror unit as the probe, three preamp tails as the load
vtail tdrain 0 0.4
xtail tdrain nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vload ldrain 0 0.4
xload ldrain nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=12
* top plates on vcmt during wake
xtop vcmt 0 cap_cmim w=1.15u l=1.15u m=8200

.tran 5n 35u
.control
set num_threads=1
save vcmt nbias vtail#branch vdda#branch vvref#branch
run
meas tran i_ramp avg vtail#branch from=28u to=29.9u
meas tran i_pd avg vtail#branch from=33u to=33.9u
meas tran i_release avg vtail#branch from=34.8u to=35u
meas tran vcmt_steady avg vcmt from=28u to=29.9u
meas tran vcmt_wake find vcmt at=34.32u
meas tran vcmt_end find vcmt at=35u
let startup = min(abs(i_ramp), abs(i_release)) * 1e6
let pd_na = abs(i_pd) * 1e9
let err_wake = abs(vcmt_wake - vcmt_steady) * 1e3
echo "startup_ua = $&startup"
echo "unit_pd_na = $&pd_na"
echo "vcmt_v = $&vcmt_steady"
echo "vcmt_wake_error_mv = $&err_wake"
.endc
.end
