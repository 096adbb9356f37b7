# Sweeps

The runs below take too long for CI and are recorded here instead, failures included. The swing bench is defined in `bench/sweeps.toml`, which includes `signoff/channel.toml`, so it simulates the same cells and views as the channel rows (the core as its reduced extraction). The file sits outside `signoff/`, so CI never runs it. The model's transfer curve and amplitude sweep are written by `make sweeps` from a sign-off run into `doc/model_sweeps.md`.

## Core swing

The integrator's outputs must stay within the headroom of the OTA's output stacks, which leave about ±85 mV per side around the output common mode at ss, 1.08 V and 125 C. The swing bench (`bench/swing.sp`) runs the core in a closed sigma-delta loop at the largest ETF amplitude of the budget and reports how far either output moves from the CM reference `vcm_out`.

The deck holds `core` with the bias block, the CM loop closed and 20 fF of comparator input on each output, as `bench/core_tran.sp` does. The ETF comes from `bench/etf.inc` with the heater on, at 125 C and 1.6 mV fundamental (parameters `etf_temp` and `etf_mv`), so its DC term and harmonics are included. The references are the channel bench's (ref0 rising at 117.5 deg, ref1 at 149.5 deg, through `sg13g2_inv_4`). An ideal comparator (XSPICE `adc_bridge` and `d_dff`) samples the sign of v(outp) - v(outn) 5.5 ns after ref1 falls, and a second register passes the bit to `sel` 16 ns later, where the controller's clock would change it. The controls follow the controller's sequence for a conversion of 24 periods:

| Period | Controls |
|---|---|
| 0 | int_rst high |
| 1 | sel low |
| 2 to 12 | sel from the comparator, chop low |
| 13 | hold high, chop set |
| 14 to 25 | sel from the comparator, chop high |

The transient runs at the channel bench's tolerances (reltol = 1e-3, vntol = 100 uV, abstol = 1 nA, 5 ns step cap). At tt the swing differed by 0.7 % from a run at reltol = 1e-4 with a 1 ns step cap (27.38 against 27.58 mV), and the run took half the CPU time.

| Figure | Meaning |
|---|---|
| swing_mv | largest excursion of outp or outn from vcm_out, periods 3 to 25 |
| swing_margin_mv | 85 mV minus swing_mv |
| p_high, p_low, n_high, n_low | extremes of v(outp) - v(vcm_out) and v(outn) - v(vcm_out) in mV |
| state_peak_mv | largest magnitude of v(outp) - v(outn) |
| cm_peak_mv | largest magnitude of the output CM error |
| ones_first, ones_second | periods with sel high in each half of 12 periods |

### Running

To run one corner without mismatch, run:

    signoff sim bench/sweeps.toml swing --corner ss_hot --samples 0 --out build/swing_ss_hot

One run takes about 2 minutes of CPU. To run the 100 mismatch seeds of the yield bench at ss_hot, run:

    make swing JOBS=2

The target calls `signoff sim bench/sweeps.toml swing --corner ss_hot --samples 100 -j $(JOBS) --out build/swing`, then `bench/swing_worst.py build/swing/spec/swing`, which reads `swing_mv` from each sample's `run.log` and prints the worst sample, the mean, the standard deviation and the number of samples read. A sample whose log is missing or prints no single numeric `swing_mv` is listed as failed, and the target then exits non-zero. On two cores the 100 samples take about two hours.

The samples use the yield bench's seeds (1 to 100), but not its devices' draws. The kit's mismatch models draw each instance's deviation in netlist order, and this deck holds the extracted core behind other instances, where the yield bench holds the schematic core. The transient is noiseless, as every transient here is.

### Results

The figures come from the extracted core (reduced extraction of `make extracted`) with the bias block and the standard cells as schematics, with the deck of commit 1b0d56c. The runs without mismatch used `signoff sim bench/sweeps.toml swing --corner tt --samples 0` and the same at ss_hot.

