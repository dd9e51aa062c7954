Livtri wake-up: power-down release, then two conversions of the centre of code 640
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/comparators.sp
.include $ROOT/spice/livtri.sp
* integration as in the convert deck (livtri/top.py)
.options method=trap reltol=2e-4
.param period={1/24e6}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 50
rclk clk_source clk 50
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* trims at the neutral code 16
vtrim_hi0 trim_hi0 0 {0}
vtrim_hi1 trim_hi1 0 {0}
vtrim_hi2 trim_hi2 0 {0}
vtrim_hi3 trim_hi3 0 {0}
vtrim_hi4 trim_hi4 0 {vdd}
vtrim_mid0 trim_mid0 0 {0}
vtrim_mid1 trim_mid1 0 {0}
vtrim_mid2 trim_mid2 0 {0}
vtrim_mid3 trim_mid3 0 {0}
vtrim_mid4 trim_mid4 0 {vdd}
vtrim_lo0 trim_lo0 0 {0}
vtrim_lo1 trim_lo1 0 {0}
vtrim_lo2 trim_lo2 0 {0}
vtrim_lo3 trim_lo3 0 {0}
vtrim_lo4 trim_lo4 0 {vdd}

* centre of code 640: (2 * 640 - 1024 + 1) h
vinp vinp_source 0 {0.5 + 257 * 0.5 / 1024}
vinn vinn_source 0 {0.5 - 257 * 0.5 / 1024}

* start in power-down with reset asserted and the clock stopped, as in use; reset is released
* first, then pd, and the clock starts with the release
.param release=100n
vrst rst_n 0 pwl(0 0 5n 0 5.15n {vdd})
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release + 150p} 0)
vclk clk_source 0 pulse(0 {vdd} {release + period / 2 - 0.25n} 0.5n 0.5n {period / 2 - 0.5n} {period})

xadc vinp vinn vref vdda 0 vddd 0 clk rst_n pd trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0 trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready livtri

* the end-of-sampling interlock is a loop of ten inversions: starting it at its power-down level
* lets gmin stepping reach the operating point at every corner
.nodeset v(xadc.drv_en)=0

.tran 2n {release + 35.3 * period}
.control
set num_threads=1
save xadc.smp xadc.tmp xadc.tmn xadc.vcmt xadc.nbias xadc.c_hi xadc.c_mid xadc.c_lo valid pd ready
run

* waveforms for the datasheet's wake-up plot, in the run folder
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt v(pd) v(xadc.nbias) v(xadc.vcmt) v(xadc.smp) v(xadc.tmp) v(xadc.tmn) v(ready) v(valid)
meas tran latch_hi_0 find v(xadc.c_hi) at=0
meas tran latch_mid_0 find v(xadc.c_mid) at=0
meas tran latch_lo_0 find v(xadc.c_lo) at=0
let release = 100e-9
meas tran sampling_start when v(xadc.smp)=0.6 rise=1
meas tran sampling_end when v(xadc.smp)=0.6 fall=1
meas tran tmp_end find v(xadc.tmp) at=sampling_end
meas tran tmn_end find v(xadc.tmn) at=sampling_end
meas tran vcmt_end find v(xadc.vcmt) at=sampling_end
meas tran vcmt_late find v(xadc.vcmt) when v(xadc.smp)=0.6 fall=2
let cm = (tmp_end + tmn_end) / 2
let wake_ns = (sampling_start - release) * 1e9
echo "vcm_top_first_v = $&cm"
echo "vcmt_first_v = $&vcmt_end"
echo "vcmt_second_v = $&vcmt_late"
echo "first_sampling_ns = $&wake_ns"
echo "release_ns = $&release"
.endc
.end
