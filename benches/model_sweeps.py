#!/usr/bin/env python3
"""Model sweeps outside CI: ramp linearity, the -1 dBFS tone, and error against settling time."""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from livtri import linearity, model, sndr  # noqa: E402
from livtri.codes import FULL, H_VOLTS  # noqa: E402

RATE = 2e6
TONE_HZ = 0.9e6
TONE_DBFS = -1.0
RAMP_PER_CODE = 64
SETTLING = (2.5, 2.1, 1.25)      # T_D over tau, from the paper's section 4 and section 3.2
MISMATCH_SEEDS = range(1, 9)


def ramp(per_code):
    """Evenly spaced inputs from just below code 0 to just above code 1023, in volts."""
    count = (FULL + 2) * per_code
    return (np.arange(count) + 0.5) * 2 * H_VOLTS / per_code - (FULL + 2) * H_VOLTS


def tone_record(converter):
    return model.tone_codes(converter, TONE_HZ, RATE, TONE_DBFS, sndr.RECORD)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=ROOT / "benches" / "model_typical.toml", type=Path)
    args = parser.parse_args()
    params = model.read_parameters(args.params)
    shown = args.params.relative_to(ROOT) if args.params.is_relative_to(ROOT) else args.params
    print(f"parameters: {shown}")

    # ramp linearity at the given parameters
    vin = ramp(RAMP_PER_CODE)
    found = linearity.measure(vin, model.Converter(params).convert(vin))
    print(f"ramp, {RAMP_PER_CODE} conversions a code: DNL {found.dnl.min():+.3f} / {found.dnl.max():+.3f} LSB, "
          f"INL {found.inl.min():+.3f} / {found.inl.max():+.3f} LSB, missing codes {len(found.missing)}")

    # tone
    cycles, codes = tone_record(model.Converter(params))
    spectrum = sndr.measure(codes, cycles)
    print(f"tone {cycles} cycles in {sndr.RECORD} ({cycles / sndr.RECORD * RATE / 1e3:.1f} kHz), {TONE_DBFS} dBFS: "
          f"SNDR {spectrum.sndr_db:.2f} dB, SNR {spectrum.snr_db:.2f} dB, THD {spectrum.thd_db:.2f} dB, "
          f"ENOB {spectrum.enob:.2f}")

    # the same tone with each error term alone, and over mismatch seeds
    quiet = model.Parameters.ideal(comparison_time_ns=params.comparison_time_ns, attenuation=params.attenuation,
                                   noise_seed=params.noise_seed, mismatch_seed=params.mismatch_seed)
    terms = {
        "quantization alone": quiet,
        "kT/C": replace(quiet, sampling_capacitance_pf=params.sampling_capacitance_pf),
        "capacitor mismatch": replace(quiet, capacitor_mismatch_pct_um=params.capacitor_mismatch_pct_um),
        "settling": replace(quiet, dac_tau_ns=params.dac_tau_ns),
        "comparator offsets": replace(quiet, offset_pattern=params.offset_pattern, offset_mv=params.offset_mv,
                                      trim_step_mv=params.trim_step_mv),
        "comparator noise": replace(quiet, noise_uv_rms=params.noise_uv_rms),
    }
    for name, alone in terms.items():
        print(f"  {name:<20} SNDR {sndr.measure(tone_record(model.Converter(alone))[1], cycles).sndr_db:.2f} dB")
    seeds = [sndr.measure(tone_record(model.Converter(replace(params, mismatch_seed=seed)))[1], cycles).sndr_db
             for seed in MISMATCH_SEEDS]
    print(f"  mismatch seeds {MISMATCH_SEEDS.start} to {MISMATCH_SEEDS.stop - 1}: "
          f"SNDR {min(seeds):.2f} to {max(seeds):.2f} dB")

    # section 4 of the paper: an ideal converter but for settling
    vin = ramp(16)
    ideal = np.floor((vin / H_VOLTS + FULL) / 2).clip(0, FULL - 1)
    for ratio in SETTLING:
        settling = model.Parameters.ideal(comparison_time_ns=params.comparison_time_ns,
                                          dac_tau_ns=params.comparison_time_ns / ratio)
        errors = model.Converter(settling).convert(vin) - ideal
        print(f"T_D = {ratio:.2f} tau: worst error {np.abs(errors).max():.0f} LSB, rms {math.sqrt(np.mean(errors ** 2)):.3f} LSB, "
              f"{np.count_nonzero(errors) / len(errors) * 100:.1f} % of conversions off")


    # the shortest comparison time, in steps of tau/4, from which on every ramp code is exact
    exact = None
    for ratio in np.arange(8.0, 1.0, -0.25):
        settling = model.Parameters.ideal(comparison_time_ns=params.comparison_time_ns,
                                          dac_tau_ns=params.comparison_time_ns / ratio)
        if np.any(model.Converter(settling).convert(vin) != ideal):
            break
        exact = ratio
    if exact is None:
        print("some ramp code is off even at T_D = 8 tau")
    else:
        print(f"every ramp code exact from T_D = {exact:.2f} tau")


if __name__ == "__main__":
    main()
