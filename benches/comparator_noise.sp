Livtri comparator noise
* Input-referred noise of the preamp with its StrongARM load, an estimate from .noise at the
* operating point (latch held in reset). The inputs are driven directly, so the DAC source
* resistance adds nothing here. Do not set option klu: it breaks .noise.

.include $ROOT/spice/comparator.sp

.param vcm=0.65

Vdd vdda 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 50
Vbias vbias 0 {vdd}
Ibias vbias nbias 5u
Xnref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1

Vcm cm 0 {vcm}
Vp inp cm dc 0 ac 1
Vn inn cm dc 0

* clock high holds the latch in reset, trim at code 16
Vclk clk 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vpd pd 0 0

Xdut inp inn clk t4 t3 t2 t1 t0 out nbias pd vref vdda 0 comparator
Xload out 0 cparasitic c=10f

* rppd noise check: two equal resistors from a quiet source
Vchk chk 0 dc 0.1 ac 1
Xr1 chk rmid 0 rppd w=1u l=138u m=1 b=0
Xr2 rmid 0 0 rppd w=1u l=138u m=1 b=0

.control
set num_threads=1

* low-frequency gain
ac dec 20 1e3 1e10
let avd = mag(v(xdut.pp) - v(xdut.pn))
let gain0 = avd[0]
set gain0 = "$&gain0"

* output noise integrated over the preamp band, referred to the input
noise v(xdut.pp, xdut.pn) vp dec 20 1e3 1e11
* noise1 holds the spectrum (index 80 is 10 MHz), noise2 the totals
let noise_uv_rms = 1e6 * noise2.onoise_total / $gain0
let white_nv_rthz = 1e9 * noise1.onoise_spectrum[80] / $gain0
print noise_uv_rms white_nv_rthz

* rppd thermal noise against 4kT R at the divider midpoint (R1 parallel R2)
op
let rpar = 0.1 / (-i(vchk)) / 4
set rpar = "$&rpar"
noise v(rmid) vchk lin 3 1e5 2e5
let rppd_noise_ratio = noise3.onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * ($temp + 273.15) * $rpar)
print rppd_noise_ratio
.endc

.end
