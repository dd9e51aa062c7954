# Crossings of the ranges

Each block's shortest bench was run once at the crossings of the specification's ranges that the three sign-off corners do not cover, and the whole circuit converted at both ends of the input common-mode range at slow_cold (R6 of the design review). These runs are outside CI. `make crossings` repeats them, with the corners in `benches/crossings.toml`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_passives_fast | ss | 1.08 V | -40 C | bcs |
| fast_passives_slow | ff | 1.32 V | 85 C | wcs |

## Block benches

Run F: `signoff sim benches/crossings.toml sampler cdac comparator comparator_noise bias trim --corner fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0 -j 3`, on the circuit with the first trim DAC and the earlier trim search (before the single-session search).

| Figure | Limit | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| Bias start-up current | ≥ 1 uA | 6.72 uA | 3.46 uA | 5.92 uA |
| vcmt error after release | ≤ 10 mV | 2.54 mV | 0.79 mV | 0.65 mV |
| smp_top to switch gap | ≥ 200 ps | 741 ps | 899 ps | 576 ps |
| Switch to drv_en gap | ≥ 200 ps | 894 ps | 1067 ps | 647 ps |
| Input switch Ron | ≤ 100 Ohm | 40 Ohm | 61 Ohm | 24 Ohm |
| DAC time constant | ≤ 3 ns | 0.77 ns | 1.21 ns | 0.98 ns |
| Remainder step lost | ≤ 1 h | 0.024 h | 0.013 h | 0.017 h |
| Preamp tail margin | ≥ 50 mV | 225 mV | 122 mV | 233 mV |
| Preamp pair margin | ≥ 50 mV | 84 mV | 357 mV | 236 mV |
| Latch decision | ≤ 8 ns | 0.66 ns | 1.30 ns | 0.47 ns |
| Comparator noise, estimate | ≤ 200 uV | 184 uV | 124 uV | 155 uV |
| Trim step, least | ≥ 0.6 mV | **0.13 mV** | 0.70 mV | **0.31 mV** |
| Trim step, most | ≤ 0.7 mV | **0.75 mV** | 0.70 mV | 0.66 mV |
| Trim range down and up | ≥ 9.6 and 9.0 mV | 11.0 and 11.0 mV | 11.9 and 11.1 mV | 10.4 and 10.1 mV |
| Outer residuals outward | 1 | **0** | 1 | **0** |

Every block held its rows at the crossings except the first trim DAC, whose first unit was weak at the hot corners (C3): the step between codes 16 and 17 shrank, and the upper residual found at 27 C turned inward. The preamp pair margin is least at fast and hot with the low supply (84 mV), still above its 50 mV.

The trim DAC with one switch a path and the power-down hold on its mirror gate mends it. Run H: `signoff sim benches/crossings.toml trim --corner fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0 -j 3`, on the present circuit.

| Figure | Limit | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| Trim step, least | ≥ 0.6 mV | 0.687 mV | 0.668 mV | 0.648 mV |
| Trim step, most | ≤ 0.7 mV | 0.696 mV | 0.668 mV | 0.668 mV |
| Trim range down and up | ≥ 9.6 and 9.0 mV | 10.88 and 10.22 mV | 10.88 and 10.23 mV | 10.36 and 9.73 mV |
| Outer residuals outward | 1 | 1 | 1 | 1 |
| Offset after trim, worst of three | ≤ 1.9 mV | 0.69 mV | 0.67 mV | 0.66 mV |

The other block benches of run F were not repeated on the present circuit, and neither was run G.

## Input common mode

Run G: `signoff sim benches/crossings.toml convert --corner slow_cold --at vcm_in=0.45,0.55 --samples 0 -j 2`, on the circuit with the earlier trim search.

| Input common mode | Conversion error | Inward shift of the outer thresholds | Supply power |
|---|---|---|---|
| 0.45 V | 1 LSB | 0.5 h | 94.1 uW |
| 0.55 V | 1 LSB | 0.5 h | 92.7 uW |

Both ends of the common-mode range convert within the limit at slow_cold, where the preamp has the least headroom, so R6 is closed.
