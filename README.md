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
| Conversion error, eight inputs after trim | ±2 LSB | 1 LSB | not measured: no result within 55 minutes | not measured: the run stops at its initial point | convert bench, `signoff sim` and the CI run |
| Supply power at 2 MS/s, vdda and vref | ≤ 250 uW | 171 uW, before the present trim DAC, which adds about 15 uW | | | convert bench at tt |
| Comparator offset after trim at 27 C, worst of three | ≤ 1.9 mV | 0.66 mV, 0.23 to 0.73 mV in 4 mismatch samples | 0.64 mV | 0.64 mV | trim bench, `signoff sim` |
| Comparator offset before trim, worst of three | reported | 0.015 mV, 0.49 to 4.28 mV in 4 samples | 0.003 mV | 0.003 mV | trim bench, `signoff sim` |
| Wake-up, pd release to the first in-spec sampling | ≤ 1.0 us (0.5 stretch) | 0.343 us | 0.343 us | 0.343 us | wakeup bench: tt and fast_hot from the CI run of the deck that started in power-down, slow_cold from `signoff sim` of the present deck, which fails at fast_hot |
| Top-plate common mode at the end of the first sampling | 0.65 V | 0.652 V | 0.653 V | 0.652 V | wakeup bench, CI run |
| Bias start-up current, lower of ramp and release | ≥ 1 uA | 4.99 uA | 2.94 uA | 7.57 uA | bias bench, CI run |
| Power-down current, vdda and vref, clock stopped | ≤ 1.0 uA at fast_hot | | | 0.89 uA | powerdown bench, `signoff sim` |
| Trim step, least and most of three | 0.6 to 0.7 mV | 0.650 to 0.673 mV, 0.543 to 0.820 mV in 4 samples | 0.639 mV | 0.639 mV | trim bench, `signoff sim` |
| Trim range from code 16, down and up | ≥ 9.6 and 9.0 mV | 10.61 and 9.97 mV, at least 9.73 and 9.71 mV in 4 samples | 10.39 and 9.77 mV | 10.17 and 9.51 mV | trim bench, `signoff sim` |
| Residual offset at the input (residual / alpha), worst of three | ≤ 1 LSB | 0.54 LSB, 0.19 to 0.59 LSB in 4 samples | 0.51 LSB | 0.52 LSB | trim bench, `signoff sim` |
| Input switch Ron, worst over 0 to 1 V | < 100 Ohm | 32 Ohm | 55 Ohm | 25 Ohm | sampler bench, CI run |
| End-of-sampling gaps, smp_top to switches and switches to drv_en | ≥ 200 ps | 722 and 798 ps | 988 and 1070 ps | 581 and 645 ps | sampler bench, CI run |
| Input settling time constant | ≤ 8 ns | 7.2 ns | 8.0 ns | 6.5 ns | sampler bench, CI run |
| DAC top-plate time constant after an MSB step | ≤ 3 ns | 1.14 ns | 1.44 ns | 0.82 ns | cdac bench, CI run |
| Preamp tail and pair margins at 0.60 to 0.70 V | ≥ 50 mV | 179 and 309 mV | 121 and 309 mV | 237 and 330 mV | comparator bench, `signoff sim` |
| Latch decision for 0.4 mV | ≤ 8 ns | 0.67 ns | 1.37 ns | 0.45 ns | comparator bench, `signoff sim` |
| Comparator input noise, an estimate from .noise | ≤ 200 uV rms | 136 uV | 105 uV | 167 uV | comparator_noise bench, `signoff sim` |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic bench, Icarus |

"CI run" is `signoff run signoff/livtri.toml` in a clean clone (`.ci/run`), whose runs lie in build/signoff/livtri/spec. "`signoff sim`" is `signoff sim signoff/livtri.toml BENCH --corner CORNER` on the present circuit. The block benches use a bench current source for nbias where they stand alone, so the comparator bench's own trim step differs from the trim bench's, which runs on the real bias. The outer comparators sit about one step out because the nominal offset is within 10 uV of zero and the search keeps them 50 uV outward (doc/notes/trim-bench.md).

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
