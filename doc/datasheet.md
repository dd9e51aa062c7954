# Livtri datasheet

Livtri is a 10-bit, 2 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices with cap_cmim capacitors and rppd resistors. Three comparators look at the held input at once, against Vm and Vm ± Vr, so each step decides two bits and a wrong early decision is undone by a later step ("Conversion Rate Improvement of SAR ADC with Digital Error Correction", Shimokura, Hotta, Zhao, Takahashi, Kobayashi, sections 2 and 3). The DAC therefore needs to settle only about 2.1 time constants a step. A power-down pin stops every bias current, and the macro is ready again 0.44 us after release.

## Features

- 10 bits at 2 MS/s from a 24 MHz clock, twelve clock cycles a conversion (two of sampling, ten steps, the last one a correction step)
- ±1.0 V differential full scale against a 1.0 V reference (1 LSB = 1.953 mV), input common mode 0.5 V
- bootstrapped bottom-plate sampling, three DAC copies, the outer two with remainder arrays for ±Vr
- three trimmed comparators (resistively loaded preamp, StrongARM latch, 5-bit offset trim on static pins)
- 149 uW at 2 MS/s, 1.2 V, 27 C, reference current included and logic excluded
- power-down current 0.32 uA at 1.32 V and 85 C, wake-up in 0.44 us
- SNDR 60.48 dB or more on the behavioural model with the extracted comparators, at -1 dBFS and 0.9 MHz, at every corner

## Block diagram

```
 vinp,vinn --1 kOhm--> [sampler] --bp/bn[10:0]--> [cdac] --tmp/tmn, thp/thn, tlp/tln--> [comparators x3] --c_hi, c_mid, c_lo--+
                         ^ smp, wake  smp_top, drv_en ^ dp/dn, rh*, rl*     ^ vcmt           ^ clk, trim_*, nbias             |
                         |                            |                     +----- [bias] ---+ <-- pd, wake                   |
                         +--------------------------- [sar_logic] <-----------------------------------------------------------+
                                                         --> dout[9:0], valid, ready
```

The sampler's bootstrapped switches put the input on the bottom plates of all three DAC copies while the top plates sit on vcmt (0.65 V). The sequencer (sar_logic, SystemVerilog) then drives the copies' main arrays to Vm and the remainder arrays of the outer copies to ±Vr, reads the three comparators, and moves Vm by the count-of-ones table. The bias block makes the tail current of the preamps and vcmt from one constant-gm loop.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0 to 1.0 V | differential input, common mode 0.5 V ± 50 mV, driven through 1 kOhm each |
| vref | in | 1.0 V | reference, through about 50 Ohm from the board |
| vdda, vssa | supply | 1.08 to 1.32 V | analog supply and ground |
| vddd, vssd | supply | as vdda | logic supply and ground |
| clk | in | vddd | 24 MHz conversion clock |
| rst_n | in | vddd | reset, low active |
| pd | in | vddd | power-down, high = down |
| trim_hi[4:0], trim_mid[4:0], trim_lo[4:0] | in | vddd | static offset trim of each comparator, code 16 neutral, a higher code raises the threshold |
| dout[9:0] | out | vddd | conversion result, offset binary |
| valid | out | vddd | one-cycle strobe with each new result |
| ready | out | vddd | high from the end of wake-up until the next power-down |

After pd falls the sequencer holds wake high for eight cycles, with the top plates on vcmt, the DAC at mid-scale and the bias's fast vcmt divider switched in. The first sampling starts on the next cycle. Each result and its valid strobe appear at the rising clock edge that starts the next sampling.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| vref | | 1.0 | | V |
| Clock | | 24 | | MHz |
| Conversion rate | | 2 | | MS/s |
| Input source resistance | | 1 | | kOhm |

The sign-off corners are tt (typical process, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).

## Performance

