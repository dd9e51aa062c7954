Livtri comparator bench
* Preamp gain, offset and trim from DC sweeps, headroom from .op at both input CM ends,
* decisions and decision time for +-0.4 mV, and supply current from a transient.

.include $ROOT/spice/comparator.sp

.param code=16 vcm=0.65 tclk=41.667n
.param vd=0.4m

* supplies and bias stand-in
Vdd vdda 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 50
Vbias vbias 0 {vdd}
Ibias vbias nbias 5u
Xnref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1

* inputs from the DAC top plates, the p side carries the differential
Vcm cm 0 {vcm}
Vp ipx cm dc 0 ac 1 pwl(0 {-vd} 41.5n {-vd} 42n {vd} 83.2n {vd} 83.7n {-vd})
Rp ipx inp 2k
Rn cm inn 2k
Xcp inp 0 cparasitic c=0.5p
Xcn inn 0 cparasitic c=0.5p

* clock, high (reset) until the first falling edge
Vclk clks 0 pulse({vdd} 0 {tclk/2-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Rclk clks clk 50

* static trim code and power-down
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vpd pd 0 0

Xdut inp inn clk t4 t3 t2 t1 t0 out nbias pd vref vdda 0 comparator
Xload out 0 cparasitic c=10f

.control
set num_threads=1

* preamp offset and gain at code 16
dc vp -16m 16m 0.05m
let vod = v(xdut.pp) - v(xdut.pn)
meas dc offset16 when vod=0
meas dc vop find vod at=1m
meas dc von find vod at=-1m
let gain = (vop - von) / 2m
let gain_db = db(gain)
let offset_raw_mv = offset16 * 1e3
print gain gain_db offset_raw_mv

* trim step and range, threshold at each code
foreach c 15 17 0 31
  alterparam code=$c
  reset
  dc vp -16m 16m 0.05m
  meas dc threshold when v(xdut.pp)=v(xdut.pn)
  set off$c = "$&threshold"
end
let trim_step_mv = ($off17 - $off15) / 2 * 1e3
let trim_min_mv = $off0 * 1e3
let trim_max_mv = $off31 * 1e3
let trim_sign = (trim_step_mv gt 0) - (trim_step_mv lt 0)
print trim_step_mv trim_min_mv trim_max_mv trim_sign

* preamp bandwidth, referred to the preamp pins
alterparam code=16
reset
ac dec 20 1e5 1e10
let avd = db((v(xdut.pp) - v(xdut.pn)) / (v(inp) - v(inn)))
let a3 = avd[0] - 3
meas ac f3db when avd=a3
let tau_ns = 1e9 / (2 * pi * f3db)
print tau_ns

* headroom at both ends of the input common mode
set mtail = 1e3
set mpair = 1e3
foreach cmv 0.60 0.70
  alterparam vcm=$cmv
  reset
  op
  let vtail = v(xdut.xpre.tail)
  let mt = 1e3 * (vtail - @n.xdut.xpre.xm3.nsg13_lv_nmos[vdss])
  let m1 = 1e3 * (v(xdut.pn) - vtail - @n.xdut.xpre.xm1.nsg13_lv_nmos[vdss])
  let m2 = 1e3 * (v(xdut.pp) - vtail - @n.xdut.xpre.xm2.nsg13_lv_nmos[vdss])
  if mt lt $mtail
    set mtail = "$&mt"
  end
  if m1 lt $mpair
    set mpair = "$&m1"
  end
  if m2 lt $mpair
    set mpair = "$&m2"
  end
end
let margin_tail_mv = $mtail
let margin_pair_mv = $mpair
print margin_tail_mv margin_pair_mv

* decisions on -vd, +vd, -vd at three falling edges
alterparam vcm=0.65
reset
save v(out) v(clk) v(vdda) i(vdd) i(vref)
tran 0.5n 125n
let half = v(vdda)[0] / 2
set half = "$&half"
meas tran vout1 find v(out) at=82n
meas tran vout2 find v(out) at=124n
let decide_pos = vout1 gt $half
let decide_neg = vout2 lt $half
meas tran tr1 trig v(clk) val=$half td=42n fall=1 targ v(out) val=$half td=42n rise=1
meas tran tr2 trig v(clk) val=$half td=84n fall=1 targ v(out) val=$half td=84n fall=1
let t_decide_ns = 1e9 * tr1
if tr2 gt tr1
  let t_decide_ns = 1e9 * tr2
end
meas tran idd avg i(vdd) from=41.667n to=125n
meas tran iref avg i(vref) from=41.667n to=125n
let i_vdda_ua = -1e6 * idd
let i_vref_ua = -1e6 * iref
let i_comp_ua = i_vdda_ua + i_vref_ua
print decide_pos decide_neg t_decide_ns i_vdda_ua i_vref_ua i_comp_ua
.endc

.end
