# pamphasereadout

pamphasereadout is the readout channel of a thermal-diffusivity temperature sensor on IHP SG13G2. It is a first-order incremental Gm-C phase-domain sigma-delta modulator, drawn at transistor level on `sg13_lv` devices, that digitises the phase of an electrothermal filter (ETF) in 128 periods of a 1 MHz drive. At power-up it converts a square of known phase from its own current DAC and stores the scaled difference from the ideal code, which it then subtracts from every conversion. The channel works from 1.08 to 1.32 V over 0 to 125 C, and a die carries a dozen of them without trim.

```
 bench                  channel (circuit/channel.spice)                                          controller (rtl/)
 ETF source ─4k─┬─ inp ─┬─► OTA ──► N/P current choppers ──► swap ──► outp ─┬─ 2 x 6.5 pF ─┬─► preamp, StrongARM ─ comp ─► count, correction
 (heater gated  │       │   ▲ DDA CMFB      ▲ ref mux, chop, hold   ▲ chop      outn ─┴──── reset ─────┘                               sel, chop, hold, int_rst,
  by heat_en)   │  inn ─┤                                                                                                           cal, dac_on, dac_code
          vcm_tp┘ ─4k─  └◄─ caldac (ref0·/ref1 and ref1·/ref0 windows, parked at vcm_tp)        clocks: NOR(ref0, ref1) + 5 ns, + 20 ns
```

A PMOS-input folded-cascode OTA turns the thermopile voltage into current. Current-mode choppers at the N and P cascode sources demodulate that current with one of two reference squares, and two anti-parallel 6.5 pF cap_cmim between the outputs integrate it. A StrongARM comparator behind a static preamplifier decides once per period, about 5 ns after both references have fallen, and its bit selects the reference for the next period. The SystemVerilog controller counts the bits. Each conversion has two halves of 64 periods: between them the chopper polarity is inverted and the OTA's outputs are swapped onto the capacitors, so every current that arises after the choppers cancels while the integrator state keeps its sign.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit c5771d3 (2026-12-22, 36 min 53 s of wall time and 16,782 s of CPU on 8 cores), whose `signoff run signoff/core.toml` and `signoff run signoff/channel.toml` both ended SIGNOFF PASS (`doc/runs.md`). The view says what was simulated: "extracted" is the drawn core's reduced extraction (Magic's capacitance netlist with each device's fingers merged, section Layout), with the other blocks as schematics with estimated wire loads; "schematic" is the schematic alone; "model" is the channel's real-number model with its parameters from block runs on the extracted core. `signoff`'s own table labels every transistor figure of the channel "schematic", because it counts only its own extractions and the reduced netlist is the project's (its header says so). A range runs over the four corners (tt, ss_hot, ss_cold, ff_cold) unless corners are named. The same figures, with the model's sweeps and plots, are in `doc/datasheet.md`.

