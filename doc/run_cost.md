# Channel run cost

A channel run simulates 273.5 us of the whole channel (supply ramp, 8 settling periods, the 130-period calibration, 2 heating periods and one 130-period conversion) with the core's reduced extraction, the controller in the cosimulation and the bench's step marks. Its cost is set by ngspice's Newton iterations, because about 86 % of the analysis time is spent loading the devices and every load evaluates all of the kit's PSP103 devices (about 4.3 ms an iteration at tt). The channel bench therefore prints ngspice's own counts of its transient and of the model's block runs, and the figures below are given as counts first.

| Figure (bench output) | Meaning |
|---|---|
| `channel_timepoints`, `channel_rejected`, `channel_iterations` | time points, rejected points and Newton iterations of the channel deck |
| `model_steps_*`, `model_comparator_*` | the same counts of the two block runs (residual runs only) |
| `run_iterations` | the channel deck and the block runs together, capped by the row `run_iterations` at tt |
| `channel_cpu_s` | CPU seconds of the channel deck under the load of the run; recorded, gates nothing |
| `channel_reruns` | 1 when a stopped channel deck was repeated with its step marks moved |

## Where the iterations go

A traced build of ngspice 45 (the installed release, built outside the project with the same options and a step log) recorded what set each time step in periods 12 to 23 of the tt residual deck with gear and a 5 ns cap. A calibration period took 783 points and 3,012 iterations, and 29 % of the iterations went to steps that the truncation-error test rejected.

| Part that sets the step | Points a period | Share |
|---|---|---|
| extracted coupling capacitors on the demodulator's logic nets | 250 | 32 % |
| 5 ns step cap, in the quiet parts of the period | 174 | 22 % |
| clock block | 78 | 10 % |
| calibration DAC | 64 | 8 % |
| reference lines (wire loads and couplings of ref0 and ref1) | 58 | 7 % |
| breakpoints of sources and step marks | 57 | 7 % |
| comparator | 48 | 6 % |
| all else (controller buffers, OTA, bias) | 54 | 7 % |