Every row of the specification, at each corner. Source says what was simulated: the schematic (xschem leaf cells with estimated wire loads, as transistors in ngspice), the extracted comparator core (the Magic layout after extraction), or the behavioural model (livtri/model.py with parameters from block runs at the same corner, of the extracted core for the comparators and of the schematic for the DAC). Runs are named as in the README: run AF is `.ci/run` on a clean clone of 80c80ff and run AG on 8e850fc, and both ended SIGNOFF PASS for both configurations. The power curves below use run AD, `.ci/run` on a clean clone of 1f6878e, whose power figures runs AF and AG repeated.

| Row | Limit | tt | slow_cold | fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| Conversion error, eight inputs after trim | ±2 LSB | 1 LSB | 1 LSB | 1 LSB | schematic | AF |
| Comparator offset after trim at 27 C, extracted core, worst of three | ≤ 1.9 mV | 0.21 to 0.73 mV in 16 samples | | | extracted | AF |
| Comparator offset after trim, schematic, worst of three | ≤ 1.9 mV | 0.68 mV; 0.29 to 0.87 mV in 16 samples | 0.68 mV | 0.65 mV | schematic | AF |
| Comparator offset before trim, extracted core | reported | 1.59 to 6.91 mV in 16 samples | | | extracted | AF |
| Wake-up, pd release to the first in-spec sampling | ≤ 1.0 us (stretch 0.5) | 0.439 us | 0.439 us | 0.439 us | schematic | AF |
| Bias start-up current | ≥ 1 uA | 4.80 uA | 2.76 uA | 7.36 uA | schematic | AF |
| Power-down current, vdda and vref | ≤ 1.0 uA at fast_hot | | | 0.321 uA | schematic | AF |
| Supply power at 2 MS/s | ≤ 250 uW at tt | 148.6 uW | 101.8 uW | 215.8 uW | schematic | AF |
| SNDR, -1 dBFS at 0.9 MHz | ≥ 56 dB (stretch 59) | 60.59 dB | 60.67 dB | 60.48 dB | model and extracted | AG |
| Top-plate step of a decision on floating plates | ≤ 0.25 mV | 0.0057 mV | 0.0080 mV | 0.0039 mV | extracted | AF |
| Model codes against transistor codes, eight conversions | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and schematic | AF |
| Sequencer bench, failures and unknown outputs after reset | 0 | 0 and 0 | | | RTL in Icarus | AF |
| Sequencer flow at 24 MHz, setup and hold slack, worse of slow and fast | ≥ 0 ns | 7.074 and 0.110 ns | | | OpenROAD | AF |
| Sequencer routing violations | 0 | 0 | | | OpenROAD | AF |

The SNDR row holds the worse of two models at each corner, one with the trim residuals that the bench measured and one with the worst outward pattern within a trim step. The comparator noise in it comes from `.noise` of the extracted core and is an estimate, because ngspice has no periodic noise analysis. The core's runs feed nbias from a bench reference, because the bias is not drawn (note on the model bench on the drawn core). With the schematic comparators the same bench gave 60.48, 60.59 and 60.37 dB (run AF).

