# Model parameters cut off in the middle of a table
comparison_time_ns = 20.833
temperature_c = 27.0
[attenuation
hi = 0.65
