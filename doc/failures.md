# Design failures

Each entry is a failure met while the first circuits were designed, with its cause and the fix that the design now carries.

## Core and bias

- **Wide single fingers model badly.** An 80 um single-finger PMOS read a threshold of 0.63 V instead of 0.36 V. Devices are now drawn in fingers of 10 um or less.
- **NMOS output resistance.** The Early voltage is about 2 V even at L of 2 to 4 um, so a tail copy read 150 uA instead of 130 uA. The copies are cascoded from stacked diodes and their drains sit at the reference's vds.
- **Narrow NMOS devices.** 5 um NMOS devices carry about 22 % less than their width ratio. Unit fingers are 7.5 to 15 um.
- **rhigh spread.** rhigh moves about 33 % over corners, so levels set by I x R drifted. vcm_tp and vfold are taps of vdd, and the PMOS-source drop uses rppd.
- **vcm_tp buffer did not regulate.** It read 0.33 to 0.6 V because its PMOS shunt could not turn off. vcm_tp is now an NMOS follower driven by a 1 uA amplifier.
- **Single-transistor cascode boosters.** Their vgs temperature coefficient put one of 100 samples below the saturation margin at ss 0 C. The boosters are differential and referenced to vfold (0.268 vdd).
- **Booster offset through the sink conductance.** It gave about 24 nA of post-chopper offset at 1 sigma. Each booster now senses its own sink drain, and its output is chopped onto the cascode gates with the sinks.
- **CM loop margin of 42 to 52 degrees.** The cm_sense node was slow. Shorter PMOS sources fixed it.
- **CM capacitors on the OTA side.** They lost 40 % of the integrator state at each output swap. They moved to the capacitor side. The loop in hold has its own capacitors, which are switched onto the OTA outputs only while the equalizer holds them equal (see the CM loop margin in hold below).
- **State lost in hold.** With every chopper switch on, the cascode sources are tied and the differential output resistance falls to a few hundred kOhm, which bled 32 mV of a 92 mV state in one period. During hold the integrator now opens its swap switches and equalizes the OTA outputs. At the reconnection the capacitance of the OTA outputs is charged from the integrator, so the hold and its reconnection kept 0.9455 of the state with 0.7 pF fixed on each OTA output and 0.910 with 1.7 pF (`hold_gain` of the model's block runs at tt). With the switched hold capacitors and the spread wiring of the OTA outputs (section Layout) they keep 0.9822 (ff_cold) to 0.9847 (ss_cold), and 0.9836 at tt (`signoff sim signoff/channel.toml model_params --corner C` on the reduced extraction).
- **Floating hold capacitors.** With the hold capacitors left floating between holds, the operating point of `cmfb_loop` with hold off failed at ss_cold (gmin stepping, source stepping and the transient operating point all failed) with gates of 2/4 um and 3/6 um, and passed with 5/10 um. The capacitor nodes were reached only through switches that were off, and a 1 GOhm resistor to vss alone made the same deck pass (schematic core). The capacitors are now parked on vcm_out by minimum switches whenever the equalizer is off.
- **Swap switches of 31 kOhm at ss 0 C.** They use the L = 1 um devices of the reset switch.
- **Bench servo.** The operating point did not converge with an infinite-gain servo. The servo has a DC gain of one and is open above 1 Hz.
- **Output cascodes leave saturation at ref1's edge (open).** In the closed-loop transient of the schematic core at ss_hot with the ETF at 1.6 mV (`make swing-margin`, 100 seeds), the PMOS output cascodes XMP12 and XMP13 came within 6 mV of vdss without mismatch and 20 mV past it in the worst seed, about 1.6 ns after ref1 rises, for about 0.3 ns. The choppers steer the current at that edge. Over the rest of the period they keep the 50 mV of the headroom budget. The incoming P chopper switches draw their charge from the cascode sources while both switch sets are on, and the wider input pair's swing made the worst of 100 seeds -81.1 mV. Five attempts on the switches, the cascode sources and the swap switches reached -6.7 mV over five seeds at best, and none is in the design; the item stands in `signoff/pending` (`doc/sweeps.md`).
- **Wide input pair with its well at the tail.** The 360/0.5 um pair that cut the OTA's noise came within 10 mV of triode at ff, 1.32 V and 125 C, because its body followed the tail. The pair's n-well is now tied to vdd, which gave +8 mV at the crossed corner ff_hot without mismatch, against -40 mV with the well at the tail.
- **Quieter PMOS sources.** PMOS sources at gm/ID 11 (24/1 um) saved 0.2 nV/rtHz at ss_hot but took 33 mV of XMP10's saturation margin, a second limit beside the output cascodes' dip, so the sources kept their 48/0.5 um.
- **Cascode boosters near their poles.** The booster loops read 49.3 deg at ss_cold on the former input pair and 45.3 deg with the wider one, with the crossover at 7 to 10 MHz among the poles of the booster's mirror, the sink drain and the gate switch into the cascode gate. Half the booster current met 55 deg but moved calibration_dac_drift to 0.62 % at ss_hot, a 1/1 um mirror met it but left 7.5 mV of saturation margin in the yield bench, and 300 fF on the booster output gave 2 deg, because the gate switch isolates the gate. 1 pF on each cascode gate now holds the crossover near 4 MHz, for 63.4 deg at ss_cold.
- **Yield operating point in NaN.** With the pair's well at vdd, one yield sample (ss_cold, seed 12) ran into NaN at the first Newton step of its operating point, from which ngspice 45 does not recover. The yield bench skips the plain Newton attempt (`.options noopiter`) and goes straight to gmin stepping. The operating points of the other samples did not change.
- **Start-up bench stopped at the clock ramp.** With the booster capacitors, the start-up bench at tt stopped with a timestep too small at 10.937 us, at the clock block's comparator ramp. It now includes the channel bench's step marks, and all four corners finish.

## Comparator, clocks and calibration DAC

- **Clock delay spread.** A MIM load gave a 3.0 times spread of the delay from ff_cold to ss_hot. A MOS gate load tracks the starved device's oxide and gives 2.35 times.
- **Comparator detector threshold.** It sat at 0.45 V, 85 mV below the latch's dip at ss. A low-threshold 0.5 um NMOS with a weak 1 um PMOS moved it to about 0.3 V.
- **DAC make-before-break.** It left 0.06 to 0.08 fC at the start of each pulse. Every edge now breaks before it makes, and only the opening edges are fast.
- **DAC steer-node capacitance.** It carried its capacitance times the pulse height (up to 0.05 fC at code 14). A 4 kOhm rppd in the park path, equal to a thermopile half, holds the steer node at the same voltage parked and pulsing.
- **DAC charge split.** The 55/45 split of the channel charge left about 0.04 fC after the half-size dummies. A current-free replica of the steering switches on the opposite input turns that residue into common mode.
- **DAC leakage.** The long, low-threshold units leak about 1.3 nA into vcm_tp with dac_on low. This is a common-mode current and is left as it is.
- **Offset bench started in a balanced latch.** With the comparator's clock high at the operating point, both latch nodes sat near mid-rail, and one of 20 mismatch samples stopped with a timestep too small at its second decision. The offset bench now starts with both references high, so the comparator is in reset at the operating point, and that sample finishes.
- **Offset bench stops at a comparator clock.** With the reset start, one of 20 mismatch samples still stops with a timestep too small at a comparator clock: sample 18 at 31.9 us with ngspice's own floors, sample 14 at 24.9 us with vntol = 1e-4 and abstol = 1e-9, and, with the channel's step marks included, sample 2 at 29.92 us. The search holds the comparator's inputs at its threshold, so every decision starts from a near balance, and a step of up to 0.4 ns still spans the latch's regeneration. Each sample that finished in two runs gave the same offset within 0.04 mV. The 19 samples of the last run give a sigma of 4.83 mV and a mean of +0.78 mV. The two offset rows are reported rows without a limit, so `signoff run` prints them as not measured and they gate nothing. With the preamplified comparator all 20 samples finish (1.04 mV sigma, `make comparator-offset` on commit 3474398).
- **Bench rounding.** ngspice's `$&` prints six digits, which quantised the charge windows to 100 ps after 10 us (0.035 fC errors). The ideal share now uses the rounded window limits.
- **Larger StrongARM pair.** A 16/1 um pair with 2/0.5 um latch NMOS would have brought the offset to about 2 mV, but the kick into the integrator rose from 0.15 to 1.19 mV, because the pair's gate charge switches with the clock. Cross-coupled dummies on the opposite drains gave 1.59 mV of kick, and clocked dummies with drain and latch equalizers 0.74 mV. A static preamplifier, whose pair never switches, now takes the offset to 1.04 mV sigma with 0.14 mV of kick at tt.

## Model and controller

- **Equation 2.15 as printed.** The dissertation's equation lacks the alternating signs of a square reference's harmonics and reads the ETF 5.4 deg early. References placed by it put the ETF at codes 48 to 120. The ETF phase is now the square demodulator's balance phase, and the references rise at 117.5 deg and 149.5 deg.
- **adc_bridge passes X on every edge.** 0 to X to 1 clocked the controller twice a period. The cosimulation wrapper reads X as 0 and drives only 0 or 1.
- **Calibration tail one period late.** The index base was wrong. The sequence test now checks the code of every period.
- **Master curve beyond the span.** The ETF leaves the span at about 190 C, so the curve is limited to its in-span range.
- **Reset test missed a register without reset.** Clocks before reset had made it known. The test now starts from X with reset asserted.
- **Sequence test missed a missing forced sel.** Its comparator decided 0 at zero input. It now decides 1 during reset periods.
- **Correction multipliers.** Two multipliers made the controller about 2,600 generic cells. The correction is built up by addition, about 1,080 cells (Yosys generic synthesis).
- **Delay sign of the first model probe.** The model now uses v(t - tau), and a test checks it against a shifted sampled waveform.
- **Carriage return in Icarus.** The channel model's parameter reader split `gain_v_per_mv` at its r, because Icarus reads the string literal "\r" as a plain r. The reader now compares whitespace by byte code.
- **$sscanf differs between the simulators.** With a trailing %s to catch text after a number, Icarus returned the count of conversions and Verilator returned -1 at the end of the line. The reader now splits each line into tokens itself and checks the number's characters before it converts the number.
- **Arrays in Icarus.** Icarus refused an element of a string array as the first argument of $sscanf, and an unpacked array as a localparam. Both are now plain variables.
- **Controller bench missed a forced sel and the overrange edges.** Its first version passed a controller that took sel from the comparator in the first counted period, and one that set overrange only below two codes or above N - 2. The ideal comparator decides 0 at zero input, and no count fell on the edge of the band. The bench now runs a conversion with a comparator offset of +1 mV and conversions whose counts are 2, 3, N - 3 and N - 2, and it checks that those counts occurred.

## Channel

- **Channel run time.** A first channel run with 314 PSP devices (374 with the bench's drivers) needed about 17 s of CPU a period at reltol = 1e-4, because ngspice tightens the truncation tolerance (trtol = 1) where XSPICE devices are present. The calibration DAC's bits are now single devices with ungated code switches (92 devices instead of 135), and the channel bench runs at reltol = 1e-3 with ngspice's own trtol (see the bench and the run times in the README).
- **Loosened truncation tolerance.** With trtol = 7 (ngspice's `xtrtol`) six of eleven channel runs of one sign-off run stopped with a timestep too small (cut by 8 down to 6.25e-21 s) at a comparator clock or a reference edge, with "trouble with node ibias" or no cause named. The same run point also stopped with reltol = 1e-4, with gmin = 1e-10, with itl4 = 100, with abstol = 1e-10, with rshunt = 1e12, with cshunt = 1e-16 and with trapezoidal integration; each change either stopped at the same point or stopped elsewhere in the run. The calibration's integrator steps also varied by 0.2 mV rms from period to period and sat 3 % above those of a run at reltol = 1e-4, so a calibration could move by 40 weighted counts between two decks (about 2 deg after the correction at ss_hot). At ngspice's own trtol the stop of the first mismatch sample passes at reltol = 1e-3 and 1e-4, and that of ss_cold at 1e-4, and the steps agree with a run at reltol = 1e-4 within 0.15 % (tt, first 60 us).
- **Timestep too small at the comparator clock and the first reference's rise.** Six of eleven channel runs of one sign-off run stopped with the step cut by 8 below its minimum (6.25e-21 s), at a comparator clock's rise (x.919 us) or at the first reference's rise (x.326 us), and so did five of seven 300-period decks of the clock block driving the comparator alone. Each stop repeated exactly, and any change of the matrix (a `.meas` line, KLU, `pivrel`, wire loads) moved it elsewhere. The step before a stop was about 1.5 ns long and carried the clock block's ramp to its inverter's threshold, so the next step had to carry the inverter, the NAND, the clock driver and the comparator's whole decision at once. Its Newton iteration failed. ngspice then cuts the step by 8 and retries without restoring the last accepted solution, and, as ngspice's transient and OSDI code read, the kit's OSDI devices take no part in the per-device prediction of the built-in models and have no voltage limiting, so each retry starts from the failed iterate. That fits what was seen: every retry failed down to the minimum step, and the node named in the message was the first free node of the netlist (`ibias` in the channel, `ref0` or `ref1` in the small decks), not a node of the clock block. The mechanism was first inferred from the source and the symptoms; a build of ngspice 45 made outside the project later traced it to a Newton runaway to NaN, from which every retry starts (`doc/stops.md`). Smaller steps in those two windows avoid the first failure. The channel bench now includes `bench/step_marks.inc`, a source that only sets breakpoints every 0.5 to 1 ns from 326 to 330 ns and from 916 to 927 ns of every period, which bounds the step there to about 0.4 ns. The clock-and-comparator decks of the former `make stops` (4 corners, 7 input frequencies and amplitudes, 1 pF on each comparator input) ran with the marks, and all 28 finished 120 periods each, where the same decks without marks had stopped one of seven at tt. A calibration period of the channel now takes about 785 time points with the marks and the extracted core, against 589 on the schematic without marks (tt, periods 12 to 30, `bench/runstats.py`). Two other remedies were tried: an RC delay of rppd into MIM in place of the starved pull-down and MOS gate load (its delay spread 2.24 times, and it stopped two of four small decks at tt), and MIM gate loads alone (a 3.1 times delay spread, which misses the 3 to 10 ns row at ss_hot).
- **Extracted core too slow for CI.** Magic's netlist of the drawn core has 297 transistors, one for each finger, and 1,883 coupling capacitors, against 79 transistors in the schematic. The first 30 us of a channel run took 619 s of CPU against 296 s on the schematic (tt), so eleven runs would not fit in CI's two hours. `layout/reduce.py` merges the fingers of each device into one transistor with their summed junction areas and folds coupling capacitors under 0.1 fF (1.1 % of the wiring capacitance) to ground from both nets, which leaves 133 transistors and 695 capacitors and took 335 s for the same 30 us. Its integrator steps differ from those of Magic's whole netlist by 0.8 % (tt, periods 12 to 19), about as much as the merging alone (0.75 %). A 20 ns step cap in place of 5 ns saved another tenth but moved the steps by 0.37 % against a run at reltol = 1e-4, so the 5 ns cap stayed, until the trapezoidal rule allowed 10 ns at the same accuracy (`doc/run_cost.md`).
- **Time reversal in the cosimulation.** At ss_cold the Icarus shim reported a time reversal when ngspice rejected a time point that Icarus had already reached (0.5 ns back, with a 1 ps tick), and the run was void. The cosimulation's tick is now 10 ns, no shorter than the bench's largest step (5 ns then, 10 ns since the bench moved to the trapezoidal rule), and the shim accepts a step back of up to one tick; the controller acts about 20 ns after its clock, so nothing it does waits on the tick.
- **Clipped heater gate.** The bench ETF clipped v(heat)/vdd to 0..1 while heat sits at a rail, a kink on the solution itself. The gate is now linear; the stops above did not change with it.
- **Supply bench stop at a crossed corner.** At ff, 1.08 V and 125 C with wcs passives, the supply bench (trapezoidal rule, reltol = 1e-3) stopped with a timestep too small at 1.326 us, where ref0 starts to rise, with "trouble with node ibias" although every bias node was still. Before the stop, v(ref0) alternated between about 19 and 27 uV from one time point to the next, the trapezoidal rule's ringing. Gear at reltol = 1e-3 finished but read 0.262 mA against 0.249 mA at reltol = 1e-4 with either method. The bench now keeps the trapezoidal rule at reltol = 1e-4, and it finished at all eleven corners of `bench/crossed.toml` (the four locked ones and the seven crossed ones). Where both settings finished, the figure moved by at most 0.5 %.
- **Generated ETF deck changed in its last digits.** The least-squares fit differed in its last bits between runs of the generator, and the test compares the text exactly. The coefficients are now written with ten significant digits.

- **CM loop margin in hold on the extracted core.** With hold on, the CM loop had 55.3 to 58.2 deg on the schematic core but 54.5 deg at tt and 51.8 deg at ff_cold on the reduced extraction (`cmfb_loop` with `hold_on = 1`). In hold each OTA output carried only its 0.7 pF and the wiring, so the loop's unity gain sat at 12 to 21 MHz, where the extracted wiring adds phase. The OTA-side capacitors were raised in three recorded steps, each drawn, extracted and run at the four corners with `signoff sim signoff/channel.toml cmfb_loop --at hold_on=0,1`:

  | OTA-side capacitor | tt | ss_hot | ss_cold | ff_cold | worst crossed corner (schematic) |
  |---|---|---|---|---|---|
  | 0.7 pF (before) | 54.5 | 56.3 | 55.1 | 51.8 | |
  | 1.0 pF | 56.4 | 57.9 | 55.6 | 54.1 | |
  | 1.35 pF | 57.9 | 59.5 | 56.5 | 56.0 | 54.3 (ss_cold_bcs) |
  | 1.7 pF (kept) | 59.4 | 61.3 | 57.9 | 57.5 | 55.7 (ss_cold_bcs) |

  The margin with hold off rose too (82.1 deg at ff_cold). The capacitors carry no differential charge in hold, because the equaliser shorts the OTA outputs, so at reconnection they take about 1.7 / 25.7 of the state (6.6 %, from the capacitances per side), the same in the calibration and in every conversion. The model's block runs read 0.910 of the state kept across the hold and its reconnection at tt. With 1.7 pF, however, the channel run at tt with the ETF at 0 C and 0.8 mV stopped in a clean-clone CI run (next entry), so the capacitors are back at 0.7 pF and the row stands pending.
  The CI run of the next entry also stopped the `startup` bench at ss_cold at 0.55 us ("trouble with node ibias_high") and failed the operating point of sample 97 of the yield bench at ss_cold, two more runs that had finished with 0.7 pF.

  The fixed capacitors are now gone. Each OTA output gets a 1 pF hold capacitor (XC5 and XC6 in `circuit/integrator.spice`) through a transmission gate of the swap switches' size. The hold logic closes these gates only after both swap pairs have opened and the equalizer is on, and it keeps the equalizer on until the gates are off again, before the swap switches close. The capacitors therefore meet equal outputs alone, carry common-mode charge only and take no state at the reconnection, and the charge of their gates goes into outputs that are still shorted. Between holds they are parked on vcm_out. The order of the edges was checked in a transient of the schematic core at the four corners: at the end of hold both devices of each gate are off 0.31 ns (ff_cold) to 0.63 ns (ss_hot) after hold falls, and the equalizer starts to open 0.12 to 0.28 ns later. On the reduced extraction (`signoff sim signoff/channel.toml cmfb_loop --at hold_on=0,1 --corner C`, one run at each corner) the loop then reads:

  | Hold | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|
  | on | 75.9 | 84.6 | 84.7 | 69.1 |
  | off | 110.1 | 120.6 | 110.6 | 98.6 |

  At the seven crossed corners of `bench/crossed.toml` the same extraction reads 71.4 (ff_hot) to 80.2 deg in hold (`signoff sim bench/crossed.toml cmfb_loop --at hold_on=0,1 --corner C`). The series resistance of the gates adds phase lead at the crossover in hold: gates of twice the width gave 64.6 deg at ff_cold, and 2 pF capacitors 77.8 deg. The 1 pF capacitors fit beside the device rows, so the core grew only with the new devices and the spread wiring. The break between the equalizer and the swap switches at the end of hold is longer than before (0.6 to 1.3 ns from hold to the swap switches' NMOS), and in it the OTA's CM current charges the bare outputs. In `core_tran` at tt the OTA outputs rise by 87 mV for about 5 ns, vcm_out by 22 mV through the CM sense pairs, and the integrator's CM error peaks at 25.4 mV, against 6.8 mV on the 0.7 pF core (41.8 against 35.1 mV at ff_cold, both on the reduced extraction). It is common mode and has settled long before the next comparator decision, and no row holds it.
- **Timestep too small in the controller clock's window (open).** With 1.7 pF on the OTA side, the CI run of commit 2bf1242 (`.ci/run` on a clean clone) stopped the channel run at tt, 0 C and 0.8 mV at 82.9326 us with the step cut to 6.25e-21 s and "trouble with node ibias", as in the stops of the comparator clock. The stop lies 12.6 ns after the comparator clock's rise and about 5 ns before the controller clock's, where the clock block's second ramp (ramp_ctl) reaches its inverter and the controller's clock, the cosimulation and every control line switch next. The step marks end at 927 ns, so nothing bounds the step there. The other ten channel runs of that CI run finished. The candidate fix extends the marks at 1 ns from 928 to 960 ns, which covers the controller clock at every corner (13 to 31 ns after the comparator clock). The stopping deck, run with ngspice alone with those marks and stopped at 100 us, passed 82.93 us, but it took 895 time points a microsecond against 783 without them (14 % more), which the CI time has no room for, and one deck that passes a stop proves little. It is not in the channel bench yet.
- **Span point stopped inside the marks (open).** On the 0.7 pF core the span point at tt with the ETF at 45 C and 0.8 mV stopped at 235.922 us with a timestep too small, inside the comparator clock's marks (commit 6b83669). The same deck, run again with ngspice alone and the clock block's and the comparator's nodes saved, stopped at the same time after the same 181,502 points. The comparator clock had risen at about 920.7 ns into the period, the latch had decided on 1.8 mV by 921.3 ns, and at the last accepted point (921.61 ns, 78 ps after the one before) the set node stood at 0.75 V and the set-reset latch had begun to flip. The step that failed carried that flip and the comparator's output. So a stop can start at any fast regenerative flip that one step spans, not only at the clock block's ramp, and the marks, which bound the step to about 0.4 ns, make such a step rarer without ruling it out. Two circuit changes were judged on the clock-and-comparator decks without marks (tt, the seven inputs of the former `make stops`, 300 periods), where the kept circuit stops five of seven. With 10 fF on each node of the comparator's latch the 2.2 kHz deck stopped at 128.92 us. With MIM loads in place of the clock block's two MOS gate loads, sized to give 3.09 to 9.58 ns and 12.9 to 39.9 ns over the four corners (clocks bench), two of the first five decks stopped, at 107.918 and 171.918 us. Neither change was kept.
- **Antenna diodes as Newton clamps.** The traced stops run away to NaN because nothing limits the node voltages inside the kit's PSP103 devices, while ngspice's built-in diodes limit their own junction voltage between iterations. The kit's antenna diodes (dantenna to vss and dpantenna to vdd, 0.78 um x 0.78 um) on 24 nodes of the clock block and the comparator were meant to bound those iterates. In the 2.2 kHz clock-and-comparator deck at tt without marks the transient instead stalled at 326.7 ns, the first reference's edge, and had not moved after 20 minutes of CPU, where the deck without them finished 300 us in about 6 minutes. The diodes were dropped.
- **Repeat of a stopped run never ran.** In the CI run of commit 991cfed (`.ci/run` on a clean clone, exit 2 after 4,895 s) two of the four corner residual runs, ss_hot among them, failed with "ngspice exited with 1" and no repeat, so `model_residual` and `channel_reruns` had no value there and `residual` failed. ngspice in batch mode exits with 1 after a stop when the deck has no control section, as the channel deck has none, and the log check read the exit status before it looked for the stop, so it never raised the stop that starts the repeat. The check now reads a stop first, whatever the exit status, and a test runs it through a stand-in ngspice that prints a stop and exits with 1 (`tests/test_model_params.py`). With the fix, the residual decks of ss_hot and ss_cold at commit 60ef6f5 stopped at 258.925 us and 233.936 us, as in CI, and both repeats finished (`doc/stops.md`).
- **Stop rate on small decks (open).** The decks of `make stops` (`doc/stops.md`) hold the clock block, the comparator on the integrator, the demodulator's and the integrator's logic with their switches and the controller's bridges, at the channel bench's tolerances and marks. None of 5,600 decisions over the four corners stopped (seed set 1, decks 0 to 13 of each corner), and none of 800 further decisions at tt without marks, with itl4 = 4, at reltol = 1e-2, at ngspice's own floors or with inputs within 30 uV of balance. A decision costs about 5 s of CPU, so the set of 20,000 decisions takes about 100,000 s, and ten stops at the channel's rate would take about 300,000 s. The decks cannot judge a remedy until they stop as the channel does.

## Model parameters

- **Comparator search stopped at the channel's tolerances.** The model's comparator deck (the clock block driving the comparator, a threshold search on its inputs, the step marks) stopped with a timestep too small at the comparator clock of 25.92 us at tt without mismatch, at reltol = 1e-3 with the raised floors of the channel bench. It runs at reltol = 1e-4 with ngspice's own floors, where the same deck finished.
- **Leakage read from the first idle period.** Part of each DAC step is still on its way at the 930 ns sample (the state moves about 0.25 mV more in the next 20 ns at 11 mV a step), so the first idle period after DAC periods carries about 2 % of the last step. A fit over every idle period gave a leakage of 0.11 % a period instead of 0.62 %. Leakage, offsets and settled steps now come only from periods that follow a period of their own kind, and the tails are reported apart.
- **Hold gain from one state.** With mismatch, the hold and its reconnection also add a step of their own, so a gain taken from one state spread from 0.854 to 0.925 over two mismatch samples against 0.908 without mismatch (tt). The steps deck now holds at two states, near zero and at about -15 mV, and the solver reports a gain and a step. The gain is then 0.9095 to 0.9098 in the same samples and 0.9096 without mismatch, and the step takes -0.25 to +0.78 mV.
- **ETF step after a heated reset.** With the heater on, the OTA's current flows through the closed reset switch, so the state at the reset's sample (-0.27 mV at 0.8 mV) is not the state at its release 15 ns later. The first ETF period after the reset is not used for the steps.
- **Comparator deck on another mismatch draw (open).** The kit's mismatch models draw their deviations with `agauss` as ngspice expands each instance, in netlist order, so a device gets the channel's draw only where the same devices precede it. The steps deck keeps the channel bench's order (reference inverters, ETF, channel, controller buffers), and its operating point matched the channel bench's bias voltages to the last printed digit in mismatch sample 2 (vcm_out 0.5987138 V, vbn_sink 0.2782269 V), where sample 1 differs by 1.5 mV. The comparator deck has no core, bias or DAC in front of the comparator, so in a mismatch sample its offset is that of another draw than the channel's comparator. Without mismatch both simulate the same devices.
- **Probe overdrive short of its value.** Through 10 kOhm per side into the integrator load, the comparator's inputs settled to 96 % in the 0.8 us before the clock, so a 0.5 mV probe reached 0.46 to 0.48 mV. The model's comparator deck drives them through 1 kOhm.
- **Signal steps of one chop alone.** With 1.7 pF on the OTA side, the first block runs measured the DAC's and the ETF's steps with the chop low only, and the model used them in both halves of a conversion. At tt with the ETF at 45 C and 0.8 mV it read a weighted calibration count of 832 where the transistors read 841, 1.3 codes (0.33 deg) of correction. With the chop high the DAC's steps are 10.17 and -10.87 mV against 9.96 and -10.98 mV with it low, so the calibration's two halves weigh the references differently. The steps deck now also runs DAC and ETF periods with the chop high, the model takes the steps of each chop, and the same run then reads 839 on the model (block runs of `bench/model_params.py` on the channel's header and cells of that run).
- **CI time of the reported offset rows.** The two stretch rows of the comparator's offset ran 20 mismatch searches of the clock block and comparator in every CI run, whose runs took about 2,800 s in all on eight loaded cores (file times of the CI run on d111eea) for figures that gate nothing. They moved to `bench/offset.toml`, run by `make comparator-offset`, so that CI has room for the phase-noise and flow benches.
- **Operating-point warning read as a failure.** At tt and 125 C the `.noise` deck's operating point needs ngspice's source stepping after its gmin stepping fails, and ngspice says so in two warnings. The log check of the block runs, which the phase-noise bench shares, took any line with "failed" for an error and stopped the bench. It now passes warnings and still stops on an error line (`tests/test_model_params.py`).
- **Block runs in the phase-noise bench.** With the model's block runs (37 periods of the channel and the comparator's search) at each corner, the phase-noise bench took about 6.5 minutes of CPU a corner, which CI had no room for. The figure is the ratio of the noise to the ETF's demodulated slope, so the bench now runs the model with the ideal loop's steps and the corner's own `.noise` density, 41 s of CPU a corner. With the block runs' parameters it read 0.0533 to 0.0544 deg rms at the four corners, with the ideal steps 0.0539 deg at tt.

- **Span points converted at mid-span.** The channel's command bench, which runs the block runs, the transistors and the model in one folder, first put the run's header, which carries the ETF point of a span point, ahead of the deck, whose own `.param etf_temp=62.5 etf_mv=0.8` then won. In the CI run of 04abfbd all four points of `function_typical` therefore converted at mid-span and 0.8 mV and read the residual run's -0.039 deg, while their run folders named 0 and 125 C. The row passed and hid it. The bench now repeats the header's parameters after the deck, as `signoff` does for a deck bench, and fails a run whose deck reports an ETF point other than the run's (`tests/test_channel_run.py`).

## Layout

- **CM loop read with the wrong sign.** The first drawn core wired every net on its own track in the order of its name, so oa and ob met different neighbours and different track lengths. The extracted core read a CM loop phase of +157 deg at 1 kHz, and the cmfb_loop bench reported a margin of 0 at tt, while the phase at the crossover was still about 90 deg. At 1 kHz the OTA's differential gain is still about 73 dB (80.2 dB with its pole at 500 Hz), so a common-mode injection that an unequal load turns into a differential output comes back through the same imbalance. 20 fF added to oa alone in the schematic gives the same reading. The differential nets now run side by side between vss shields, on tracks of equal length, and a pair net that meets a channel alone gets a tied track of its partner beside it. The extracted oa and ob now differ by about 1 fF and the margin is 90 deg at tt.
- **Wiring of the OTA outputs.** With the fixed OTA-side capacitors removed, the extracted core kept 0.974 of the state across a hold, against 0.987 on the schematic. Each of oa and ob carried 128 fF to vss and 115 fF to the other, and the coupling counts twice for a differential step. With that wiring deleted from the extracted netlist the core kept 0.988. These three figures come from a 5 us transient of the core at tt, outside the project's benches, which set two states with current sources into the integrator and compared them before and after one hold. On the 0.7 pF core it read 0.9456 where the model's block runs read 0.9455. oa and ob now run with an empty track on each side and a vss shield between them, which leaves 125 fF on each, and the block runs read 0.9836 at tt on the drawn core.
- **Long stubs to pair tracks.** With the pairs above the plain nets in every channel, the reset switch's stubs to outp crossed every plain track of the logic channels, and outp carried 13 um2 more Metal2 than outn. The pairs now sit next to the row that they serve.


## Controller flow

- **Stock Verilog reader.** Yosys's `read_verilog -sv` stops with a syntax error at the `int'` cast in the calibration tail of `rtl/controller.sv`. The flow reads the RTL with the slang frontend built into Yosys (`SYNTH_HDL_FRONTEND = slang`).
- **Detailed routing too slow for CI.** With the stock placement density of 0.65 and no cell padding, the flow took 955 s of user CPU, 760 s of it in the detailed router: pin access alone took about 100 s in global and again in detailed routing, and the first routing pass left 615 violations. The cells are now placed at a density of 0.5 with one free site on each side, which cut pin access to about 33 s and the flow to 588 s. Synthesis maps for area (`ABC_AREA = 1`), which leaves 1,557 cells instead of 1,956 and brought the flow to 505 and 527 s in two runs. The setup slack at the slow corner fell from 1.19 to 0.55 ns with the area mapping. Every run routed without violation.
