# Model parameters for the tests: settling, mismatch, offsets and noise all on
comparison_time_ns = 20.833
temperature_c = 27.0
input_common_mode_v = 0.5
sampling_capacitance_pf = 6.7
dac_tau_ns = 1.5
unit_capacitor_area_um2 = 1.3225
capacitor_mismatch_pct_um = 1.0
mismatch_seed = 11
noise_seed = 12
trim_step_mv = 0.67
offset_pattern = "measured"

[attenuation]
hi = 0.65
mid = 0.963
lo = 0.65

[offset_mv]
hi = 0.42
mid = -0.18
lo = -0.55

[noise_uv_rms]
hi = 168.0
mid = 160.0
lo = 150.0
