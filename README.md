# Livtri

Livtri is a 10-bit, 2 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices with the kit's cap_cmim capacitors and rppd resistors. It runs from 1.08 to 1.32 V over -40 to 85 C, converts a ±1.0 V differential input against a 1.0 V reference (1 LSB = 1.953 mV), and has a power-down pin with a defined wake-up.

Three comparators look at the input at once, against Vm, Vm + Vr and Vm - Vr, so each step decides two bits and a wrong early decision is undone by a later one. This is the technique of "Conversion Rate Improvement of SAR ADC with Digital Error Correction" (Shimokura, Hotta, Zhao, Takahashi, Kobayashi), sections 2.1 and 3. The DAC therefore needs to settle only about 2.1 time constants per comparison. A conversion takes twelve cycles of the 24 MHz clock: two for sampling and ten steps, the last of which is an extra correction step.

```
 vinp,vinn --1 kOhm--> [sampler] --bp/bn[10:0]--> [cdac] --tmp/tmn, thp/thn, tlp/tln--> [comparators x3] --c_hi, c_mid, c_lo--+
                         ^ smp, wake  smp_top, drv_en ^ dp/dn, rh*, rl*     ^ vcmt           ^ clk, trim_*, nbias             |
                         |                            |                     +----- [bias] ---+ <-- pd, wake                   |
                         +--------------------------- [sar_logic, SystemVerilog in d_cosim] <------------------------------+
                                                         --> dout[9:0], valid, ready
```

## Results

