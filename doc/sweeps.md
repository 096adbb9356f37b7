# Long runs

These runs are too long for CI. Each is a make target, and its results are recorded here, failures included.

## Noise of calibrated conversions

`make noise-sweep` runs the `phase_noise` bench at tt over the ETF span (0 to 125 C in five points), at 0.8 and 1.6 mV and with the channel at 27 and 125 C: 20 runs, about 45 s of CPU each. Each run takes the OTA's input-referred density at 1 MHz from `.noise` on the extracted core and the thermopile's 8 kOhm at the run's temperature, and drives the ideal loop of the model with them as seeded white noise, because ngspice's devices make no noise in a transient. The figures are estimates on the model.

The table gives the rms phase in degrees of 400 back-to-back 1 ms conversions (1000 periods) with the channel at 125 C, and of one calibrated 128-period conversion over 100 power-ups, each with its own calibration and noise (`make noise-sweep` on commit 5713c9d, 2026-12-21, model with the OTA density of the extracted core).

| ETF (C) | 1 ms, 0.8 mV | 1 ms, 1.6 mV | 128 periods, 0.8 mV, 27 C | 128 periods, 0.8 mV, 125 C | 128 periods, 1.6 mV, 27 C | 128 periods, 1.6 mV, 125 C |
|---|---|---|---|---|---|---|
| 0 | 0.056 | 0.029 | 0.174 | 0.198 | 0.147 | 0.176 |
| 31.25 | 0.055 | 0.028 | 0.181 | 0.205 | 0.146 | 0.171 |
| 62.5 | 0.054 | 0.028 | 0.165 | 0.205 | 0.135 | 0.162 |
| 93.75 | 0.054 | 0.027 | 0.182 | 0.204 | 0.174 | 0.188 |
| 125 | 0.054 | 0.028 | 0.159 | 0.194 | 0.111 | 0.135 |

The 1 ms figure stays within 0.056 deg at 0.8 mV over the span, against the limit of 0.08 deg, and halves at 1.6 mV. One calibrated 128-period conversion carries 0.11 to 0.21 deg rms, because the calibration's own 128 periods add their noise through the correction. The spread of the 128-period column between span points (0.16 to 0.21 deg at 0.8 mV and 125 C) is about what 100 power-ups resolve (about 7 % of the rms).
