# Model bench on the drawn comparator core

The model bench of `signoff/livtri.toml`, which the specification's sndr row judges at every corner, runs as `python3 benches/model.py --drawn-core` on the drawn core alone (its `cell` is `comparators`, which that configuration lists with its layout, so `$SIGNOFF_NETLIST` holds the core as extracted). The whole-circuit and block benches of that configuration keep the schematic comparators: each lists the schematic cells that it instantiates, and the whole-circuit benches are command benches that build their decks from the project's levels. The bench runs the same behavioural model as on the schematic, on the same coherent -1 dBFS tone, and prints the same figures. Only the block runs that feed the model differ. The comparator figures come from the extracted core. The DAC is not drawn, so its figures come from the schematic DAC cells, which is what the product has. The bench reads them from `build/xschem` (built by `make netlists`, which CI runs before signoff) into `dac_cells.spice` in its run folder, and fails with a pointer to `make netlists` when one is missing. The planted fault unsized_msb_pullup patches a DAC cell and rebuilds the netlists, so the bench sees it there too.

Until then the bench ran in the drawn core's configuration, with its own row sndr_extracted at fast_hot alone, and the sndr row took its comparator figures from the schematic comparators, although the specification names the extracted ones. The figures below are from those runs (`signoff sim signoff/livtri_core.toml model`), on the same bench and netlist.

| Figure | Deck | Netlist | nbias |
|---|---|---|---|
| tau_ns | benches/cdac.sp | schematic DAC cells | |
| sampling_pf, unit capacitor area | the AC deck of livtri/modelbench.py | schematic DAC cells | |
| alpha of each copy | livtri/attenuation.py | schematic DAC cells with the extracted core on the top plates | bench reference, vcmt from a 0.65 V source |
| noise_uv_rms | benches/core_noise.sp | extracted core, upper comparator driven | bench reference |
| residual of each comparator, trim step | livtri/core.py, trim mode "step" | extracted core | bench reference |

The bench reference is the one of the core's trim bench (5 uA into one tail unit), since the bias is not drawn. In the alpha run the drawn core comes first in the netlist, because ngspice keeps the first definition of a subcircuit and ignores the rest.

## Noise

The deck holds the whole core, drives the upper comparator (thn against thp) and keeps the other two at the common mode, with every latch in reset and every trim at code 16, as benches/comparator_noise.sp does for one schematic comparator. The gain comes from the noise run itself (output over input-referred spectrum at 1 kHz), which saves an AC run and its operating point. All three comparators gave 102.74 uV at tt, the same to five digits, so the deck drives only one.

The extracted core reads lower than the schematic (102.7 against 136.7 uV at tt) with the same gain (6.45 against 6.41) and the same white density (10.06 against 10.15 nV/√Hz). The difference is bandwidth. The extraction puts 43 fF of wiring on each preamp output against the schematic's 5 fF estimate, and 38 fF more on each output of the schematic deck gives 105.6 uV.

## Trim run

The trim uses the offset-only search of the core's trim bench (raw threshold at code 16 first, then the code that it predicts) with a dropped cycle after every code change and the bench reference. At the corner the run then brackets the residual at the trim code and the threshold at the neighbouring code across zero, both to 10 uV (`trim.measure_steps`). Each comparator starts on the code that it stands on and moves once, and the three move in the same cycle, so the step costs one dropped cycle. The trim step is the mean of the three, as in the schematic bench. At tt the same run goes on after the search. At the other corners a second run starts on the trim codes.

| Corner | Cycles at 27 C | Cycles at the corner |
|---|---|---|
| tt | 35 in one run (one restart after a stalled time step) | |
| slow_cold | 21 | 15 |
| fast_hot | 21 | 16 |

A bisection search with the full measurement (code 16, code 0 and code 31 as well) would move the codes about five more times, each with a dropped cycle, for figures that the model does not use.

## Results

Each corner is one run of `signoff sim signoff/livtri_core.toml model --corner CORNER --samples 0 -j 1` at 80c80ff on the core with shielded top plates (note on top-plate coupling), timed with `/usr/bin/time` (user time, signoff included). The tt and slow_cold runs ran side by side, and the fast_hot run beside two others.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| sndr_db | 60.59 dB | 60.67 dB | 60.48 dB |
| sndr_measured_db and sndr_worst_outward_db | 60.63 and 60.59 dB | 60.67 and 60.68 dB | 60.51 and 60.48 dB |
| noise_uv_rms | 102.7 uV | 80.0 uV | 124.1 uV |
| residual hi, mid, lo | 0.561, -0.069, -0.066 mV | 0.347, -0.068, -0.483 mV | 0.769, -0.093, -0.104 mV |
| trim_step_mv | 0.627 mV | 0.417 mV | 0.873 mV |
| tau_ns | 1.143 ns | 1.447 ns | 0.818 ns |
| alpha hi (lo), mid | 0.6169, 0.8912 | 0.6177, 0.8930 | 0.6146, 0.8865 |
| sampling_pf | 8.875 pF | 9.685 pF | 8.064 pF |
| CPU | 2.07 min | 2.69 min | 2.90 min |

