# Trim bench

The trim bench finds the trim codes at 27 C and 1.2 V and then measures, at the corner, the residual at each code, the step to the neighbouring code across zero, the threshold at code 16 and the thresholds at codes 0 and 31. Every decision comes from a transient of the three comparators with their bias and their 24 MHz clock.

## One run, one decision a cycle

The core runs in one interactive ngspice session (`ngspice -p`) for each condition. Python stops the transient 2 ns before the end of each clock cycle, reads the three SR-latch outputs and alters the PWL sources of the trim pins and top plates, which ramp to their new values in 0.2 ns. The search therefore chooses each input from all the decisions before it. Each comparator runs its own search, and the three run side by side in the same cycles.

| Step | Cycles | Bracket |
|---|---|---|
| Warm-up | 1 | |
| Trim code by bisection, at +50 uV (upper), 0 (middle), -50 uV (lower) | 5 | |
| The middle comparator's nearer side, one decision at half a nominal step | 0 or 1 | |
| Residual at the corner, and one decision at 0 if the bracket straddles it | 6 to 8 | 10 uV |
| Neighbouring code across zero, which gives the step | 6 | 10 uV |
| Code 16 (raw offset), unless it was one of the two above | 0 to 5 | 80 uV |
| Code 0, then code 31 from code 0 | 4 and 3 | 80 uV |

A nominal run takes 27 cycles at each corner (the runs at 27 C and at the corner together), and a mismatch sample 34 to 40, because its codes lie further from 16. A cycle costs 1.1 to 2 CPU seconds, depending on the corner and on how busy the machine is, so a nominal run of `signoff sim` took 51 to 62 CPU seconds with two other workers on the machine (41 to 50 on a quieter one), against 206 for the 26 batch runs of the first bench at fast_hot. The first decision after the operating point can differ from later ones by 16 uV, so every run starts with a warm-up cycle.

A bracket starts from a guess (where the search at 27 C left the residual, a step of 0.65 mV, or the steps times the codes) and widens, twice as far each time, when a decision shows the threshold outside it. Once the bracket has shrunk to a quarter of the guess with one end still untested, that end is tried first. At tt, and in the mismatch samples, the corner is the trim condition itself, so one run does both parts and the second part starts from the brackets of the first. At slow_cold and fast_hot the corner run is a second session.

Thresholds at one code repeat within about ±6 uV across different histories of decisions and codes, so the step figure is good to about 0.01 mV.

## Outer guard

In a nominal run all three comparators sit within 10 uV of zero at code 16, and that moves by 10 to 20 uV from 27 C to a corner. With the outward rule taken against exactly zero, the upper comparator could keep code 16 and end a few uV inward at the corner. The outer codes are therefore found against +50 uV and -50 uV, so the upper residual lies between 50 uV and one step above that.

## Integration and restarts

The core runs with trapezoidal integration, which is 20 to 30% faster than gear at slow_cold, and thresholds from the two agree within one 8 uV step of the search. A `tran` step of 2 ns instead of 1 ns ran 3.6 times faster but moved one threshold by 16 uV, so the step stays at 1 ns.

Resumed runs stopped with "timestep too small" during a latch decision, two or three runs in twenty at first and often at slow_cold, while a batch run of the same PWL sources passed the same point. Each case had two comparators in exactly the same or exactly mirrored states: in a nominal run the outer ones often sit at codes 17 and 15 with opposite inputs. In the slow_cold case 2 pF on vref or a ramp 0.1 ns later still stopped at the same instant, but 1 nV more on the lower comparator's input let both cases pass. The three top-plate pairs therefore sit at common modes 0.1 mV apart (0.6501, 0.65 and 0.6499 V). Should a run still stop, a fresh run that warms up on the previous cycle's settings repeats the cycle, at most twice a cycle, because the state of the core hardly outlives a cycle. Its log carries _2 or _3 after the run's name.

## Alpha

The bench also runs one AC analysis of the cdac and the comparator core at 1 MHz, with every main bottom plate driven 1 V differential, the remainder plates at AC ground through ideal drivers, the top switches open and code 16 on the trims. The differential swing of each top-plate pair is that copy's alpha, and each residual divided by it and by 1.953 mV is the residual at the input in LSB. Each open top plate sees vcmt through 1 GOhm so that the operating point converges.

## Offset-only runs

The drawn core's configuration holds one row, the offset after trim, so its bench runs `benches/trim.py --offset-only --bench-bias --settle`. It measures only the residual at the trim code and the threshold at code 16 (the offset before trim, printed beside the row), with no step, range or alpha. Because the extracted trim DAC needs a dropped cycle after every code change (`--settle`), the search there starts from the raw offset instead of bisecting over the codes:

| Step | Cycles | Bracket |
|---|---|---|
| Warm-up | 1 | |
| Raw threshold at code 16, from +-4 mV | 7 | 80 uV |
| Move to the code that the raw threshold and a 0.65 mV step predict | 1 dropped | |
| One decision at the rule's level there (and at half a step for the middle one), then the residual | 4 to 7 | 40 uV |
| Move to the neighbour across the level, one decision that confirms the code | 1 dropped and 1 | |
| Where the neighbour does not confirm it: the neighbour becomes the code, its residual, and its own neighbour | 6 to 8 more | |

The rule is the one of the bisection (upper comparator between +50 uV and a step above, lower one likewise below -50 uV, middle one nearest zero against half a nominal step), and `tests/test_trim.py` holds the two searches to the same codes. All three comparators move their codes in the same cycle (the search yields `PHASE` and `drive` holds it until the others are ready), so a move costs one dropped cycle, not one a comparator. A residual located beyond 1.1 nominal steps from the level sends the search to the neighbour at once, since the code is then mostly wrong. The residual's bracket is 40 uV, a twentieth of a step and 2% of the row's 1.9 mV.

In the 16 mismatch samples of run Y (`signoff sim signoff/livtri_core.toml trim --corner tt -j 8`) the search took 17 to 25 cycles, 21.1 on average, against 25 to 27 for the bisection in run W, and found the same codes in every sample. The residuals came to 0.26 to 0.67 mV, each within 14 uV of run W's figure for the same sample (0.26 to 0.66 mV).

## Residual and step runs

The drawn core's model bench needs each residual and the trim step, but not the raw offset, the range or alpha, so it calls the trim in mode "step" (`Bench.trim("step", bench_bias=True, settle=True)`). The codes come from the offset-only search above. At the corner the run then brackets the residual at the trim code and the threshold at the neighbouring code across zero, both to 10 uV (`trim.measure_steps`). Each comparator starts on the code it stands on, so at tt, where the search run goes on, a comparator may start on its neighbour. The three move in the same cycle, which costs one dropped cycle. In its single runs this took 21 cycles at 27 C and 15 to 16 at slow_cold and fast_hot, and 35 in one run at tt (see the note on the model bench of the drawn core).
