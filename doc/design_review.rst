Design review
=============

The channel plan was reviewed by reading and hand calculation before any circuit
existed (O, L and B), while the first circuits were built (R), once the first whole
channel ran (F), and once the model, the flow and the drawn core had landed (G). The
table gives each finding's failing case, its severity, the fix that the design now
carries or the reason for none, and the test or run that covers it. A ``signoff
run`` figure comes from the CI run that the README's results table names. A finding
whose test is not met or not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - O1
     - A 10 nA output offset (4.5 deg at 0.8 mV) was left at 0.56 deg after
       calibration, because the DAC pulse and the ETF demodulate differently.
     - serious
     - Offsets after the choppers are cancelled by the chop between the two
       halves of every conversion, not by the DAC.
     - ``test_loop.StructureTest.test_chop_cancels_offset``; row
       ``residual_mismatch``. The model runs with 10 nA and 40 nA injected
       after the chopper are not run yet (G6).
   * - O2
     - The DAC's steering switches put about 0.3 fC into the input at each
       reference edge.
     - serious
     - Park at ``vcm_tp`` through 4 kOhm, break before make, half-size dummies
       in antiphase and a current-free replica on the other input.
     - Row ``caldac_charge`` (at most 0.05 fC); row ``residual``.
   * - O3
     - A 3 sigma input offset swung 120 mV per side against 90 mV of headroom.
     - serious
     - Two anti-parallel 5 pF cap_cmim and 60 um2 input devices.
     - ``make swing`` (extracted core, 1.6 mV): worst 41.3 mV of 85 mV over 58
       of 100 seeds at ss_hot. ``make swing-margin``: the output cascodes dip
       below the 50 mV margin at ref1's edge (G5, pending).
   * - O4
     - The yield bench had no differential DC path, so nearly every sample
       failed.
     - serious
     - The yield bench closes the reset switch; the gain and noise benches
       null the offset with a servo open above 1 Hz.
     - Rows ``low_voltage_yield`` and ``yield_open_reset`` (negative case).
   * - O5
     - The bench ETF had no DC term, which the chopper turns into a triangle.
     - serious
     - The bench ETF carries the heater's DC term; the integrator is 10 pF
       differential.
     - ``test_etf.ImpedanceTest.test_dc_term``, ``test_deck.NgspiceTest``; row
       ``function_typical`` at 1.6 mV; ``make swing``.
   * - O6
     - A 3 us dead start of the DAC moved the correction by 1 to 2 counts.
     - serious
     - The DAC's bias turns on at reset release and its current is parked for
       8 periods.
     - Row ``calibration_dac_drift`` (at most 0.5 %).
   * - L1
     - A calibration at 0.8 mV left -2.65 deg at 2.0 mV.
     - serious
     - Hold period and chopper inversion at mid-conversion.
     - ``test_loop.StructureTest``; row ``function_typical`` at 0.8 and
       1.6 mV; ``make sweeps`` (``doc/model_sweeps.md``).
   * - L2
     - The span ends had no error budget (0.88 to 0.98 deg).
     - serious
     - At least 80 dB of DC gain at ss 125 C and the chop of L1.
     - Rows ``ota_dc_gain`` and ``function_typical``; ``make sweeps``.
   * - L3
     - The output stack did not fit at ss 125 C.
     - serious
     - Drain stacks worked at ss 125 C, gate stacks at ss 0 C.
     - ``margin_mv`` of the ``yield`` bench; row ``ota_dc_gain``.
   * - L4
     - The noise of the 128-period calibration and conversion was not
       budgeted, and the noiseless transient would read as met.
     - serious
     - The calibration step is twice the ETF's.
     - Stretch rows ``calibrated_noise`` and ``calibrated_noise_typical``
       (model, from ``.noise`` densities).
   * - L5
     - The quantization step is 0.257 deg, not 0.25 deg.
     - minor
     - The error budget is kept in codes.
     - ``test_loop.DecoderTest``; row ``residual``.
   * - L6
     - The CPU time was underestimated (165 devices, not 100).
     - minor
     - See B5 and G1.
     - See G1.
   * - B1
     - The OTA noise budget left out the PMOS excess noise and flicker.
     - serious
     - g_m1 of about 1.1 mS and 60 um2 per input device.
     - Rows ``ota_noise``, ``core_ota_noise`` and ``flicker_check``; the
       ``ota_noise_share`` bench.
   * - B2
     - About 38 nA of raw output offset at 1 sigma.
     - serious
     - Long cascodes, sinks and sources, boosters that sense their own sink,
       and the chop of L1.
     - Row ``residual_mismatch``; ``offset_v`` of the model's block runs. No
       run gives its sigma yet.
   * - B3
     - The comparator sampled in the middle of a reference period.
     - serious
     - The comparator samples about 5 ns after both references fall and the
       controller acts about 20 ns after that.
     - Rows ``clocks_sample`` and ``clocks_control``;
       ``test_loop.TimingTest``.
   * - B4
     - The calibration weighs delays at half.
     - serious
     - The stored correction is g x (count - 64), g = 1.978.
     - ``test_loop.DelayTest``; row ``residual`` at the four corners.
   * - B5
     - A 419 us span run exceeded one run's time limit.
     - serious
     - The span points are conditions of the 273.5 us ``channel`` bench.
     - See G1.
   * - B6
     - The phase-noise budget used the fundamental's slope.
     - minor
     - The ETF's demodulated slope is used.
     - Row ``phase_noise``; the stretch of 0.05 deg is missed.
   * - B7
     - The input pair's threshold was a long-channel one, leaving the tail
       0.18 to 0.26 V.
     - minor
     - The pair's n-well is tied to its source; the tail is sized for 0.2 V.
     - ``tail_margin_mv`` of the ``yield`` bench.
   * - R1
     - Chopping without swapping the integrator doubled the quantization
       error.
     - serious
     - The OTA's outputs are swapped onto the capacitors with ``chop``.
     - ``test_loop.StructureTest``; row ``residual``.
   * - R2
     - One count of calibration moves the correction by 0.5 deg, the whole
       agreement limit.
     - serious
     - Four tail periods at codes 7, 4, 2 and 1 and a weighted count.
     - ``test_loop.CalibrationTest.test_fractional_residue``; rows
       ``controller_bench`` and ``model_agreement``.
   * - R3
     - Equation 2.15 as printed lacks the alternating signs and put the ETF at
       codes 48 to 120.
     - serious
     - The square demodulator's balance phase; references at 117.5 and
       149.5 deg.
     - ``test_etf.PhaseTest``; row ``function_typical``.
   * - R4
     - The impedance's factor exp(-q(s - a)) is off by over 50 % at a = 1 um.
     - minor
     - The derivation's sphere factor.
     - ``test_etf.ImpedanceTest``.
   * - F1
     - Six of eleven channel runs stopped with a timestep too small.
     - serious
     - See G2.
     - See G2.
   * - F2
     - The common-mode loop in hold was held by no row.
     - serious
     - See G3.
     - Row ``cm_phase_margin_hold``.
   * - F3
     - A channel run took 23 to 25 minutes of CPU, and the extracted core
       doubled it.
     - serious
     - The reduced extraction (fingers merged, couplings under 0.1 fF folded
       to ground); see G1.
     - See G1.
   * - F4
     - The comparator's offset enters the residual at 1.6 mV.
     - minor
     - A static preamplifier (30/1 um NMOS pair, gain about 8) ahead of the
       StrongARM: 1.04 mV sigma over 20 of 20 samples at tt, against 4.83 mV
       over 19 before (``make comparator-offset``, schematic, commit 3474398).
     - Row ``residual_mismatch``; the offset rows of ``bench/offset.toml``;
       ``comparator_lag`` there reads the input 2.4 to 5.4 ns before the
       clock edge.
   * - G1
     - CI took about 42,000 s of CPU and a channel run 3,300 to 3,500 s, so a
       2-core machine could not finish CI in two hours.
     - serious
     - The channel deck uses the trapezoidal rule with a 10 ns step cap and
       the steps deck the same, a quarter fewer Newton iterations at the same
       accuracy (``doc/run_cost.md``). The budget of 900 s a run and
       13,000 s for CI is not met (pending ``run_cost``): the CI run of
       c5771d3 took 16,782 s of CPU and 37 min on 8 cores, and its tt
       residual run 1,410 s with its block runs.
     - The bench prints its counts, and row ``run_iterations`` caps them at
       tt (721,117 in the CI run of 60ef6f5, 716,953 in that of c5771d3). CPU figures in
       ``doc/run_cost.md`` and ``doc/runs.md``.
   * - G2
     - A stop can start at any regenerative flip: a Newton attempt across the
       flip overflows to NaN, and every retry starts from that iterate.
     - serious
     - Traced in a build of ngspice 45 (``doc/stops.md``). Clamping the
       clock and comparator nodes with the kit's antenna diodes stalled the
       run at the first reference edge. The channel bench repeats a stopped
       run once with its marks moved by 0.3 ns (``channel_reruns``), and
       reads a stop before ngspice's exit status. The cause stays (pending
       ``stop_rate``).
     - ``tests/test_model_params.py``; CI run of 60ef6f5, where the residual
       runs of ss_hot and ss_cold stopped and their repeats finished; the
       eight span points in a pass of 504d58b; ``make stops``, not ready
       (``doc/stops.md``).
   * - G3
     - With hold on, the CM loop read 51.8 deg at ff_cold on the extracted
       core, and the 0.7 pF that set it kept about 0.97 of the state.
     - serious
     - 1 pF hold capacitors switched onto the OTA outputs only while the
       equalizer holds them equal, parked on ``vcm_out`` between holds; the
       fixed 0.7 pF are gone.
     - Rows ``cm_phase_margin_hold`` (69.1 deg at worst, ff_cold) and
       ``hold_gain`` (0.982 at worst) in the CI run of 60ef6f5.
   * - G4
     - The calibration's frozen noise, about 0.14 deg rms at 125 C, is the
       largest error of a trim-free sensor.
     - serious
     - The long calibration of eight 128-period calibrations. Not built yet.
     - Not built yet (pending).
   * - G5
     - The output cascodes leave saturation for about 0.3 ns at ref1's edge.
     - minor
     - Cause found: the incoming P chopper switches draw their charge from
       the cascode sources while both switch sets are on. Five attempts
       (``doc/sweeps.md``) reached -6.7 mV over five seeds at best, and none
       is in the design (pending ``swing_margin``).
     - ``make swing-margin`` on commit d0ffc02: worst -81.1 mV of the 50 mV
       margin over 100 seeds (schematic).
   * - G6
     - The model runs of O1 were never made.
     - minor
     - Not run yet.
     - Not run yet.
   * - G7
     - The README read as a run log.
     - minor
     - The README is a user guide; run records are in ``doc/``.
     - Read.
   * - G8
     - ``pamphase/plots.py`` imports matplotlib, which nothing installed.
     - minor
     - matplotlib is declared in ``pyproject.toml`` and installed by
       ``.ci/run``.
     - ``test_datasheet.PlotsTest`` writes the three plots from
       ``tests/cases/datasheet``.
   * - G9
     - The two cascode boosters and the ``vcm_tp`` regulator are feedback
       amplifiers whose stability no bench showed.
     - serious
     - Loop-gain benches with Tian's probe: each booster broken at its output
       before the gate chopper, with ``ota``, ``demod`` and ``integrator``
       placed apart and the extracted wire loads typed in, and the regulator
       as its own subcircuit in ``bias``, opened at the follower's output.
       The boosters read 45.3 deg at ss_cold with the wider input pair, so
       1 pF on each cascode gate now sets their crossover near 4 MHz.
     - Rows ``booster_a_phase_margin`` and ``booster_b_phase_margin``
       (63.4 deg at worst, ss_cold) and ``regulator_phase_margin`` (77.4 deg
       at worst, ff_cold), at least 55 deg at every corner on the schematic,
       in the CI run of c5771d3.
