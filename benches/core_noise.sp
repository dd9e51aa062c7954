Livtri comparator core noise
* Input-referred noise of the upper comparator of the three-comparator core, an estimate from .noise
* at the operating point (latch held in reset), as benches/comparator_noise.sp gives it for one
* schematic comparator. The drawn copies gave the same figure to five digits, so one is enough.
* The bias is not drawn, so nbias comes from the bench reference of the trim runs.
* Do not set option klu: it breaks .noise. The gain comes from the noise run's own input-referred
* spectrum at 1 kHz, which saves an AC run with its own operating point on the extracted netlist.

* the core's operating point ends in gmin stepping anyway, so skip the plain Newton attempt
.options noopiter

.param vcm=0.65

Vdd vdda 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 50
Ibias vdda nbias 5u
Xnref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1

* upper comparator driven, the other two at the common mode
Vcm cm 0 {vcm}
Vp thn cm dc 0 ac 1
Vn thp cm dc 0
Vmp tmn cm dc 0
Vmn tmp cm dc 0
Vlp tln cm dc 0
Vln tlp cm dc 0

* clock high holds the latches in reset, every trim at code 16
Vclk clk 0 {vdd}
Vt4 t4 0 {vdd}
Vt0 t0 0 0
Vpd pd 0 0

Xcore tmp tmn thp thn tlp tln clk t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 c_hi c_mid c_lo nbias pd vref vdda 0
+ comparators
Xloadh c_hi 0 cparasitic c=10f
Xloadm c_mid 0 cparasitic c=10f
Xloadl c_lo 0 cparasitic c=10f

.control
set num_threads=1

* output noise integrated over the preamp band, referred to the input
noise v(xcore.hi_pp, xcore.hi_pn) vp dec 20 1e3 1e11
* noise1 holds the spectra (index 80 is 10 MHz), noise2 the totals
let gain0 = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let noise_uv_rms = 1e6 * noise2.onoise_total / gain0
let white_nv_rthz = 1e9 * noise1.onoise_spectrum[80] / gain0
print gain0 noise_uv_rms white_nv_rthz
.endc

.end