The coupling capacitors that set the most steps are 21 to 40 fF between logic nets that switch in opposite directions or one after the other (px to py, nx to ny, and the inner stack nodes of the demodulator's NAND3 and AOI22 gates). Their charges lie below ngspice's charge tolerance floor, so each logic edge is resolved to the floor's accuracy whatever the capacitor's size.

## Changes judged

Each change was run over the first 30 us (11 periods of start-up, then 19 periods of calibration) and judged on two figures: the Newton iterations, and the settled integrator steps of the calibration against a gear run at reltol = 1e-4 with a 1 ns cap on the same core and corner (`bench/runstats.py kinds`, which compares the steps of each kind of period after a fit against the state, so that runs whose comparators decide differently near zero still compare like with like). The limit on the steps is 0.15 %.

| Change (30 us) | Corner | Iterations | Worst step difference | Kept |
|---|---|---|---|---|
| bench as it was: gear, 5 ns cap (0.7 pF core) | tt | 88,150 | 0.014 % | |
| bench as it was (0.7 pF core) | ss_hot | 86,512 | 0.120 % | |
| gear, chgtol = 1e-13 | tt | 55,403 | 0.094 % | no: 0.24 % at ss_hot |
| gear, chgtol = 1e-12 | tt | | comparator stopped deciding | no |
| gear, 50 ns cap | tt | 80,300 | 0.183 % | no |
| trapezoidal, chgtol = 1e-13 | tt | 46,276 | 0.029 % | no: stopped at ss_hot with a 5 ns cap, 0.26 % with 10 ns |
| trapezoidal, chgtol = 1e-13, 10 ns cap, 7 step marks in place of 18 | tt | 39,494 | 0.130 % | no |
| trapezoidal, chgtol = 1e-13, reltol = 2e-3 | tt | 34,501 | 0.396 % | no |
| trapezoidal, trtol = 2 and 4 (`xtrtol`) | tt | 31,862 and 26,923 | 0.253 and 0.181 % | no |
| trapezoidal, 20 ns cap | tt | 63,541 | 0.046 % | no: 0.178 % at ss_hot |
| couplings between two logic nets folded to ground | tt | 63,857 | 2.76 % | no |
| coupling capacitors of the logic gates' inner stack nodes removed | tt | 62,539 | 1.82 % | no |
| trapezoidal, 10 ns cap (0.7 pF core) | tt | 66,497 | 0.005 % | yes |
| trapezoidal, 10 ns cap (0.7 pF core) | ss_hot | 64,417 | 0.075 % | yes |
| bench as it was (hold-capacitor core) | tt | 90,095 | 0.019 % | |
| trapezoidal, 10 ns cap (hold-capacitor core) | tt | 68,911 | 0.007 % | yes |

Two of the rejected changes say something about the extraction rather than the solver: the logic nets' couplings and the stack nodes' capacitance move the chopper drivers' timing enough to change the integrator steps by about 2 %, so the drawn demodulator's wiring is part of the channel's behaviour and stays in the netlist that the channel runs simulate.

The model's steps deck has no XSPICE device, so ngspice keeps its truncation tolerance at 7 there. With the trapezoidal rule and a 10 ns cap it took 37,250 iterations against 59,792 with gear and a 5 ns cap (tt, hold-capacitor core), and its DAC and ETF steps moved by at most 0.09 %. With the channel's trtol of 1 it took 72,078 iterations and moved them by up to 0.18 %, so the deck keeps ngspice's own trtol.

## Whole runs

The residual run at tt (mid-span, 0.8 mV) on the hold-capacitor core, as the bench ran it before and after the change. Both were run with `bench/channel_run.py` through a header and netlist that `signoff` wrote, on a machine loaded by eight to thirteen ngspice runs, so the CPU seconds are only indicative.

| Figure | Gear, 5 ns cap (commit eebdede) | Trapezoidal, 10 ns cap (commit 504d58b) |
|---|---|---|
| channel deck: time points | 276,140 | 190,391 |
| channel deck: rejected points | 60,941 | 40,093 |
| channel deck: Newton iterations | 811,880 | 601,762 |
| steps deck: Newton iterations | 59,792 | 37,250 |
| comparator deck: Newton iterations | 82,105 | 82,105 |
| `run_iterations` | 953,777 | 721,117 |
| channel deck CPU | 4,315 s | 3,141 s |
| block runs CPU | 307 + 54 s | 174 + 55 s |
| conversion count | 58 | 58 |
| weighted calibration count W | 830 | 831 |
| calibrated error | +0.112 deg | +0.075 deg |

In the CI run of 60ef6f5 the same tt residual run gave the same counts (601,762, 37,250 and 82,105 iterations; count 58, W 831, +0.075 deg) in 1,170 s of CPU for the channel deck and 68 s and 23 s for the block runs, 1,261 s in all. The CPU seconds of the table were read on a machine loaded by eight to thirteen ngspice runs and took about 2.7 times as long an iteration as CI's.

The gear run was made by `signoff sim` at the residual point with `--at`, which skips the block runs, so its block-run counts come from `signoff sim signoff/channel.toml model_params --corner tt` on the same core. The row `run_iterations` caps the trapezoidal run's count plus 10 % (793,229) at tt.

## The CI run

`.ci/run` on a clean clone of 60ef6f5 with an empty HOME, under `/usr/bin/time -v`, took 16,844 s of user and 117 s of system CPU and 55 min 1 s of wall time on 8 cores, against the budget of 13,000 s. Its channel runs took about 15,200 s of it:

| Channel runs | CPU each (channel deck + block runs) |
|---|---|
| residual at tt and the three mismatch samples | 1,160 to 1,173 + 91 to 93 s |
| the four points of `function_typical` (no block runs) | 1,146 to 1,155 s |
| residual at ff_cold | 1,214 + 92 s |
| residual at ss_hot and ss_cold, each stopped once and repeated | 2,006 and 2,067 + 87 and 94 s |

Without the two repeats, about 2,000 s, the CI run would have taken about 15,000 s. The CI run of ad0a712, the same decks on a machine running nothing else, took 15,586 s of user and 110 s of system CPU in 44 min 15 s, with the same figures and the same two repeats; its channel runs took 14,033 s, the tt residual run 1,060 s for the channel deck and 96 s for the block runs. The channel deck took 1.94 ms of CPU a Newton iteration and the block runs 0.76 ms, so at today's mix a run of 900 s holds about 515,000 iterations, 71 % of today's 721,117.

The cut of a quarter is what the step control gives at the accuracy that the calibration needs. The budget of 900 s of CPU a run, its block runs included, would need about 71 % of today's iterations, or 54 % of the 953,777 of gear with a 5 ns cap, and the profile above shows why it is out of reach without a new demodulator: the logic edges of the drawn demodulator and the clock block set most of the remaining points, and loosening their resolution moved the calibration's steps beyond 0.15 % at ss_hot. The run cost therefore stands in `signoff/pending`.
