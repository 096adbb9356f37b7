# Run records

Each CI run is `.ci/run` on a clean clone of the named commit with an empty HOME, on the 8-core machine unless another is named. A figure that the README's results table quotes comes from the newest run here. The cost of a channel run and the changes judged for it are in `doc/run_cost.md`, and the stop records in `doc/stops.md`.

## CI runs

| Commit | Wall time | CPU (user) | Outcome |
|---|---|---|---|
| d111eea | 1 h 30 min | 41,462 s | every locked channel run finished; two stale pending rows ended it FAIL, mended by the next commits |
| 2bf1242 | 1 h 42 min | 42,319 s | 1.7 pF OTA-side capacitors: the channel run at tt, 0 C, 0.8 mV stopped in the controller clock's window, `startup` stopped at ss_cold and one yield sample failed its operating point; the capacitors went back to 0.7 pF |
| 04abfbd | 1 h 39 min | about 42,000 s | core SIGNOFF PASS; channel 28 of 29 rows met, `cm_phase_margin_hold` pending; channel decks 3,306 to 3,526 s of CPU each, block runs about 290 s and 70 s |
| 991cfed | 1 h 22 min (exit 2 after 4,895 s) | not recorded | hold-capacitor core, trapezoidal rule with a 10 ns cap: core SIGNOFF PASS; channel FAIL, because two corner residual runs, ss_hot among them, stopped and exited with 1 without their repeat (`doc/failures.md`) |
| 60ef6f5 | 55 min 1 s | 16,844 s user, 117 s system | core SIGNOFF PASS, channel SIGNOFF PASS; the residual decks of ss_hot and ss_cold stopped and their repeats finished; channel decks 1,146 to 1,214 s of CPU each, 2,006 and 2,067 s at ss_hot and ss_cold with their repeats, block runs 66 to 72 s and 21 to 23 s |
| ad0a712 | 44 min 15 s | 15,586 s user, 110 s system | the same figures as 60ef6f5, row for row, on a machine running nothing else; the same two ss decks stopped at the same times and their repeats finished; channel decks 1,047 to 1,089 s of CPU each, 1,856 and 1,917 s at ss_hot and ss_cold with their repeats, block runs 93 to 101 s; the channel runs took 14,033 s in all |
| 864804a | 44 min 31 s | 15,307 s user, 109 s system | documents only since ad0a712: the same figures row for row, core and channel SIGNOFF PASS, the same two ss decks stopped and repeated |
| c5771d3 | 36 min 53 s | 16,656 s user, 126 s system | 360/0.5 um input pair, 6.5 pF, booster gate capacitors and the preamplified comparator: core and channel SIGNOFF PASS, no channel deck stopped; channel decks 1,226 to 1,333 s of CPU each with all eleven sharing the eight cores, tt residual run 1,410 s with its block runs (85 s and 35 s) |
| 8007214 | 39 min 43 s | 17,791 s user, 138 s system | records of c5771d3 and the booster rows' about text only: the same figures row for row, core and channel SIGNOFF PASS, no channel deck stopped |
| 6938af6 | 1 h 11 min 57 s | 33,008 s user, 191 s system | the controller clock's documents and datasheet text only: core and channel SIGNOFF PASS, no channel deck stopped, the residual and model rows and the tt residual run's 716,953 Newton iterations as in c5771d3; on another 8-core machine (Xeon at 2.0 GHz), where each of the eleven channel decks got about 67 % of a core and took about 2,600 s of CPU (ps) and 3,800 to 3,900 s of wall time, so its CPU seconds are not comparable with the rows above |

In the run of 04abfbd the four points of `function_typical` converted at mid-span, because the command bench put the run's ETF point before the deck's own default (`doc/failures.md`). `signoff sim signoff/channel.toml channel --corner tt --samples 0 --at etf_temp=0,125 --at etf_mv=0.8,1.6` on a5afb67, which mends that, gave +0.201 deg at 0 C and +0.019 deg at 125 C at both amplitudes (0.7 pF core).

The CPU of 60ef6f5 was measured with `/usr/bin/time -v` around `.ci/run` on a clean clone with an empty HOME, while three more channel runs (the pass of 60ef6f5 below) shared the eight cores for its first 50 minutes. Its channel decks took about 1.9 ms of CPU a Newton iteration, where the runs of 504d58b and eebdede below, on a machine loaded by eight to thirteen ngspice runs and the stop instrument, took about 5.2 ms for the same decks and counts; their CPU seconds are therefore not comparable with CI's, and the counts are.

## Channel runs outside CI

