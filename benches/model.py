#!/usr/bin/env python3
"""Model bench: the DAC time constant, the comparator noise, the trim residuals and steps, the copies'
attenuation and the sampling capacitance at the corner from the bench's own block runs, then the
behavioural model on a coherent -1 dBFS tone near 0.9 MHz at 2 MS/s."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from livtri import attenuation, model, modelbench, sndr, spice  # noqa: E402
from livtri.bench import Bench, figure  # noqa: E402
from livtri.trim import COMPARATORS  # noqa: E402

bench = Bench()
header, netlist, folder = bench.header, bench.netlist, bench.folder

# block runs at the corner
cdac = spice.run(modelbench.deck_from_file(ROOT / "benches" / "cdac.sp", header, netlist), folder, "cdac")
tau_ns = modelbench.figure_from(cdac, "tau_ns")
noise = spice.run(modelbench.deck_from_file(ROOT / "benches" / "comparator_noise.sp", header, netlist), folder, "noise")
noise_uv = modelbench.figure_from(noise, "noise_uv_rms")
sampling_pf = modelbench.capacitance_pf(spice.run(modelbench.sampling_deck(header, netlist), folder, "sampling"))
unit_area = modelbench.unit_area_um2(Path(netlist).read_text())
codes, found, _ = bench.trim()
alpha = attenuation.measure(header, netlist, folder)
residual_mv = {name: found[name]["residual"] * 1e3 for name in COMPARATORS}
step_mv = sum(found[name]["step"] for name in COMPARATORS) / len(COMPARATORS) * 1e3

# the model with the measured residuals, then with the worst outward pattern within one step
records = {}
for pattern in ("measured", "worst_outward"):
    values = modelbench.parameters(spice.corner_temp(header), sampling_pf, tau_ns, alpha, residual_mv, step_mv,
                                   noise_uv, pattern, unit_area)
    params = model.read_parameters(modelbench.write(folder / f"model_{pattern}.json", values))
    cycles, record = model.tone_codes(model.Converter(params))
    records[pattern] = sndr.measure(record, cycles)

worst = min(records.values(), key=lambda spectrum: spectrum.sndr_db)
figure("sndr_db", worst.sndr_db)
figure("snr_db", worst.snr_db)
figure("thd_db", worst.thd_db)
figure("enob", worst.enob)
figure("sndr_measured_db", records["measured"].sndr_db)
figure("sndr_worst_outward_db", records["worst_outward"].sndr_db)
figure("tau_ns", tau_ns)
figure("noise_uv_rms", noise_uv)
figure("sampling_pf", sampling_pf)
figure("trim_step_mv", step_mv)
for name in COMPARATORS:
    figure(f"alpha_{name}", alpha[name])
    figure(f"residual_{name}_mv", residual_mv[name])
