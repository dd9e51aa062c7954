# Behavioural model

livtri/model.py converts differential inputs the way the sequencer does, with the analog errors of the DAC copies and the comparators around it. The algorithm is that of "Conversion Rate Improvement of SAR ADC with Digital Error Correction" (section 2.1, Table 1), in the form rtl/sar_logic.sv implements it. We keep 2 Vm and 2 Vr(n) as integers in half units of h, so Vr(11) = h/2 after the correction step stays exact. At step n the three comparators see Vm + Vr(n), Vm and Vm - Vr(n), the count of ones picks the move (+3, +1, -1 or -3 times Vr(n+1)), and Vm(n+1) saturates at ±(1024 - Vr(n+1)) h. Step 10 is the extra correction step, and the code is floor((Vm(11) + 1024 h) / 2 h).

## Error terms

| Term | How it is modelled |
|---|---|
| kT/C | Gaussian noise of 2kT/C (differential, C per side) added to the sampled input, once a conversion |
| Capacitor mismatch | every unit capacitor of the six main arrays and the four remainder arrays drawn with σ = mismatch / √(unit area), from the mismatch seed |
| Attenuation | a parasitic capacitance on each top plate sized so that the nominal array gives the copy's alpha, and the input common mode entering through any side-to-side mismatch |
| Settling | each copy's threshold moves first-order toward its new target at every code change, the comparator decides after T_D, and the next step starts from where the threshold stands after 2 T_D |
| Comparator offset | at the comparator input, referred to the input through the copy's attenuation, positive when it raises the threshold |
| Comparator noise | Gaussian at every decision, referred the same way, from the noise seed |

The settling is the one the logic bench gives its behavioural DAC. Step 1 starts from the sampled input, because the top plates leave sampling at vcmt.

The worst outward pattern puts the upper threshold one trim step up, the lower one one trim step down and the middle one half a step up. That is the most the trim search leaves, since it trims the outer comparators outward and the middle one to its nearest zero.

## Parameters

A bench writes the parameters as TOML or JSON with exactly these keys. A missing, unknown or out-of-range key, a wrong type or a file that does not parse raises `ParameterError` with the file and the key.

| Key | Unit | Typical |
|---|---|---|
| comparison_time_ns | ns | 20.833 |
| temperature_c | C | 27 |
| input_common_mode_v | V | 0.5 |
| sampling_capacitance_pf | pF per side | 8.87 |
| dac_tau_ns | ns | 1.143 |
| unit_capacitor_area_um2 | um² | 1.3225 |
| capacitor_mismatch_pct_um | % um | 1.0 |
| mismatch_seed, noise_seed | integer | 1, 2 |
| trim_step_mv | mV | 0.676 |
| offset_pattern | "measured" or "worst_outward" | worst_outward |
| attenuation.hi, .mid, .lo | | 0.6169, 0.8912, 0.6169 |
| offset_mv.hi, .mid, .lo | mV at the comparator | unused when worst_outward |
| noise_uv_rms.hi, .mid, .lo | uV rms at the comparator | 102.7 |

The typical set is benches/model_typical.toml, which holds what the model bench measured at tt in run AG (`.ci/run` on a clean clone of 8e850fc): the cdac bench's tau and the sampling capacitance from its AC run on the schematic DAC, and the attenuation, the trim step and the comparator noise with the extracted comparator core (note on the model bench on the drawn core). The comparator noise comes from .noise and is an estimate.

## Use

```python
from livtri import model, sndr
params = model.read_parameters("corner.toml")
converter = model.Converter(params)              # draws the capacitors once
codes = converter.convert(vin_volts)             # numpy array of inputs
codes, decisions, vm2 = converter.convert(vin_volts, trace=True)
code, vm2_trail = model.replay([(0, 1, 1), ...]) # ten decision triplets to a code
cycles, codes = model.tone_codes(converter)      # -1 dBFS near 0.9 MHz, 4096 samples
spectrum = sndr.measure(codes, cycles)           # sndr_db, snr_db, thd_db, enob
```

livtri/sndr.py takes a 4096-sample record without a window, so the tone must be coherent. It fails when a bin within two of the tone holds more than -40 dBc, when the tone is not at the expected bin, and on a record that is short, not finite or not numbers. Distortion is the 2nd to 9th harmonics, folded. livtri/linearity.py places each transition of a slow even ramp from the code histogram and gives DNL, end-point INL and the missing codes.