| Run | swing_mv | swing_margin_mv | state_peak_mv | cm_peak_mv | ones_first, ones_second |
|---|---|---|---|---|---|
| tt, no mismatch | 27.39 | 57.62 | 50.05 | 9.95 | 9.0, 8.0 |
| ss_hot, no mismatch | 19.74 | 65.27 | 35.45 | 9.55 | 8.0, 8.0 |

The mismatch sweep ran `make swing JOBS=2` with the same deck, and it was stopped after 58 of the 100 samples, because the time set aside for it ran out. Samples 1 to 58 finished and every one printed its figures. Samples 59 and 60 were stopped while running, so the script listed them as failed, and samples 61 to 100 were never started. Over the 58 samples at ss_hot:

| Statistic | swing_mv |
|---|---|
| worst (sample 57) | 41.33 |
| mean | 23.85 |
| standard deviation | 6.57 |
| smallest (sample 53) | 10.24 |

The worst sample leaves a margin of 43.67 mV. Its outn stayed between +2.2 and +41.3 mV from vcm_out, and its output CM error reached 21.8 mV, against 9.6 mV without mismatch, so about half of that swing is the CM error of the sample. The next largest are sample 41 (35.06 mV) and sample 52 (32.85 mV).

After the input pair was widened to 360/0.5 um and the integrating capacitors grew to 6.5 pF (commit d0ffc02), `signoff sim bench/sweeps.toml swing --corner ss_hot --samples 0` on the extracted core gave the figures below. The mismatch sweep was not run again.

| Run | swing_mv | swing_margin_mv | state_peak_mv | cm_peak_mv | ones_first, ones_second |
|---|---|---|---|---|---|
| ss_hot, no mismatch, d0ffc02 | 23.20 | 61.80 | 40.47 | 19.29 | 8.0, 9.0 |

## Saturation margins during a conversion

The margin bench (`bench/swing_margin.sp`) runs the same closed loop from `bench/swing.inc` on the schematic core, because its device probes name the schematic's instances, which the extraction renumbers. It saves vds and vdss of the 29 OTA devices and prints, for each, the smallest vds - vdss over periods 3 to 25, and `margin_mv`, the smallest of these less the 50 mV that the headroom budget keeps. A negative `margin_mv` means that a device came closer to the edge of saturation than the budget allows.

`make swing-margin JOBS=4` on commit 52ec91d (ss_hot, seeds 1 to 100, 2026-12-21) ran all 100 samples:

| Statistic | margin_mv |
|---|---|
| worst (sample 20) | -70.4 |
| mean | -44.5 |
| standard deviation | 12.3 |

Every sample misses the 50 mV budget, and in 98 of them the smallest margin belongs to an output cascode (XMP12 in 70, XMP13 in 28), in two to a PMOS source (XMP10). In sample 20 both cascodes reach vds - vdss = -20 mV, so they leave saturation. The dip is a switching transient: every minimum falls about 1.6 ns after ref1 rises, where the choppers steer the current. In a run without mismatch at ss_hot, XMP12 has 71 mV before that edge, 6 mV at 416.4 ns, 78 mV 2 ns later and 93 to 101 mV over the rest of the period, and it stays below 50 mV for about 0.3 ns at an edge. Outside the edges the budget holds. The residual and the integrator's steps, which the channel rows hold, include these dips, and no row measures the margin during the edge.

`make swing-margin JOBS=3` on commit d0ffc02 (ss_hot, seeds 1 to 100) read all 100 samples, with no run failed. Their worst margin_mv is -81.1 mV (sample 57), the mean -56.3 mV and the standard deviation 12.1 mV. In every sample the smallest margin belongs to an output cascode, XMP12 in 50 and XMP13 in 50, so the wider pair's larger output swing adds about 11 mV to the miss of the 100 seeds before it.

### Cause of the dip