Before the plates were shielded the same runs gave 60.59, 60.68 and 60.48 dB, and took 3.37, 3.78 and 3.26 CPU minutes, each alone on the machine. The residuals moved by up to 0.62 mV. The thresholds at code 16 sit 0.06 mV lower than before, which is enough to move a comparator to the neighbouring code, and at tt the lower comparator now ends at -0.07 mV where it ended at -0.68 mV.

On the first drawing that run took 23 s for the cdac deck, 16 s for the noise, 85 s for the trim search at 27 C, 53 s at the corner, 15 s for alpha and under a second for the rest. The schematic model bench gave 60.47 dB at tt and 60.37 dB at fast_hot (run AA), so the drawn core is 0.1 dB better. Its lower noise outweighs its lower alpha.

The extracted core lowers alpha from 0.6345 to 0.6169 for the outer copies and from 0.9285 to 0.8912 for the middle one at tt. Each top plate carries 67 fF of wiring against a 10 fF wire load in the schematic level, 31 fF of it to the other plate of its pair and 34 fF to the vssa shields around them.

## The bench reference against the bias cell

The trim step spreads from 0.42 mV at slow_cold to 0.88 mV at fast_hot, against 0.64 to 0.68 mV for the schematic trim bench, which runs the bias cell. The step is I_unit / gm, and with a fixed 5 uA the preamp's gm follows temperature and process, which the constant-gm bias cell takes out. The same extracted core with the schematic bias cell gave a step of 0.68 mV at slow_cold. The noise moves the same way:

| nbias | tt | slow_cold | fast_hot |
|---|---|---|---|
| bench reference, 5 uA | 102.7 uV | 80.1 uV | 124.2 uV |
| schematic bias cell | 104.9 uV | 94.1 uV | 118.0 uV |

fast_hot stays the worst corner either way, and there the bench reference reads 5% high, so the row errs on the safe side. The step enters only the worst outward pattern, which moved the SNDR by 0.04 dB at most.

## Design failures

- When the model bench first moved into `signoff/livtri.toml`, the deck benches there had no cell list, so signoff gave them every cell of the configuration, the drawn core's extracted netlist included, in place of the deck's own `.subckt comparators` from `spice/comparators.sp`. The wakeup deck then simulated the extracted core on Sparse 1.3 and had taken 25 CPU minutes a corner when we stopped it (2.6 before). The block decks now list the schematic cells that they instantiate, and give their earlier figures to the digit at tt. The wakeup deck instantiates the whole macro, so it runs as a command bench (benches/wakeup.py) that includes the deck with the project's levels inline, as convert does, and gives the same wake-up time (0.438628 us at tt) in the same 2.6 CPU minutes.
- The DAC decks first ran at ngspice's defaults, since the core's configuration had no `[spice]` options, and tau came out 1.137 ns at tt against 1.143 ns in the schematic bench on the same cells. The configuration now sets `method=gear reltol=1e-4` as `signoff/livtri.toml` does. The trim runs set their own method and tolerance after the header, so the trim bench runs as before.
- The alpha run with the extracted core took 16 CPU seconds, 12 of them in a plain Newton attempt that ends in gmin stepping anyway. With `noopiter` (drawn core only) it took 4 s at the default tolerance, with alpha the same to nine digits.
- The first noise deck took an AC run for the gain and a noise run, each with its own operating point on Sparse 1.3 (46 CPU seconds). The gain now comes from the noise run, with `noopiter`, in 17 s, and the figure is the same to five digits. KLU would be faster, but ngspice refuses `.noise` with it.

## Floating top plates

The trim runs drive the top plates through 1 kOhm, and the model has no term for charge that the comparators couple into them. In the converter the plates float during conversion. In the first drawing each output spine ran beside the p top-plate spine of its copy with 23.9 fF between them. A trial deck with the extracted core, tmp and tmn on 2.49 pF each and +5 mV sampled between them, showed tmp step by +11 mV when c_mid rose, and the comparator then toggled every cycle on a constant input. The plates are now shielded, and the kick bench of the core's configuration holds the step of a decision on floating plates to 0.25 mV at every corner. It measures 4 to 8 uV, against 10.7 mV on the first drawing (note on top-plate coupling).
