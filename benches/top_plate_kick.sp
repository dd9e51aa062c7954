Livtri comparator core, output kick on floating top plates
* In the converter the top plates float during conversion, so any charge that a comparator output
* couples into them stays there. Each pair sits here on its DAC capacitance, held at the common mode
* through 1 GOhm only, and the input reaches it through that capacitance as a DAC step does. The input
* changes sign every cycle, so every decision changes every output. The kick of a cycle is the change of
* each pair's differential voltage from the end of the reset phase before the decision to the reset
* phase after it, when only the latch state differs.
* The bias is not drawn, so nbias comes from the bench reference of the trim runs.

.options klu noopiter method=trap

* plate totals at the alpha of the extracted core: 1025 units of 2.167 fF in the middle copy's main
* array over alpha 0.893, and the outer copies' main and remainder arrays at alpha 0.618
.param cmid=2.49p couter=3.60p
.param vcm=0.65 vin=4m tclk=41.667n

Vdd vdda 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 50
Ibias vdda nbias 5u
Xnref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1

* clock high (reset) until the first falling edge, at tclk/2
Vclk clks 0 pulse({vdd} 0 {tclk/2-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Rclk clks clk 50

* every trim at code 16
Vt4 t4 0 {vdd}
Vt0 t0 0 0
Vpd pd 0 0

* DAC steps 8 ns into each reset phase: + before the first decision, then - and +
Vdacn dacn 0 pwl(0 0 5n 0 5.5n {vin/2}
+ {tclk+8n} {vin/2} {tclk+8.5n} {-vin/2} {2*tclk+8n} {-vin/2} {2*tclk+8.5n} {vin/2})
Edacp dacp 0 dacn 0 -1

* n plate is the comparator's positive input
Vcm cm 0 {vcm}
Cmn tmn dacn {cmid}
Cmp tmp dacp {cmid}
Chn thn dacn {couter}
Chp thp dacp {couter}
Cln tln dacn {couter}
Clp tlp dacp {couter}
Rmn tmn cm 1g
Rmp tmp cm 1g
Rhn thn cm 1g
Rhp thp cm 1g
Rln tln cm 1g
Rlp tlp cm 1g

Xcore tmp tmn thp thn tlp tln clk t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 c_hi c_mid c_lo nbias pd vref vdda 0
+ comparators
Xloadh c_hi 0 cparasitic c=10f
Xloadm c_mid 0 cparasitic c=10f
Xloadl c_lo 0 cparasitic c=10f

.control
set num_threads=1
save v(tmp) v(tmn) v(thp) v(thn) v(tlp) v(tln) v(c_hi) v(c_mid) v(c_lo) v(vdda)
tran 1n 133n

* the first decision only sets the latches; the next two change every output, down and up
let period = 41.667e-9
let half = v(vdda)[0] / 2
let dhi = v(thn) - v(thp)
let dmid = v(tmn) - v(tmp)
let dlo = v(tln) - v(tlp)
let points = length(time)
let kick = 0
let missed = 0
foreach cycle 1 2 3
  * 1 ns before the falling edge, and 7 ns into the next reset phase
  let before = points - points * mean(time ge ($cycle * period - period / 2 - 1e-9))
  let after = points - points * mean(time ge ($cycle * period + 7e-9))
  foreach copy hi mid lo
    let step = abs(d{$copy}[after] - d{$copy}[before]) * 1e3
    let now = v(c_{$copy})[after]
    if $cycle gt 1
      if step gt kick
        let kick = step
      end
      * every output must change, and stand at a logic level
      let level = (now gt 1.6 * half) | (now lt 0.4 * half)
      let changed = (now gt half) ne (was_{$copy} gt half)
      if (level eq 0) | (changed eq 0)
        let missed = missed + 1
      end
    end
    let was_{$copy} = now
  end
end
if missed eq 0
  let top_plate_kick_mv = kick
  print top_plate_kick_mv
else
  echo decisions that did not change their output: $&missed
end
.endc

.end