The chopper drivers turn the incoming switch set on before the outgoing set turns off, so that the current never floats. When the incoming P switches (demodulator XMP1 to XMP4, 16/0.13 um) turn on, they draw their channel and overlap charge from pa, pb, qa and qb, which the overlap shorts together. All four fall by 73 to 78 mV together until the outgoing set turns off about 0.45 ns later and returns its charge. By hand that is about 0.1 pC for the two switches of a set on about 1.3 pF. qa and qb are the sources of the output cascodes, so XMP12 and XMP13 lose that much vds. These figures come from the margin bench's loop at ss_hot without mismatch, on the schematic before and after commit d0ffc02, run again with the node voltages written out (and once with a 0.05 ns step). The N switches lift sa and sb by about 15 mV in the same way, which the N cascodes XMN3 and XMN4 see.

Once the P dip is gone, the limit is the swing of the OTA outputs. At 1.6 mV and ss_hot (commit d0ffc02, periods 3 to 7) they move from -54 to +48 mV around vcm_out, while the integrator outputs move by at most 20 mV. The difference is the drop of the chopped output current across the swap switches (7.4 kOhm at ss 0 C), and it grew with the input pair's gm.

### Attempts

Each attempt ran the margin bench on a copy of commit d0ffc02 with the change, at ss_hot on the schematic, with `signoff sim bench/sweeps.toml swing_margin --corner ss_hot --samples 0 --schematic` and, where a seed column is filled, the same with `--samples 5`. The worst device is the one of the run without mismatch.

| Attempt | Change | margin_mv, no mismatch | Worst device | Worst of seeds 1 to 5 |
|---|---|---|---|---|
| none | commit d0ffc02 | -57.3 | XMP13 | -73.4 (seed 4) |
| 1 | charge dummies on qa and qb, 16/0.13 um with source and drain tied, gated by nx and ny | -36.0 | XMP13 | |
| 2 | P switches halved to 8/0.13 um | -31.9 | XMP13 | |
| 3 | attempt 2 and 1 pF cap_cmim from qa and from qb to vdd | -3.2 | XMN3 | |
| 4 | attempt 3 and the swap switches doubled (4/1 um NMOS, 8/1 um PMOS) | +3.8 | XMN3 | -12.0 (seed 3) |
| 5 | attempt 4 and vfold 10 mV lower (XR4 93.15 um, XR5 6.35 um) | +9.4 | XMP13 | -6.7 (seed 4) |

The dummies of attempt 1 do little, because nx rises 0.25 ns before px falls and ny falls 0.1 ns before py rises, while the nodes take about a nanosecond to recover. In a run with the node voltages written out, their charge arrived as a separate rise of 50 mV and a dip of 45 mV rather than cancelling the switches'. Halving the switches halves the dip, and the capacitors lift XMP13's smallest vds - vdss from 18 to 53 mV. After attempt 3 the N cascodes limit, where the OTA output swings lowest. Attempt 4 cuts the swap switches' drop, and attempt 5 moves 10 mV of headroom from the sinks to the N cascodes.

None of these changes is in the design. Attempts 3 to 5 change devices of the demodulator and the integrator, add two capacitors to the drawn core and move vfold. They would need the channel rows run again, hold_gain above all (0.9822 against 0.98 at ff_cold), and they still miss the 50 mV margin over five seeds.

## Model sweeps

`make sweeps RUN=build/signoff/channel` writes `doc/model_sweeps.md` from the block runs at tt of a sign-off run. From the CI run of 04abfbd the model's calibrated error stays within -0.07 to +0.33 deg over 0 to 125 C at 0.8 and 1.6 mV, a sawtooth of one count of the 128-period conversion over a small offset. It does not move at all from 0.8 to 2 mV, because in the model every step scales with the amplitude and the offsets after the choppers cancel between the two halves, so the amplitude sweep shows only that the model holds that structure. The transistor points at 0.8 and 1.6 mV are the rows `residual` and `function_typical`.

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
