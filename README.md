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

The figures below come from the schematic (xschem leaf cells with the kit's junction areas and estimated wire loads), except the rows marked extracted, which simulate the drawn comparator core as Magic extracts it. The SNDR row comes from the behavioural model (livtri/model.py, see the note on the model), whose bench takes the comparator noise, the trim residuals and steps and the copies' attenuation from its own runs of the extracted core at the corner, and the DAC time constant and the sampling capacitance from its runs of the schematic DAC cells (note on the model bench on the drawn core). Each figure names the run that made it. Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints.

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Conversion error, eight inputs after trim | ±2 LSB | 1 LSB | 1 LSB | 1 LSB | convert, S |
| Inward shift of the outer thresholds that the decisions force | ≤ 2 h (1 LSB) | 0 h | 0.5 h | 0 h | convert, S |
| Supply power at 2 MS/s, vdda and vref | ≤ 250 uW at tt | 148.6 uW | 101.8 uW | 215.8 uW | convert, S |
| Operating point of the whole circuit (convert, wakeup, powerdown) | no stepping | gmin stepping | gmin stepping | gmin stepping | S |
| Comparator offset after trim at 27 C, worst of three | ≤ 1.9 mV | 0.68 mV; 0.29 to 0.87 mV in 16 samples | 0.68 mV | 0.65 mV | trim, S |
| Comparator offset after trim, drawn core extracted, worst of three | ≤ 1.9 mV | 0.21 to 0.73 mV in 16 samples | | | trim of livtri_core, AF |
| Comparator offset before trim, drawn core extracted | reported | 1.59 to 6.91 mV in 16 samples (about 1.2 mV systematic) | | | trim of livtri_core, AF |
| Comparator offset before trim, worst of three | reported | 0.007 mV; 0.56 to 5.66 mV in 16 samples | 0.008 mV | 0.008 mV | trim, S |
| Trim step, least and most of three | 0.6 to 0.7 mV | 0.674 to 0.679 mV; 0.50 to 0.84 mV in 16 samples | 0.668 mV | 0.639 to 0.648 mV | trim, S |
| Trim range from code 16, down and up | ≥ 9.6 and 9.0 mV | 10.98 and 10.29 mV; at least 9.52 and 9.14 mV in 16 samples | 11.03 and 10.32 mV | 10.28 and 9.66 mV | trim, S |
| Outer residuals outward | 1 | 1, and 1 in all 16 samples | 1 | 1 | trim, S |
| Residual offset at the input (residual / alpha), worst of three | ≤ 1 LSB | 0.55 LSB; 0.23 to 0.70 LSB in 16 samples | 0.54 LSB | 0.53 LSB | trim, S |
| Wake-up, pd release to the first in-spec sampling | ≤ 1.0 us (0.5 stretch) | 0.439 us | 0.439 us | 0.439 us | wakeup, S |
| Bias start-up current, lower of ramp and release | ≥ 1 uA | 4.80 uA | 2.76 uA | 7.36 uA | bias, S |
| Bias loop gain at the operating point, broken at M4's gate, highest over frequency | ≤ 0.8 | 0.454 | 0.462 | 0.448 | bias_loop, `signoff sim` (note on the bias loop) |
| vcmt error 300 ns after release, 18 pF on it | ≤ 10 mV | 0.29 mV | 1.86 mV | 2.16 mV | bias, S |
| Power-down current, vdda and vref, clock stopped | ≤ 1.0 uA at fast_hot (budget 0.6) | | | 0.321 uA | powerdown, S |
| Input switch Ron, worst over 0 to 1 V | < 100 Ohm | 32 Ohm | 55 Ohm | 25 Ohm | sampler, S |
| End-of-sampling gaps, smp_top to switches and switches to drv_en | ≥ 200 ps | 689 and 798 ps | 937 and 1069 ps | 558 and 645 ps | sampler, S |
| DAC top-plate time constant after an MSB step | ≤ 3 ns | 1.14 ns | 1.45 ns | 0.82 ns | cdac, S |
| Step-1 remainder step lost when its code arrives on the edge that ends sampling, worse outer copy | ≤ 1 h | 0.010 h | 0.028 h | 0.022 h | cdac, S |
| Preamp tail and pair margins at 0.60 to 0.70 V | ≥ 50 mV | 179 and 293 mV | 120 and 293 mV | 236 and 315 mV | comparator, S |
| Latch decision for 0.4 mV | ≤ 8 ns | 0.67 ns | 1.37 ns | 0.45 ns | comparator, S |
| Comparator input noise, an estimate from .noise | ≤ 200 uV rms | 137 uV | 105 uV | 168 uV | comparator_noise, S |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic, S |
| Model codes against transistor codes, the eight conversions | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB | convert, AB, AC and AF |
| SNDR of the model, -1 dBFS at 0.9 MHz, comparators extracted, worse of the measured residuals and the worst outward pattern | ≥ 56 dB (59 stretch) | 60.59 dB | 60.67 dB | 60.48 dB | model, AG |
| Top-plate step of a decision on floating plates, drawn core extracted | ≤ 0.25 mV | 0.0057 mV | 0.0080 mV | 0.0039 mV | kick of livtri_core, AF |
| Sequencer flow on sg13g2_stdcell at 24 MHz: setup and hold slack, worse of the slow and fast corners | ≥ 0 ns | 7.074 and 0.110 ns | | | flow, AA |
| Routing violations of the sequencer | 0 | 0 | | | flow, AA |
| Synthesized sequencer on the logic bench, failures and unknown outputs | 0 | 0 and 0 | | | `make flow-sim`, AA |

Run S is `make check` on this tree: `signoff run signoff/livtri.toml` and `signoff run signoff/livtri_core.toml`, every bench at the three corners and the trim benches in 16 mismatch samples at tt. The trim range and step rows hold at the three corners, which is where the specification sets them; in single mismatch samples the step reaches 0.50 and 0.84 mV and the range down 9.52 mV, because a unit mirror of the trim DAC has about 8% current mismatch. The core's trim run feeds nbias from a bench reference (5 uA into one tail unit, as in the comparator bench), because the bias is not drawn, and gives each new trim code one settling cycle, because the extracted trim DAC is not back within a cycle after its switches change (see the note on the trim bench).

Run Z is `.ci/run` on a clean clone of f7f250a with an empty HOME, after the whole-circuit decks moved to reltol 2e-4 and the core's offset-only search to the raw offset first (notes on simulation cost and on the trim bench). It gave every row above the figure of run S to the digits shown, with the same decision at every step of the 24 conversions as run W (below), which ran the circuit and benches of run S, and sets the two rows of the drawn core. The residuals of the extracted core lie within 14 uV of run W's, sample by sample, since the offset-only search brackets them to 40 uV instead of 10 uV.

Run AA is `.ci/run` on a clean clone of cf2a0e3, which adds the model bench, the sequencer's flow and the bench of its synthesized netlist. It gave every other row the figure of run Z, and sets the SNDR and flow rows. Its one open row, model_agreement, was in `signoff/pending` then. Since then the convert bench also runs the model on its eight inputs, with the residuals that its own trim left and the other parameters from its own block runs (the model bench's, in livtri/modelbench.py). In single runs of it at each corner (run AB, `signoff sim signoff/livtri.toml convert --corner CORNER --samples 0 -j 1`) the model gives the transistors' code for seven of the eight inputs at tt and fast_hot and six at slow_cold. Each input where they differ is one that the transistors convert 1 LSB off (127 for 128 at tt and fast_hot, 255 for 256 and 768 for 767 at slow_cold), where the model gives the ideal code. Run AC, `.ci/run` on a clean clone of df35700, gave the same figures in every row and ended SIGNOFF PASS for both configurations.