The design budgets below are the project's own rows, which the specification's rows rest on.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Input switch Ron, worst over 0 to 1 V | < 100 Ohm | 32 Ohm | 55 Ohm | 25 Ohm | AF |
| End-of-sampling gaps, smp_top to switches and switches to drv_en | ≥ 200 ps | 689 and 798 ps | 937 and 1069 ps | 558 and 645 ps | AF |
| DAC top-plate time constant after an MSB step | ≤ 3 ns | 1.14 ns | 1.45 ns | 0.82 ns | AF |
| Step-1 remainder step lost at the end of sampling | ≤ 1 h | 0.010 h | 0.028 h | 0.022 h | AF |
| Preamp tail and pair margins | ≥ 50 mV | 179 and 293 mV | 120 and 293 mV | 236 and 315 mV | AF |
| Latch decision for 0.4 mV | ≤ 8 ns | 0.67 ns | 1.37 ns | 0.45 ns | AF |
| Comparator input noise, estimate from .noise | ≤ 200 uV rms | 137 uV | 105 uV | 168 uV | AF |
| Trim step, least and most of three | 0.6 to 0.7 mV | 0.674 to 0.679 mV | 0.668 mV | 0.639 to 0.648 mV | AF |
| Trim range from code 16, down and up | ≥ 9.6 and 9.0 mV | 10.98 and 10.29 mV | 11.03 and 10.32 mV | 10.28 and 9.66 mV | AF |
| Outer residuals outward | 1 | 1 | 1 | 1 | AF |
| Residual offset at the input, worst of three | ≤ 1 LSB | 0.55 LSB | 0.54 LSB | 0.53 LSB | AF |
| vcmt 300 ns after release, 18 pF on it | ≤ 10 mV | 0.29 mV | 1.86 mV | 2.16 mV | AF |
| Inward shift of the outer thresholds that the conversions force | ≤ 2 h | 0 h | 0.5 h | 0 h | AF |
| Power-down current, design budget | ≤ 0.6 uA at fast_hot | | | 0.321 uA | AF |
| Bias loop gain at the operating point, highest over frequency | ≤ 0.8 | 0.454 | 0.462 | 0.448 | AF |

All of these come from the schematic.

### Not met or not shown

- The whole circuit reaches its operating point only by dynamic gmin stepping, never by plain Newton iteration, at every corner.
- The whole-circuit runs (conversion, wake-up, power) use the schematic comparators with estimated wire loads, not the extracted core.

## Curves

The pictures below are made by `make datasheet` (doc/datasheet/plots.py). The model curves use the typical parameters that the model bench measured at tt in run AG, with the extracted comparator core (benches/model_typical.toml), the power plot uses the figures of run AD's convert and powerdown logs (doc/datasheet/results.toml), and the wake-up plot comes from the run of the wakeup bench at tt that `make datasheet` makes itself.

### Linearity (model)

![linearity](datasheet/linearity.png)

A ramp of 64 conversions a code gives DNL -0.58 / +0.53 LSB, end-point INL -0.48 / +0.22 LSB and no missing code. The largest steps sit at the major transitions (256, 512 and 768), where the model's per-unit capacitor mismatch adds up.

### Spectrum (model)

![spectrum](datasheet/spectrum.png)

A -1 dBFS tone at 899.9 kHz (1843 cycles in 4096 samples) gives SNDR 60.59 dB, SNR 60.69 dB and THD -77.1 dB, so ENOB 9.77. The comparator noise is the largest term after quantization.

### SNDR against frequency and amplitude (model)

![sndr sweeps](datasheet/sndr_sweeps.png)

SNDR stays between 60.54 and 60.60 dB from 10 kHz to 990 kHz, because the model has no input-frequency dependent term (the sampling switch's distortion and the input's settling through 1 kOhm are not modelled). Against amplitude it falls by about 1 dB a dB below -6 dBFS. Below -30 dBFS a bin beside the tone holds more than the SNDR measurement's -40 dBc coherence limit, so those records are refused and not plotted.

### Power (schematic)

![power](datasheet/power.png)

At tt the vdda supply takes 104.8 uW and the reference 43.8 uW. The reference power hardly moves over the corners (43.3 to 44.4 uW), since it is set by the DAC's switched charge, while the vdda power grows with supply voltage and process speed (57.5 uW at slow_cold, 172.4 uW at fast_hot). In power-down the comparators leak the most (159 nA of the 321 nA at fast_hot).

### Wake-up (schematic)

![wake-up](datasheet/wakeup.png)

After pd falls nbias reaches 90% of its level in 11 ns. vcmt comes within 1% of its level in 299 ns and within 0.1% in 438 ns, through the wake divider, and the first in-spec sampling starts 439 ns after release.

### Comparator core layout

![core](comparators.png)

The three comparators drawn in Magic (274.1 x 234 um): preamp input pairs common-centroid with dummies, interdigitated load resistors, mirrored StrongARM latches, and the trim DAC's unit mirrors with dummies at both ends. It is clean in the kit's DRC and matches its schematic in LVS (run AF).