## Agreement with the sequencer

tests/test_model.py builds rtl/sar_logic.sv in Icarus with a bench in tests/cases that reuses the logic bench's settling DAC and prints the code of every input of a sweep. The model gives the same code on every input: 1914 inputs at tau = 9.9 ns (the logic bench's sweep, 132 of them 1 LSB off in both), and 3864 inputs at tau = 3.0 ns with offsets of -0.613, +0.29 and +0.457 h. `make logic-bench` reports a worst error of 1 LSB at 9.9 ns, as the model does on the same sweep.

## Results

Run `make model-sweeps` with the typical parameters of benches/model_typical.toml above, mismatch seed 1 and noise seed 2. These are model figures. No corner other than typical was run.

| Figure | Value |
|---|---|
| DNL, 64 conversions a code | -0.58 / +0.53 LSB |
| INL, end-point | -0.48 / +0.22 LSB |
| Missing codes | 0 |
| SNDR, -1 dBFS, 1843 cycles in 4096 (899.9 kHz) | 60.59 dB |
| SNR / THD | 60.69 dB / -77.1 dB |
| ENOB | 9.77 |
| SNDR over mismatch seeds 1 to 8 | 60.28 to 60.59 dB |

The same tone with one term at a time gives 60.95 dB for quantization alone, 60.93 dB with kT/C, 60.82 dB with capacitor mismatch, 60.95 dB with settling, 60.94 dB with the worst outward offsets and 60.54 dB with comparator noise. Comparator noise dominates, because 103 uV at an outer comparator is 166 uV at the input. With the schematic comparators of run AD (137 uV, alpha 0.6345) the tone gave 60.47 dB and the noise term alone 60.26 dB.

The experiment of the paper's section 4 repeats on an ideal converter but for settling, over a ramp of 16 inputs a code:

| T_D / tau | Worst error | rms error | Conversions off | Paper (section 4) |
|---|---|---|---|---|
| 2.50 | 1 LSB | 0.18 LSB | 3.1 % | correct codes |
| 2.10 | 1 LSB | 0.26 LSB | 6.8 % | (2.1 tau from equations 1 and 2 of section 3.2) |
| 1.25 | 3 LSB | 0.51 LSB | 24.8 % | about 1 LSB of error |

Every ramp code is exact from T_D = 3.5 tau. The paper's figures show single conversions, and the ramp finds more. The outer thresholds of the correction step fall on code boundaries with no redundancy left, so what remains of the last move (up to 4 h times e^(-T_D/tau)) shifts those boundaries directly. At 2.5 tau that is up to 0.33 h, enough for 1 LSB on inputs that close to a boundary. At the design's tau of 0.8 to 1.5 ns, T_D is 14 to 26 tau and settling costs nothing.

## Outward offsets are not all undone

An outward residual is not fully absorbed. With the worst outward pattern of the earlier typical set (a 0.67 mV trim step and an outer attenuation of 0.650, before the set took the model bench's figures), 19 % of the conversions of a ramp of 32 inputs a code are 1 LSB off, and the code stays monotonic with no missing code. The boundary at 512 h (codes 767 and 768) shows why: the upper comparator reads an input just above it low at step 1, Vm then climbs from below, and at step 10 the same comparator decides that boundary at Vm(10) + 1 h with the same offset. The boundary moves by the offset referred to the input (1.05 h for 0.67 mV through 0.65). This costs about 0.01 dB of SNDR at typical. With residuals of the same size inward, the code of the same ramp steps backwards 681 times, as the design review found.

## Not modelled or not run

- Capacitor mismatch is drawn per unit capacitor. The kit's statistical model applies its mismatch to each device instance, and the schematic draws a bit as one instance with m = 512, so a SPICE mismatch run of the array would spread the large bits more than this model does.
- The kT/C term uses one capacitance per side, so sampling on the top plates and bottom plates is not split.
- Reference and supply ripple, the input switch's distortion and the latch's metastability are not modelled.
- Only the typical parameter set was run here. The model bench, which measures the parameters at each corner and holds the SNDR to the specification's row, is described in the note on the model bench on the drawn core.