| Commit | Runs | Outcome |
|---|---|---|
| b4c5ddb | eight locked channel runs of `signoff run` | finished, 3,338 to 3,662 s of analysis time each |
| 2bf1242 | eight span points (20, 45, 80, 105 C at 0.8 and 1.6 mV, tt), 1.7 pF core | no stop, but all eight were ended by the bench's wall-clock limit while other runs shared the cores |
| 6b83669 | the same eight points, 0.7 pF core | the point at 45 C and 0.8 mV stopped at 235.922 us inside the comparator clock's marks; the other seven were stopped unfinished |
| 134b46e | residual point at tt (`--at etf_temp=62.5 --at etf_mv=0.8`), 0.7 pF core | 3,474 s of CPU, 269,110 time points, 58,840 rejected, 794,290 Newton iterations; count 59, W 841, error -0.039 deg |
| 504d58b | eight span points (20, 45, 80, 105 C at 0.8 and 1.6 mV, tt) in one `signoff sim signoff/channel.toml channel --corner tt --samples 0 --at etf_temp=20,45,80,105 --at etf_mv=0.8,1.6 -j 8`, hold-capacitor core, trapezoidal rule | all eight finished without a repeat; calibrated errors +0.258 (20 C), +0.009 (45 C), +0.144 (80 C) and -0.080 deg (105 C), the same at both amplitudes (counts 35, 48, 68 and 81, W 831); 594,480 to 602,388 Newton iterations and 3,014 to 3,066 s of CPU each, eight runs sharing eight cores with three more ngspice runs |
| 504d58b | residual point at tt with the block runs and the model (`bench/channel_run.py` through signoff's header and netlist), hold-capacitor core | count 58, W 831, error +0.075 deg, agreement 0.110 deg, `hold_gain` 0.9835; `run_iterations` 721,117 (`doc/run_cost.md`) |
| 1d1afa0 | residual point at the four corners (`--at etf_temp=62.5 --at etf_mv=0.8`, so without the block runs and the model), 360/0.5 um input pair, 6.5 pF, booster gate capacitors, preamplified comparator, `-j 4` | all four finished without a repeat; errors +0.029 (tt), +0.015 (ss_hot), +0.311 (ss_cold), -0.021 deg (ff_cold), precal -0.78, -2.57, -2.83, +0.24 deg; counts 61, 54, 53, 65 and W 853, 805, 790, 882; 568,583 to 624,957 Newton iterations (599,472 at tt); 1,076 to 1,180 s of CPU a deck; `calibration_dac_drift` 0.111 to 0.230 % |
| eebdede | residual point at tt (`--at`), hold-capacitor core, gear with a 5 ns cap | count 58, W 830, error +0.112 deg; 811,880 Newton iterations, 4,315 s of CPU |
| 60ef6f5 | residual points of ss_hot, ss_cold and ff_cold (`signoff sim signoff/channel.toml channel --corner ss_hot,ss_cold,ff_cold --samples 0 --at etf_temp=62.5 --at etf_mv=0.8 -j 3`), hold-capacitor core, trapezoidal rule | ss_hot stopped at 258.925 us and ss_cold at 233.936 us, as in CI, and both repeats finished: +0.462 deg (ss_hot, count 52, W 779), +0.321 deg (ss_cold, count 50, W 769), +0.099 deg (ff_cold, count 62, W 858, no stop); 560,488, 604,377 and 622,238 Newton iterations in the decks that finished |

## Core benches on the hold-capacitor core

The benches that hold the core gave, one run each on 2026-12-21 on the reduced extraction of the core with hold capacitors (commit c0dcd9e):

| Bench | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ota_noise | noise at 1 MHz (nV/rtHz) | 10.12 | 12.79 | 9.44 | 9.37 |
| ota_gain | DC gain (dB) | | 80.16 | | |
| cmfb_loop | CM phase margin, hold off (deg) | 110.1 | 120.6 | 110.6 | 98.6 |
| cmfb_loop | CM phase margin, hold on (deg) | 75.9 | 84.6 | 84.7 | 69.1 |
| model_params | hold_gain | 0.9836 | 0.9841 | 0.9847 | 0.9822 |
| startup | CM error after start-up (mV) | 1.16 | 1.00 | 1.55 | 3.81 |
| supply | supply current (mA) | 0.2439 | | | |
| core_tran | step after the chop changes (mV) | 21.99 | 15.87 | 21.15 | 26.28 |
| core_switch | reset switch (kOhm) | 4.07 | 7.95 | 7.26 | 2.50 |
| yield | passing share of 100 samples | | 1.00 | 1.00 | |
| yield, reset open | passing share of 20 samples | | 0 | | |

Each run was `signoff sim signoff/channel.toml BENCH --corner C`, with `--at hold_on=0,1` for `cmfb_loop`, `--samples 100 --at reset_closed=1` for `yield` and `--samples 20 --at reset_closed=0` for the open reset. The core_switch and yield benches include the core's schematic files themselves, so they measure the schematic. Without the fixed 0.7 pF the integrator steps are larger: the block runs at tt read DAC steps of 10.51 and -11.92 mV, against 10.35 and -11.41 mV on the 0.7 pF core (`model_params` on the reduced extraction of commit 134b46e).
