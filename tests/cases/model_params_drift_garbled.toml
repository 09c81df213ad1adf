# Written by hand for the model tests: the drift slice with the letter O for a zero in one row, which must not load.
# Run: none, not from a simulation.

corner = "typical"
process = "tt"
vdd = 0.7
temp = 25.0
cscale = 1.0
wire = 1.0
fine_step_max_pct = 0.0112
time_step_s = 3.5e-12
provisional = false
notes = ["test input"]

[band_table]
bands = [10, 11, 12, 40, 41, 42]
period_fine0_s = [1.80e-10, 1.82e-10, 1.85e-10, 2.76e-10, 2.80e-10, 2.85e-10]
period_fine128_s = [1.78e-10, 1.80e-10, 1.83e-10, 2.73e-10, 2.77e-10, 2.81e-10]
period_fine255_s = [1.75e-10, 1.78e-10, 1.81e-10, 2.70e-10, 2.74e-10, 2.78e-10]

[drift]
drift_bands = [10, 40]
vdd_points = [0.665, 0.7, 0.735]
vdd_ratio = [[0.95, 1.0, 1.05], [0.94, 1.0, 1.06]]
temp_points = [0.0, 25.0, 105.0]
temp_ratio = [[1.03, 1.0, 0.94], [1.02, 1.0, 0.93]]

[detector]
detector_offset_s = 0.5e-12
detector_noise_s = 0.3e-12

[dco_noise]
white_fm = 1e-16
flicker_fm = 1e-11

[drift_table]
# vdd (V), temp (C), band, period at fine 0, 128 and 255 (s)
drift_periods = [
  [0.735, 25.0, 40, 2.64e-10, 2.61e-10, 2.58e-10],
  [0.735, 25.0, 41, 2.68e-10, 2.65e-1O, 2.62e-10],
  [0.665, 0.0, 40, 2.80e-10, 2.76e-10, 2.73e-10],
  [0.7, 25.0, 20, 2.07e-10, 2.05e-10, 2.03e-10],
]