Every figure below comes from the schematic (xschem leaf cells with the kit's junction areas and estimated wire loads), not from an extraction or the model, which do not exist yet. Each names the run that made it. Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints.

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Conversion error, eight inputs after trim | ±2 LSB | 1 LSB | 1 LSB | 1 LSB | convert, run A |
| Inward shift of the outer thresholds that the decisions force | ≤ 2 h (1 LSB) | 0 h | 0.5 h | 1 h | convert, run A |
| Supply power at 2 MS/s, vdda and vref | ≤ 250 uW at tt | 135 uW | 94 uW | 195 uW | convert, run A |
| Operating point of the whole circuit | no fallback past dynamic gmin stepping | gmin stepping | gmin stepping | gmin stepping | convert, run A |
| Comparator offset after trim at 27 C, worst of three | ≤ 1.9 mV | 0.66 mV, 0.23 to 0.73 mV in 4 mismatch samples | 0.64 mV | 0.64 mV | trim, run E |
| Comparator offset before trim, worst of three | reported | 0.015 mV, 0.49 to 4.28 mV in 4 samples | 0.003 mV | 0.003 mV | trim, run E |
| Trim step, least and most of three | 0.6 to 0.7 mV | 0.650 to 0.673 mV, 0.543 to 0.820 mV in 4 samples | 0.639 mV | 0.639 mV | trim, run E |
| Trim range from code 16, down and up | ≥ 9.6 and 9.0 mV | 10.61 and 9.97 mV, at least 9.73 and 9.71 mV in 4 samples | 10.39 and 9.77 mV | 10.17 and 9.51 mV | trim, run E |
| Residual offset at the input (residual / alpha), worst of three | ≤ 1 LSB | 0.54 LSB, 0.19 to 0.59 LSB in 4 samples | 0.51 LSB | 0.52 LSB | trim, run E |
| Wake-up, pd release to the first in-spec sampling | ≤ 1.0 us (0.5 stretch) | 0.439 us | 0.439 us | 0.439 us | wakeup, run B |
| Top-plate common mode at the end of the first sampling | 0.65 V | 0.653 V | 0.652 V | 0.652 V | wakeup, run B |
| Bias start-up current, lower of ramp and release | ≥ 1 uA | 4.80 uA | 2.76 uA | 7.36 uA | bias, run C |
| vcmt error 300 ns after release, 18 pF on it | ≤ 10 mV | 0.29 mV | 1.86 mV | 2.16 mV | bias, run C |
| Power-down current, vdda and vref, clock stopped | ≤ 1.0 uA at fast_hot (budget 0.6) | | | 0.376 uA | powerdown, run D |
| Input switch Ron, worst over 0 to 1 V | < 100 Ohm | 32 Ohm | 55 Ohm | 25 Ohm | sampler, run C |
| End-of-sampling gaps, smp_top to switches and switches to drv_en | ≥ 200 ps | 689 and 798 ps | 937 and 1069 ps | 558 and 645 ps | sampler, run C |
| Input settling time constant | ≤ 8 ns | 7.2 ns | 8.0 ns | 6.5 ns | sampler, run C |
| DAC top-plate time constant after an MSB step | ≤ 3 ns | 1.14 ns | 1.45 ns | 0.82 ns | cdac, run C |
| Step-1 remainder step lost when its code arrives on the edge that ends sampling, worse outer copy | ≤ 1 h | 0.010 h | 0.028 h | 0.022 h | cdac, run C |
| Preamp tail and pair margins at 0.60 to 0.70 V | ≥ 50 mV | 179 and 293 mV | 120 and 293 mV | 236 and 315 mV | comparator, run C |
| Latch decision for 0.4 mV | ≤ 8 ns | 0.67 ns | 1.38 ns | 0.45 ns | comparator, run C |
| Comparator input noise, an estimate from .noise | ≤ 200 uV rms | 143 uV | 110 uV | 174 uV | comparator_noise, run C |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic, run C |

The runs, each of this tree's schematic:

| Run | Command |
|---|---|
| A | `signoff sim signoff/livtri.toml convert --corner tt,slow_cold,fast_hot --samples 0 -j 3` |
| B | `signoff sim signoff/livtri.toml wakeup --corner tt,slow_cold,fast_hot -j 3` |
| C | `signoff sim signoff/livtri.toml sampler cdac comparator comparator_noise bias logic -j 4` |
| D | `signoff sim signoff/livtri.toml powerdown --corner fast_hot` |
| E | `signoff sim signoff/livtri.toml trim --corner CORNER --samples 0 -j 1`, and `--corner tt --samples 4 -j 2` for the mismatch samples |

The block benches use a bench current source for nbias where they stand alone, so the comparator bench's own trim step differs from the trim bench's, which runs on the real bias.

In every conversion of run A the decisions fit outer thresholds within 1 h of Vm ± Vr. One early wrong decision is undone by a later step: at slow_cold, the input 0.25 LSB above 255/256 (x = -511.5 h) makes the lower comparator read 0 in step 1 against its threshold at -512 h, so Vm(2) goes to -768 h. Step 2 reads 011, which moves Vm back up, and the code ends at 256, the ideal one. The codes off by 1 LSB (127 for 128 at tt, 768 for 767 at slow_cold and fast_hot, 1022 for 1021 at fast_hot) come from an outer comparator whose residual offset after trim at 27 C is 0.5 to 1 h inward at its threshold.

### Power-down current by block

| Block | fast_hot, nA |
|---|---|
| comparators, vdda and vref | 214 |
| cdac, vdda and vref | 81 |
| sampler | 52 |
| bias | 24 |
| pd gate | 4 |
| Total | 376 |

From run D. The bias reference device and the preamp pair and tail, which held 0.3 uA between them, are cut off in power-down (see the note on power-down leakage).

### CPU time on one core

| Bench | tt | slow_cold | fast_hot | Budget | Run |
|---|---|---|---|---|---|
| convert, with its trim search | 15.3 min (three corners 45.9 min) | | | 15 min | A |
| wakeup | 4.5 min (three corners 13.5 min) | | | 6 min | B |
| block benches, all six at three corners | 3.0 min in all | | | | C |

The whole circuit has 853 MOSFETs (1403 before one driver per DAC bit and side). The per-corner figures of runs A and B are their three-corner CPU time shared by three, since the runs went in parallel.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vinp, vinn | in | 0 to 1.0 V | input, common mode 0.5 V ± 50 mV, driven through 1 kOhm each |
| vref | in | 1.0 V | reference, from the board through about 50 Ohm |
| vdda, vssa | supply | 1.08 to 1.32 V | analog supply |
| vddd, vssd | supply | as vdda | logic supply, excluded from supply power |
| clk | in | vddd | 24 MHz |
| rst_n, pd | in | vddd | reset (low active), power-down (high = down) |
| trim_hi[4:0], trim_mid[4:0], trim_lo[4:0] | in | vddd | static offset trims, code 16 neutral, a higher code raises the threshold |
| dout[9:0], valid, ready | out | vddd | result, one-cycle strobe, wake-up done |

After pd falls the sequencer raises wake for eight cycles. The sampler then holds the top plates on vcmt with the input switches off, the DAC sits at mid-scale and the bias switches in a low-impedance vcmt divider. The first sampling starts on the next cycle, and ready stays high until the next power-down. Result and valid appear at the rising edge that starts the next sampling.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the reason for each size beside the device |
| layout/ | the Magic script that draws the comparator core, its LVS netlist flattener, the rules script and the picture script |
| spice/ | the SPICE levels above them: sampler, cdac, comparator, comparators and the top level livtri |
| rtl/ | sar_logic.sv, its d_cosim wrapper and its self-checking bench |
| livtri/ | the measurement procedures of the command benches (trim search, conversion log, wake-up time) |
| benches/ | ngspice decks and command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement procedures |
| doc/ | the design review and design notes |

## Set-up

The project needs the `signoff` command of this machine, which is the project's sign-off: it runs every bench at the corners, holds each figure to the specification and ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice with d_cosim and Icarus Verilog, xschem with the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy, scipy and pytest (from PyPI).

Two commands do all the work:

```
make convert    # the main job: trim, then eight conversions of the whole circuit at the typical corner
make check      # the tests: build, pytest, then signoff run signoff/livtri.toml
```

`.ci/run` installs what it uses and calls `make check`.
