Livtri power-down current: whole circuit held in power-down, clock stopped
.include $ROOT/spice/sampler.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/comparators.sp
.include $ROOT/spice/livtri.sp
.options method=gear reltol=1e-4
.param period={1/24e6}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 50
rclk clk_source clk 50
vrst rst_n 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 6n 0 6.15n {vdd})
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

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
vinp vinp_source 0 0.5
vinn vinn_source 0 0.5
vclk clk_source 0 0
vpd pd 0 {vdd}

xadc vinp vinn vref vdda 0 vddd 0 clk rst_n pd trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0 trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready livtri

.tran 1n 600n
.control
set num_threads=1
save vdda#branch vvref#branch
run
meas tran i_vdda avg vdda#branch from=300n to=600n
meas tran i_vref avg vvref#branch from=300n to=600n
let total = (abs(i_vdda) + abs(i_vref)) * 1e6
let vdda_na = abs(i_vdda) * 1e9
let vref_na = abs(i_vref) * 1e9
echo "current_ua = $&total"
echo "vdda_na = $&vdda_na"
echo "vref_na = $&vref_na"
.endc
.end