| Row | Limit | Figure | View | State |
|---|---|---|---|---|
| residual | -0.75 to 0.75 deg at each corner | +0.029 (tt), +0.015 (ss_hot), +0.311 (ss_cold), -0.021 deg (ff_cold) | extracted | met |
| residual_stretch | -0.5 to 0.5 deg, stretch | worst +0.311 deg (ss_cold) | extracted | met |
| precal_error | reported, no limit | -0.78 (tt), -2.57 (ss_hot), -2.83 (ss_cold), +0.24 deg (ff_cold) | extracted | reported |
| residual_mismatch | -0.75 to 0.75 deg in 3 samples at tt | +0.099, +0.029, +0.029 deg | extracted | met |
| function_typical | -0.75 to 0.75 deg at 0 C and 125 C, 0.8 and 1.6 mV, tt | +0.009 deg at 0 C and +0.083 deg at 125 C, at both amplitudes | extracted | met |
| calibration_dac_drift | at most 0.5 % | 0.111 (ss_cold) to 0.230 % (ff_cold); 0.48 % in mismatch sample 2 at tt | schematic DAC in the channel run | met |
| model_agreement | at most 0.5 deg | 0.147 deg at every corner | model and extracted | met |
| model_residual | reported, no limit | +0.176 (tt), +0.162 (ss_hot), +0.458 (ss_cold), +0.126 deg (ff_cold) | model | reported |
| hold_gain | at least 0.98 | 0.9852 (ff_cold) to 0.9870 (ss_cold), 0.9861 at tt | extracted, block runs | met |
| run_iterations | at most 793,229 at tt | 716,953 | extracted | met |
| channel_reruns | reported, no limit | 0 at every corner | extracted | reported |
| ota_noise | at most 15 nV/rtHz at 1 MHz | 6.94 to 9.70 nV/rtHz, worst ss_hot | extracted | met |
| core_ota_noise | at most 15 nV/rtHz at 1 MHz (core configuration) | 6.94 to 9.70 nV/rtHz, worst ss_hot | extracted (Magic's netlist) | met |
| ota_dc_gain | at least 50 dB at ss_hot | 82.8 dB | extracted | met |
| cm_phase_margin | at least 55 deg | 100.4 (ff_cold) to 122.1 deg | extracted | met |
| cm_phase_margin_hold | at least 55 deg, hold on | 68.8 (ff_cold), 76.3 (tt), 85.4 (ss_hot), 85.6 deg (ss_cold) | extracted | met |
| booster_a_phase_margin, booster_b_phase_margin | at least 55 deg | 63.4 (ss_cold) to 67.2 deg (ss_hot) on both sides | schematic with extracted wire loads | met |
| regulator_phase_margin | at least 55 deg, DAC idle and at 0.5 uA | 77.4 (ff_cold) to 82.3 deg | schematic | met |
| startup | at most 50 mV | 1.24 to 4.77 mV, worst ff_cold | extracted | met |
| low_voltage_yield | at least 0.99 of 100 samples at ss_cold and ss_hot | 1.00 at both | schematic | met |
| supply_current | at most 0.6 mA at tt | 0.257 mA | extracted | met |
| demodulator_sign | at least 5 mV | 17.1 (ss_hot) to 29.0 mV | extracted | met |
| controller_reset | no unknown output in reset | 0 | RTL | met |
| caldac_charge | at most 0.05 fC per edge | 0.0064 to 0.0145 fC, worst ss_cold | schematic | met |
| calibration_dac_weight | 0.98 to 1.02 | 0.9969 (ss_cold) to 0.9985 | schematic | met |
| comparator_delay | at most 10 ns | 0.77 to 2.27 ns, worst ss_cold | schematic | met |
| clocks_sample | 3 to 10 ns after the later reference falls | 3.64 (ff_cold) to 8.66 ns | schematic | met |
| clocks_control | 10 to 50 ns after the comparator clock | 13.2 (ff_cold) to 30.4 ns | schematic | met |
| reset_switch | at most 15 kOhm | 2.50 to 7.95 kOhm, worst ss_hot | schematic | met |
| thermopile_cm | 0.2 to 0.3 V | 0.219 (ss_hot) to 0.269 V | schematic | met |
| thermopile_cm_load | at most 2 mV | 0.10 to 0.24 mV | schematic | met |
| flicker_check | 0.98 to 1.02 | 1.000 | schematic | met |
| yield_open_reset | at most 0.5 (a negative case) | 0 of 20 samples pass at ss_hot | schematic | met |
| controller_bench | no failed check | 0 failed | RTL and model | met |
| flow_setup_slack | at least 0 at the slow Liberty corner, 5 % derate | 0.554 ns | routed layout | met |
| flow_hold_slack | at least 0 at the fast Liberty corner, 5 % derate | 0.097 ns | routed layout | met |
| flow_route | no routing violation | 0 | routed layout | met |
| phase_noise | at most 0.08 deg rms, 1 ms at 125 C | 0.0487 deg rms at every corner | model | met |
| phase_noise_stretch | at most 0.05 deg rms, stretch | 0.0487 deg rms at every corner | model | met |
| calibrated_noise | reported, no limit | 0.172 (tt, ff_cold) and 0.178 deg rms (ss), one calibrated 128-period conversion at 125 C | model | reported |
| calibrated_noise_typical | reported, no limit | 0.147 deg rms, the same at 27 C | model | reported |

The transient benches are noiseless, because ngspice's devices make no noise in a transient. The phase-noise rows are estimates from `.noise` densities on the model (section Phase noise), and one calibrated 128-period conversion carries about 0.17 deg rms of noise at 125 C beside the noiseless residual. The planted faults were caught in the same run: `reset_pmos_gate` by `ota_dc_gain` (26.2 dB at ss_hot), `correction_sign` by `controller_bench` (6 failed checks), `dac_unit_half_width` by `calibration_dac_weight` (0.713 at ss_cold) and, in the core configuration, `ring_tie_via` by LVS. In the residual runs the model, with the parameters of its block runs at the same corner, read a weighted calibration count 4 below the transistors' at every corner (849 against 853 at tt). The booster rows run on the schematic, because boost_a and boost_b are internal to the core: the bench places the OTA, the demodulator and the integrator apart and types in the wire loads of their extracted nets.

No channel deck of the run stopped. The stop rate stands in `signoff/pending` (`doc/stops.md`), and the CPU of the run is over its budget (`run_cost` there, `doc/run_cost.md`). The comparator's offset rows run outside CI (`make comparator-offset`, `bench/offset.toml`); their last run, at commit 3474398, gave a sigma of 1.04 mV and a mean of +0.09 mV over 20 of 20 samples at tt (schematic), against 4.83 mV over 19 samples for the StrongARM alone. The preamplifier reads the comparator's input 2.4 to 5.4 ns before the clock edge (`comparator_lag` in the same file).

The OTA's noise at ss_hot is shared at 1 MHz as 28.1 % in each input device, 12.9 % in each NMOS sink, 6.9 % in each PMOS source, under 0.01 % in the cascodes and 4.0 % in all else, 9.70 nV/rtHz in all (schematic without wire loads, `signoff sim signoff/channel.toml ota_noise_share --corner ss_hot --schematic` on commit c5771d3). The input devices are 360/0.5 um in weak inversion with their n-well at vdd, 1.22 mS each at ss_hot, and four times the former gate area for flicker. The `ota_noise_share` bench runs on the schematic only, because its probes name schematic devices, which the extracted netlist renumbers.

## Getting started

You need the tools that the project runs but does not build: `signoff`, the sign-off command of this project, ngspice 45 with OSDI and `d_cosim` for Icarus, Icarus Verilog 13, Python 3.11 with numpy and matplotlib (for the datasheet plots), GNU make, KLayout 0.30 with the kit's PCells, Magic and netgen, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

To calibrate and convert once at the typical corner, with the ETF at mid-span (62.5 C) and 0.8 mV, run:

    make channel

It builds the controller for cosimulation, draws and extracts the core, and prints, among the bench's figures, the calibrated phase (`calibrated_deg`), its error against the model's phase (`error_deg`) and the error before calibration (`precal_deg`). The figures of this point are in the results table (row `residual` at tt).

To run the tests, run:

    make test

It runs the Python tests of the model, the decoder, the channel's real-number model and the bench scripts, the controller's sequence bench in Icarus, draws the core's layout, and runs `signoff run signoff/core.toml` and `signoff run signoff/channel.toml`, whole. `.ci/run` installs what is missing and calls the same command.

To run the block benches once at the crossed corners (for example ss at 1.32 V and 0 C, or ff transistors with wcs passives), which CI does not run, run:

    make crossed

It takes about 30 minutes on two cores and never runs the channel bench. The corners and the last recorded figures are in `doc/crossed_corners.md`.

To run the core's swing transient in a closed loop over the yield bench's 100 mismatch seeds at ss_hot, which CI does not run either, run:

    make swing

It prints the worst sample's swing of the integrator outputs. `make swing-margin` runs the same loop on the schematic core, whose device names its probes need, and prints the smallest saturation margin of an OTA device during the conversion. The benches and the recorded figures are in `doc/sweeps.md`.

To count the timestep-too-small stops of the clock block, the comparator and the demodulator's and integrator's logic at the channel bench's tolerances and step marks, which CI does not run either, run:

    make stops JOBS=3

It runs 200 seeded decks of 100 comparator decisions at the four corners and prints the stops and their rate. The decks, their options and the recorded runs are in `doc/stops.md`.

## Channel

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA reference current from the bench, sunk by the bias block |
| inp, inn | input | thermopile terminals (4 kOhm each to the centre tap) |
| vcm_tp | output | thermopile common mode, 0.22 to 0.27 V, tied to the ETF's centre tap |
| ref0, ref1 | input | 1 MHz reference squares, rising at 117.5 deg and 149.5 deg of the drive |
| sel | input | 0 demodulates with ref0, 1 with ref1 |
| chop | input | inverts the chopper and swaps the OTA outputs onto the capacitors |
| hold | input | turns every chopper switch on and detaches the integrator |
| int_rst | input | shorts the integrator |
| dac_on, cal, code3..code0 | input | DAC bias, DAC steering and DAC code (25 nA a step) |
| comp | output | comparator decision, 1 when outp is above outn |
| clk_ctl | output | controller clock, 16.8 to 39.1 ns after both references fall |
| outp, outn | output | integrator, for probing |

Angles are given in degrees of the 1 MHz period with the drive's rising edge at 0. Both references are low from 329.5 deg to 477.5 deg, and the comparator's sample, the controller's clock and every control change fall in that window.

| Event | Angle |
|---|---|
| ref0 rises, ref1 rises | 117.5, 149.5 |
| ref0 falls, ref1 falls | 297.5, 329.5 |
| comparator samples | 330.8 (ff_cold) to 332.6 (ss_hot), 331.3 at tt |
| controller clock, control changes | 335.5 (ff_cold) to 343.6 (ss_hot), 337.6 at tt |

The comparator's sample is the row clocks_sample after ref1 falls, and the controller clock is clocks_sample plus clocks_control at the same corner (16.8 ns at ff_cold, 22.6 at tt, 29.8 at ss_cold, 39.1 at ss_hot), at 0.36 deg a nanosecond. The per-corner figures were read from `signoff sim signoff/channel.toml clocks --corner C` (schematic) on commit dc6f9dc, whose clock block is that of c5771d3 and whose extremes equal that run's rows.

## Controller

The controller (`rtl/controller.sv`) runs at one clock a period. After reset it raises `dac_on` and waits 8 periods, then runs the calibration conversion with `cal` high and the heater off, stores `correction = g x (128 W / 1750 - 64)`, switches the DAC off for the 2 periods in which the heater comes up, and converts continuously. A conversion is one reset period, N/2 counted periods, one hold period in which `chop` is set, and N/2 counted periods. The calibration uses DAC code 14 except in its last four periods, which use codes 7, 4, 2 and 1. Its weighted count W resolves the residue to about 0.04 count, so that the stored correction does not jump by a whole count.

| Port | Function |
|---|---|
| clk, rst_n | clock (once a period) and asynchronous reset; release rst_n away from a clock edge |
| comp | the comparator's decision |
| length[10:0] | conversion length N; 0 selects 128, an odd value is rounded down |
| sel, chop, hold, int_rst | demodulator and integrator controls |
| dac_on, cal, dac_code[3:0] | DAC controls |
| heat_en | heater gate |
| result[21:0] | count - correction x N/128, two's complement with 8 fractional bits |
| valid, ready, overrange | result strobe, calibration done, count within two codes of 0 or N |

The gain g (1.978, the ratio of the ETF's and the DAC's sensitivities to a signal-path delay at mid-span) comes from the model and is written into `rtl/calibration.svh` by `make generated`.

### Layout flow

The controller is taken through the stock OpenROAD-flow-scripts flow on sg13g2_stdcell by `flow/flow.py`, which reads `flow/config.mk` and `flow/constraint.sdc`. To run it, type:

    make flow

The script works in `build/flow/` (the flow's WORK_HOME) and runs synthesis, floorplan, placement, clock tree and routing. It then times the routed design in OpenROAD with wiring parasitics from OpenRCX, at the slow Liberty corner (1.08 V, 125 C) for setup and at the fast one (1.32 V, -40 C) for hold, one corner in each session, with every early path derated by 0.95 and every late path by 1.05. It prints `setup_slack_ns`, `hold_slack_ns` and `route_violations`, the detailed router's final count, which must agree with its DRC report. A failed step or a figure that cannot be read ends it with a non-zero exit. The `flow` bench of `signoff/channel.toml` runs it once, because no analog corner bears on it.

| Constraint | Value |
|---|---|
| clk | 10 ns period, 0.1 ns uncertainty, driven by sg13g2_buf_4 |
| inputs (comp, length, rst_n) | arrive 0 to 2 ns after the mean clock arrival at the registers, driven by sg13g2_buf_4 |
| outputs | 2 ns of setup and 0 ns of hold outside, 10 fF load |
| derate | 0.95 early, 1.05 late, on cells and wires |

The port delays count from the mean clock arrival through the sign-off tool's `at_mean_arrival` (`/opt/signoff/sdc.tcl`), which is an ideal clock until the tree is built. The flow therefore reads the SDC again after clock tree synthesis (`flow/post_cts.tcl`) and repairs setup and hold there, with 0.1 ns of margin, at both corners. rst_n takes the same budget as the other inputs, so recovery and removal are checked.

| Figure | Limit | Value | Corner |
|---|---|---|---|
| setup_slack_ns | at least 0 | 0.554 ns | slow, 1.08 V, 125 C |
| hold_slack_ns | at least 0 | 0.097 ns | fast, 1.32 V, -40 C |
| route_violations | 0 | 0 | |

The figures come from `signoff sim signoff/channel.toml flow --corner tt -j 1` on commit edbc80b (2026-12-20), on the routed layout, and `make flow` on the same commit printed the same three. The design has 1,557 cells (19,600 um2) after synthesis, on a core of 208 um x 204 um (45 % utilization). The flow took 11 min 32 s of wall time and 527 s of user CPU plus 17 s of system CPU on one core while the other cores ran channel simulations (`/usr/bin/time -v make flow`). Routing took 583 s of the wall time, and the bench under signoff sim finished in 632 s. The settings that keep the detailed router short are explained in `doc/failures.md`.

## Channel model

`model/channel_model.sv` is a real-number model of the channel in SystemVerilog. It runs the controller RTL (`rtl/controller.sv`, unmodified) in its loop, with one comparator clock and one controller clock a period. At each comparator clock the model integrates the period that has just ended and decides. The controller registers that decision `clock_lag_ns` later and sets the controls of the next period. The model integrates each period as one step, as `pamphase.loop.convert` does, and never computes the ETF's waveform. Its steps are given per reference as numbers.

With v the integrator voltage (outp - outn), s = sel and s' the sel of the last integrating period, one period does the following:

| Period | Integrator |
|---|---|
| int_rst set | v = etf_reset_v_per_mv etf_mv while heat_en is set, else 0 |
| hold set | v = (1 - hold_loss) v + hold_step_v |
| otherwise | v = (1 - leakage) v + gain u + output_offset_v (output_offset_chop_v while chop is set), plus reset_release_v in the first period after a reset |

Here u is in mV demodulated. While heat_en is set it holds etf_mv etf_step[s] (etf_step_chop[s] while chop is set), plus etf_mv etf_sel_change when s falls from 1 to 0 and minus it when s rises. While dac_on and cal are set it holds dac_mv_per_code ((dac_step[s] - dac_tail[s]) code + dac_tail[s'] code'), with dac_step_chop[s] while chop is set, where code' is the code of the last integrating period, so that part of each DAC step lands in the next period. The chopper inverts the signal and the output swap inverts it back, so ideally only the offset after the choppers follows the chop. The steps of the two halves differ, though (at tt the DAC's by 2 % with ref0 and 1 % with ref1, the ETF's by 0.3 %, with 1.7 pF on the OTA side), so the model keeps the steps of each chop. The comparator decides comp = (v + comparator_offset_v > 0) and drives it `comparator_delay_ns` after its clock. With `+noise=FILE` the model adds one sample of the file, in mV demodulated, to u in every integrating period.

| Parameter | Unit | Meaning | Ideal value | From the block runs |
|---|---|---|---|---|
| gain_v_per_mv | V/mV | integrator step per mV demodulated | 0.125 | ETF step difference over the ideal demodulator's |
| etf_mv | mV | ETF fundamental | as run | as run |
| etf_step0, etf_step1 | mV/mV | demodulated ETF per mV of fundamental, ref0 and ref1 | `loop.etf_steps(T, 1.0)` | settled ETF steps over the gain |
| etf_step0_chop, etf_step1_chop | mV/mV | the same with the chop set, in the second half of a conversion | as etf_step0, etf_step1 | settled ETF steps with the chop high |
| etf_sel_change | mV/mV | added when sel falls, taken when it rises | 0 | ETF periods after a change of reference |
| etf_reset_v_per_mv | V/mV | state left by a reset with the heater on | 0 | state sampled in a heated reset |
| dac_mv_per_code | mV | DAC pulse height per code | 1.4 / 14 | 1.4 / 14 (a scale only) |
| dac_step0, dac_step1 | mV/mV | demodulated DAC per mV of pulse height | `loop.dac_steps(1.0)` | settled DAC steps at code 14 |
| dac_step0_chop, dac_step1_chop | mV/mV | the same with the chop set, in the calibration's second half | as dac_step0, dac_step1 | settled DAC steps with the chop high |
| dac_tail0, dac_tail1 | mV/mV | part of the DAC step that lands a period late | 0 | first idle period after DAC periods |
| leakage | | share of v lost in an integrating period | 0 | idle steps at states of both signs |
| hold_loss, hold_step_v | , V | change across the hold period, reconnection included | 0 | holds at two states |
| output_offset_v, output_offset_chop_v | V | change of v per period from currents after the choppers, chop low and high | 0 | idle steps |
| reset_release_v | V | change in the first period after a reset | 0 | idle period after a reset |
| comparator_offset_v | V | added to v before the decision | 0 | minus the threshold of a search |
| comparator_delay_ns | ns | comparator clock to decision | 0 | slowest of 0.5 mV probes |
| clock_lag_ns | ns | comparator clock to controller clock | 15 | shortest over the probes |

The block runs are two decks that `bench/model_params.py` writes and runs through the run's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so they see the same corner, mismatch sample and extracted core as the channel run. The steps deck (`bench/model_steps.sp`) is the whole channel with the controller replaced by fixed control sequences through kit inverters and the comparator's clock held low. It runs 37 periods and samples v at 930 ns of each period, after both references have fallen and before the controls change. The comparator deck (`bench/model_comparator.sp`) drives the comparator from the clock block with the integrator's capacitance on its inputs, searches its threshold over 30 periods and then times five probes 0.5 mV past it. The steps deck runs with the channel deck's method and step cap (`doc/run_cost.md`). ngspice gives each device its mismatch in the order of the netlist, so in a mismatch sample the steps deck, which keeps the channel's order, sees the channel's draws, while the comparator deck draws its own. The comparator's offset of a mismatch sample is therefore not that of the channel's comparator, which `bench/model_params.py` notes in its output.

The model reads its parameters at run time from a text file of `name = value` lines given by `+params=FILE`. Blank lines and `#` comments are allowed. Every parameter is required, and a missing, repeated, unknown or garbled one stops the run with a message. A decision that comes with or after the controller's clock (`comparator_delay_ns >= clock_lag_ns`) is registered a period late. The model then prints a warning and counts the late periods, and `model_run` exits with an error.

The ideal parameter file is written from the Python model. The gain of 0.125 V/mV is a power of two, so the model's arithmetic rounds exactly as `pamphase.loop` does and its counts match `loop.convert` and `loop.calibrate` exactly. To write the file for an ETF at 62.5 C and 0.8 mV, build the model and run one calibration and one 128-period conversion, run:

    mkdir -p build/model
    python3 -m pamphase model-params 62.5 --mv 0.8 > build/model/ideal.params
    make model
    vvp -n build/model/model_run.vvp +params=build/model/ideal.params +log=build/model/controller.log

It prints `calibration weighted=875 correction=0.000000` and `conversion count=64 result=64.000000 overrange=0`, in the format of the cosimulation's `controller.log`, so `bench/channel_post.py` and `loop.decode` read them unchanged. `+log=FILE` copies these two lines into a file, and `+length=N` sets the conversion's length. `model-params` also takes `--delay` (a signal-path delay of the ETF and the DAC in degrees), `--gain` and `--comparator-offset` (in V). `make model-verilator` (or `model/build.sh verilator`) builds the same run with Verilator as `build/model/verilator/model_run`, and `tests/test_model.py` checks that both simulators print the same lines.

The channel bench runs the block runs, the transistors and the model in one run folder. `bench/channel_run.py` first runs the two decks of the block runs, writes the model's parameter file (`channel_model.params`), then runs the channel deck of `bench/channel.sp` through the same header and netlist with the controller in the cosimulation, and last runs the model's calibration and conversion. It prints the transistors' figures, the model's (`model_count`, `model_cal_weighted`, `model_error_deg` and the others with a `model_` prefix) and `agreement_deg`, the magnitude of the model's calibrated phase minus the transistors'. The model runs beside the residual runs alone (the four corners and the three mismatch samples, ETF at mid-span and 0.8 mV); the span points of `function_typical` run the transistors only. The bench also prints ngspice's counts of each deck (`doc/run_cost.md`), and it repeats a channel deck that stops with a timestep too small once, with its step marks moved by 0.3 ns, and prints `channel_reruns`; a stop of the repeat fails the run (`doc/stops.md`). `signoff sim signoff/channel.toml model_params --corner tt` runs the block runs alone.

### Controller bench

`tests/controller_bench_tb.sv` checks the controller in the loop of the channel model with ideal parameters. `make controller` runs the reset test and this bench, and prints `unknown_outputs` and `failures`, which the rows `controller_reset` and `controller_bench` read. The bench checks every period of the following sequence:

1. Reset with the clocks running, where every output must be 0.
2. Power-up with the ETF at 62.5 C and 0.8 mV: 8 settling periods, the calibration (130 periods with its reset and hold periods, codes 7, 4, 2 and 1 in its last four counted periods), and 2 heating periods. Each period's int_rst, dac_on, cal, heat_en, hold, chop, dac_code and ready are checked.
3. Conversions with length inputs 16, 128, 1000, 0 (128) and 201 (200).
4. The ETF delayed by 30 deg beyond each end of the span, and delayed by -13 and +12 deg for counts of 2 and 3 of 16 and 20 periods, and of 14 and 17.
5. A comparator offset of +1 mV, so that the comparator decides 1 at zero input and sel must still be 0 in the first counted period.
6. A reset in the middle of a conversion, then power-up again with a signal-path delay of 1 deg, which gives W = 903 and a correction of 4.05 codes, and conversions of 128, 16 and 1000 periods.

In each period sel must be 0 in the reset and first counted periods and must equal the comparator's last decision in every other period. The bench counts the selected periods and the weighted count W itself. W and the correction g (128 W / 1750 - 64) must match the controller's registers, and each result must equal count - correction x N/128 within 2^-9. `overrange` must be set exactly where the count is within two codes of 0 or N, and every count at the edge of that band must have been seen.

Each result is also checked against the model's phase. The state of the first-order loop stays in (x1, x0], where x0 and x1 are the steps of ref0 and ref1, so the count of N periods lies in [(N - 1) mu, (N - 1) mu + 1) with mu = x0 / (x0 - x1). A comparator offset c moves that interval by c / (x0 - x1). The calibration's W lies within a spread dW of 1750 mu_dac, where dW follows from the weights (0.5 for the ideal DAC, 0.61 with the 1 deg delay). A result must therefore lie within one code above (N - 1) mu - g N (mu_dac - 1/2), widened on both sides by g N dW / 1750 and by the rounding.

The planted fault `correction_sign` (`tests/faults/correction_sign.patch`) adds the correction instead of subtracting it. The bench reports 6 failures with it, on the three conversions after the delayed calibration.

## Phase noise

ngspice's devices make no noise in a transient, so the phase noise of the clocked channel is an estimate from `.noise` densities on the model. The `phase_noise` bench (`bench/phase_noise.py`) runs `.noise` of the extracted core at the corner (the deck `bench/ota_noise.sp`) and takes its input-referred density at 1 MHz. It adds the thermal noise of the thermopile's 8 kOhm at the run's temperature in power, treats the sum S as white, and draws one seeded normal sample a period with a standard deviation of sqrt(S / 2T), the noise of the input's mean over a period T when it is demodulated by a square of unit height. The model, with the ideal loop's steps at mid-span and 0.8 mV, then calibrates once and converts 400 times for 1000 periods, and the bench prints the rms of the decoded phase as `noise_deg`. It also runs 100 power-ups, each with its own seed, and prints the rms of the calibrated phase of one 128-period conversion as `calibrated_128_deg`, the calibration's noise included (rows `calibrated_noise` at 125 C and `calibrated_noise_typical` at 27 C). The run's `etf_temp` and `etf_mv` move the ETF, which `make noise-sweep` uses. The ideal steps stand in for the block runs' because the figure is the ratio of the noise to the ETF's demodulated slope, which the signal path's gain and small delays leave alone, and because the block runs would add about 6 minutes of CPU to each corner in CI. With the block runs' parameters (the bench of commit 2bf1242) the four corners read 0.0533 to 0.0544 deg rms at 125 C, against 0.0539 deg with the ideal steps at tt, and with the ETF's steps at 125 C instead of mid-span the same density gives 0.0538 deg. The density at 1 MHz stands for the bands around the drive's odd harmonics that the square demodulator folds down. On the extracted core of that date, with the former 120/0.5 um input pair, at tt and 125 C it was 12.7 nV/rtHz at 1 MHz, 11.8 at 3.2 MHz and 12.3 at 10 MHz, while flicker noise raised it to 21.8 nV/rtHz at 100 kHz, which the estimate leaves out (`.noise` of `bench/ota_noise.sp` read at those frequencies, 2026-12-20).

## Datasheet and long runs

The datasheet and the long sweeps are written by scripts from the folder of a `signoff run` of `signoff/channel.toml`, which holds `spec/values.csv` and the model's parameters at tt.

| Target | Writes | Runs |
|---|---|---|
| `make datasheet RUN=build/signoff/channel` | `doc/datasheet.md` and its plots | the model over the span and the amplitude, the run's figures |
| `make sweeps RUN=build/signoff/channel` | `doc/model_sweeps.md` | the model's transfer curve over 0 to 125 C at 0.8 and 1.6 mV, and the amplitude from 0.8 to 2 mV at 0, 62.5 and 125 C |
| `make noise-sweep` | `build/noise_sweep` | `phase_noise` at tt over the span, at 0.8 and 1.6 mV, at 27 and 125 C (20 runs) |

`COMMIT` names the commit that the run signed off and defaults to the tree's. The results of the long runs, failures included, are recorded in `doc/sweeps.md`.

## ETF model and decoder

The Python package `pamphase` holds the harmonic thermal-impedance model of the bench ETF (the s = 3.3 um, cold junction 11 um polygon ETF of "Compact Thermal Diffusivity Sensors for On-Chip Thermal Management", sections 2.5 and 2.7.1), with the factor exp(-q s) that the copy of equation 2.11 has lost and the DC term of the heater's mean power. The ETF's phase is the balance phase of a square-wave demodulator, 35.03 deg at 0 C, 44.04 deg at 62.5 C and 52.69 deg at 125 C. Equation 2.15 of the dissertation, as printed, lacks the alternating signs of a square reference's harmonics and reads about 5.4 deg earlier. The decoder turns a code into a phase through the model's master curve and removes the mean quantization error of the incremental loop, (code - 1/2) / (N - 1).

    python3 -m pamphase phase 62.5      # ETF phase in degrees
    python3 -m pamphase code 62.5       # ideal code of a 128-period conversion
    python3 -m pamphase decode 64.07    # phase of a code
    python3 -m pamphase gain            # g

`bench/etf.inc` is generated from the model (`make generated`) and carries the ETF as behavioural sources, 4 kOhm halves and 100 fF per terminal.

## Layout

The core (OTA, demodulator and integrator) is the drawn block. `layout/core.py` draws it as one cell with the kit's PCells (library SG13_dev), and `make layout` writes `build/layout/core.gds`, which is never committed. The script takes every device and its nets from `circuit/core.spice`, places the devices in eight rows and checks that every finger is placed exactly once, so the layout follows the schematic as it is. The core measures 245.2 um x 368.8 um (90,419 um2).

![Core layout](doc/core_layout.png)

The picture is written by `layout/plot.py` (`make doc/core_layout.png`).

| Part | Arrangement |
|---|---|
| input pair | three A B B A groups in units of six 10 um fingers, a dummy at each end, in its own n-well tied to vdd |
| NMOS sinks, NMOS cascodes | A B B A in units of half a device, a dummy at each end |
| PMOS sources, PMOS cascodes | A B B A in units of half a device, dummies at the outer ends |
| demodulator, integrator switches and logic | one NMOS row and one PMOS row for the logic and switches; the integrator's switches are placed at the end nearer the capacitors |
| capacitors | one column of cap_cmim beside the routing: the integrator's XC3, XC1, XC2 and XC4, mirrored about the middle, then its hold capacitors XC5 and XC6 and the OTA's cascode-gate capacitors XC1 and XC2 |
| guard rings | a p-tap ring tied to vss around each NMOS row, an n-tap ring in the well around each PMOS row |
| ports | labelled on Metal3 |

Each device unit takes its gate, drain and source on Metal2 to Metal3 tracks in the channel above or below its row, and nets that span channels meet on Metal4 spines between the rows and the capacitors. The differential nets (oa and ob, outp and outn, the hold capacitors' nodes and the OTA's internal pairs) run side by side between vss shields on tracks of equal length, because the CM loop bench reads a few femtofarads of imbalance between oa and ob (see `doc/failures.md`). oa and ob also keep an empty track on either side and a shield between them, because their wiring is charged from the integrator at each reconnection after hold. Each carries about 125 fF of extracted wiring, and the two differ by 3.3 fF.

`signoff run signoff/core.toml` checks the layout with the kit's KLayout DRC deck, matches it with netgen after Magic's extraction, and simulates the row `core_ota_noise` on the extracted netlist (capacitance only). In the CI run of c5771d3 it passed: DRC clean, 165 devices and 19 ports matched, 7,134 fF of wiring capacitance, noise 6.94 to 9.70 nV/rtHz at 1 MHz (worst ss_hot, limit 15), and the planted fault `ring_tie_via` (rings drawn without their tie via) caught by LVS. `signoff extract signoff/core.toml core` writes the extracted netlist to `build/extracted/core.spice` in about 4 s.

The channel configuration simulates a reduced form of the same extraction, because Magic's netlist has one transistor for each finger and 1,883 coupling capacitors, which made a channel run twice as slow as on the schematic. `make extracted` runs `signoff extract signoff/core.toml core` and then `layout/reduce.py`, which merges each device's fingers into one transistor with their summed junction areas and folds coupling capacitors under 0.1 fF to ground from both nets. The result, `build/extracted/core_reduced.spice`, has 157 transistors and 933 capacitors and keeps all of Magic's capacitance; `signoff` matches it against the schematic before it simulates it. On the 0.7 pF core its integrator steps differed from those of Magic's whole netlist by 0.8 % (tt, 30 us runs, `doc/failures.md`).

## Open items and records

What is not met yet stands in `signoff/pending` with its reason, and CI prints that list before it signs off. The records of CI runs and of channel runs outside CI are in `doc/runs.md`, the cost of a channel run and the changes judged for it in `doc/run_cost.md`, the timestep stops and their instrument in `doc/stops.md`, the design review with the test or run that covers each finding in `doc/design_review.rst`, the design failures met so far in `doc/failures.md`, and the block figures at the crossed corners in `doc/crossed_corners.md`.