Run AF is `.ci/run` on a clean clone of 80c80ff with an empty HOME, on the core whose top-plate pairs are drawn between shields (note on top-plate coupling), with the model's block runs trimming in step mode (note on simulation cost). Both configurations ended SIGNOFF PASS. It gave every row of livtri the worst figure shown above (the model's SNDR at tt moved from 60.47 to 60.48 dB, with the same trim codes), and sets the rows of the drawn core. The offsets of the extracted core cannot be compared with run Z sample by sample, because the shielded core's netlist lists its devices in another order, so each sample's mismatch falls on other devices. Its model bench still took the comparator figures from the schematic comparators (60.48, 60.59 and 60.37 dB), and the drawn core's configuration ran the same bench on the extracted core at fast_hot alone (60.48 dB).

Run AG is `.ci/run` on a clean clone of 8e850fc, in which the model bench of `signoff/livtri.toml` takes its comparator figures from the extracted core at every corner, as the specification's SNDR row says, and the drawn core's configuration drops its own model bench. It ended SIGNOFF PASS for both configurations, gave the SNDR row above (60.59, 60.67 and 60.48 dB, the figures of the drawn core's own model bench before) and every other row the figure of run AF. The block decks now list the schematic cells that they instantiate, and the wakeup deck runs as a command bench, so that only the model bench takes the extracted core (note on the model bench on the drawn core).

The convert log at each corner gives the three decisions and Vm of every step. In run S no early wrong decision is undone by a later step. Three inputs end 1 LSB off, each because one decision meets an input 0.5 h (0.49 mV) from its threshold, within the comparators' residual offset: at tt and fast_hot the input 0.25 LSB above 127/128 (x = -767.5 h) makes the middle comparator read 0 in step 2 against Vm = -768 h, and at every later step the upper comparator, whose threshold at Vm + Vr = -768 h sits outward by its trim residual (about 1 h at the input), reads 0 too, so the code is 127. At slow_cold the lower comparator reads 0 in step 1 against -512 h for x = -511.5 h (255 for 256), and the upper one reads 1 against 512 h for x = 511.5 h (768 for 767), which is the 0.5 h inward shift that the bench prints. Inputs at the centre of a code meet Vm exactly at the last step, where either decision gives the right code.

### Power-down current by block

| Block | fast_hot, nA |
|---|---|
| comparators, vdda and vref | 159 |
| cdac, vdda and vref | 81 |
| sampler | 52 |
| bias | 24 |
| pd gate | 4 |
| Total | 321 |

From run S. The bias reference device and the preamp pair and tail, which held 0.3 uA between them, are cut off in power-down (see the note on power-down leakage).

### CPU time on one core

| Bench | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| convert, with its trim search | 8.5 min | 8.2 min | 7.2 min | 15 min |
| wakeup | 2.6 min | 2.8 min | 2.4 min | 6 min |
| trim, schematic core | 0.66 min | 0.77 min | | 1 min |
| trim of livtri_core, extracted core | 0.99 min; 1.32 min on average in 16 samples | | | 1 min |
| powerdown | | | 0.11 min | |
| model, with its block runs, comparators extracted | 2.07 min | 2.69 min | 2.86 min | 2 min |
| kick of livtri_core | 0.24 min | 0.24 min | 0.21 min | |
| bias_loop | 2 s | 2 s | 2 s | |
| flow of the sequencer, both corners | 4.1 min | | | |
| sampler, cdac, comparator, comparator_noise and bias at all three corners | | | | 2.3 min in all |

Convert at tt is one run of `signoff sim signoff/livtri.toml convert --corner tt --samples 0 -j 1` alone on the machine at reltol 2e-4. The other convert, wakeup and powerdown figures are decks of run W rerun at reltol 3e-4 with six others on the machine's eight cores (run X in the note on simulation cost, where 2e-4 ran no slower than 3e-4 at tt). The schematic trim runs are from run T (`signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`, nine at once), and the extracted core's trim run at tt is one run alone (22 cycles and one restart after a stalled time step). In its 16 samples that run took 17.5 CPU minutes in all on eight cores (run Y), 21 cycles on average. On the shielded core it takes 0.99 CPU minutes at tt alone (16 cycles), and 21.2 CPU minutes in its 16 samples on four cores (23.7 cycles on average, because their raw offsets reach 6.9 mV). The model figures are single runs of the same bench on the extracted core, then in the drawn core's configuration (`signoff sim signoff/livtri_core.toml model --corner CORNER --samples 0 -j 1` at 80c80ff), at fast_hot alone and at tt and slow_cold beside two other runs (note on top-plate coupling). With the schematic comparators it took 0.77, 0.89 and 0.84 CPU minutes (note on simulation cost), and the kick figures are single runs with /usr/bin/time.

`.ci/run` prints its own total beside its wall time. Run Z, on a clean clone with an empty HOME, took 81.4 CPU minutes and 14 minutes of wall time on eight cores, against the budget of 100. Run AA, with the model bench, the flow and the gate-level bench added, took 101.0 CPU minutes and 16 minutes of wall time, against the budget of 120 that holds once the model and the flow are in. The model at tt is one run alone, and the flow's figure is the time that its script printed in run AA. Run AC, in which convert also runs the model's block runs, took 110.5 CPU minutes and 19 minutes of wall time. The runs before it, at reltol 1e-4 and with the bisection search on the extracted core, took 95.9 (run U), 102.8 (run V) and 122.3 (run W, while another CI run shared the machine) CPU minutes, so the total depends on what else the machine is doing by up to a quarter. The whole circuit has about 970 MOSFETs, 1403 before one driver per DAC bit and side. The extracted core's trim run is over its minute because the extracted netlist holds 708 MOSFETs (every finger and unit its own device) and 6537 wiring capacitors, about 2.9 CPU seconds a cycle against 1.6 for the schematic core, and each new trim code costs a dropped cycle there. Run AF, on a clean clone of 80c80ff alone on the machine, took 91.9 CPU minutes and 18 minutes of wall time, with the shielded core, its kick bench and the core's model bench. Runs AD (1f6878e) and AE (e2d9598, while other simulations shared the machine) had printed 107.6 and 127.5. Run AG, on 8e850fc with the model bench on the extracted core at every corner and without the core's own model bench, took 89.1 CPU minutes and 17 minutes of wall time.

## Comparator core layout

![core](doc/comparators.png)

`make layout` draws the three comparators with `layout/comparators.tcl` in Magic (274.1 x 234 um): each preamp input pair common-centroid with dummies, the load resistors interdigitated, the StrongARM and SR latch mirror images about one axis, and the trim DAC's unit mirrors and cascodes with dummies at both ends. It is clean in the kit's DRC and matches its schematic in LVS (run S). `make rules` measures two kit rules on the GDS with our own script (`layout/rules.py`, tests in `tests/test_rules.py`): LU.b (the farthest N+ point of the core is 9.5 um from a substrate tie, against 20 um) and the wide-metal spacing classes. the note "Comparator core layout" describes the rows and the wiring, and `make doc/comparators.png` redraws the picture.

## Datasheet

The datasheet in doc/ gives the macro's pins, operating conditions, every row at each corner with its source and run, and its curves: the model's transfer, DNL and INL, its spectrum at -1 dBFS and 0.9 MHz and its SNDR against frequency and amplitude, the power by supply and the power-down current by block, the wake-up waveform from the transistors, and the core layout. `make datasheet` redraws the curves (doc/datasheet/plots.py) from the model at the typical parameters, the recorded power figures and its own run of the wakeup bench at tt.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, whose first lines say that it is a deliberate test bug. A fault is caught when the row named turns from met to missed.

| Fault | Slip | Caught by |
|---|---|---|
| no_vm_saturation | the sequencer's Vm update loses its saturation at ±(1024 - Vr(n+1)) h | logic_bench |
| ungated_remainder | the rising remainder drivers take their code without the shared enable | remainder_step_kept (cdac bench) |
| unsized_msb_pullup | the bit-10 pull-up of the DAC is left at the size the symbol is placed with (w=0.15u) | sndr (model bench): 25.7, 23.0 and 27.2 dB at tt, slow_cold and fast_hot (run AG) |
| sparse_substrate_ties | the core's substrate ties are placed 140 um apart instead of 14 um | LU.b in `make rules` on the core's layout (livtri_core) |

The model's fault first went uncaught, because the cdac bench fitted the slow rise against a level that had not settled and read about 8 ns. It now also takes the time constant that leaves what the bit-10 plate still lacks at the decision (note on slow settling, design review M1).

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
| cells/ | xschem leaf cells drawn as wired schematics, one block a file, with the reason for each size beside the device (pictures in doc/schematics/, `make schematics`) |
| layout/ | the Magic script that draws the comparator core, its LVS netlist flattener, the rules script and the picture script |
| spice/ | the SPICE levels above them: sampler, cdac, comparator, comparators and the top level livtri |
| rtl/ | sar_logic.sv, its d_cosim wrapper, its self-checking bench and the stand-in that runs that bench on the synthesized netlist |
| flow/ | the OpenROAD flow of sar_logic (`make flow`): ORFS settings, SDC, per-corner timing script |
| livtri/ | the measurement procedures of the command benches (trim search, conversion log, wake-up time, flow figures) |
| benches/ | ngspice decks and command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement procedures, the planted faults (tests/faults/) and the test inputs (tests/cases/) |
| doc/ | the datasheet and its curves (`make datasheet`), the design review, the crossings record, the design notes, the schematic pictures and the layout picture |

## Set-up

The project needs the `signoff` command of this machine, which is the project's sign-off: it runs every bench at the corners, holds each figure to the specification and ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice with d_cosim and Icarus Verilog, xschem with the IHP SG13G2 kit under `PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME` for the sequencer's flow, and Python 3 with numpy, scipy and pytest (from PyPI). `make schematics` (outside CI) also needs ImageMagick, and `make datasheet` (outside CI) matplotlib.

Two commands do all the work:

```
make convert    # the main job: trim, then eight conversions of the whole circuit at the typical corner
make check      # the tests: build, pytest, the core's layout and rules, then signoff run on both configurations
```

`.ci/run` installs what it uses and calls `make check`.
