Design review
=============

The channel plan was reviewed by reading and hand calculation before any circuit
existed (findings O1 to B7), and again once the first circuits and the model could
be run (the findings at the end). Each finding has a short table: the case that
broke the plan, its severity, the fix that the design now carries, and the tests and
runs that cover it. A run named with a figure was made on the schematic with
``signoff``; the ``signoff run`` figures are those of the whole run recorded in the
README. A run marked *not run yet* stands in ``signoff/pending``.

Ordinary operation
------------------

O1. The calibration weighs offsets differently from the conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - A 10 nA output offset (4.5 deg at 0.8 mV) was left at 0.56 deg after
       calibration, because the ETF's third harmonic lowers its demodulated step
       to 0.87 of a sinusoid's while the DAC pulse gives 1.01.
   * - Severity
     - serious
   * - Fix
     - Offsets after the choppers are cancelled by the chop between the two
       halves of every conversion, not by the DAC.
   * - Covered by
     - ``test_loop.StructureTest.test_chop_cancels_offset`` (model, run by
       ``make test``); row ``residual_mismatch`` (three fixed-seed samples at
       tt, ``signoff run``). The model runs with 10 nA and 40 nA injected after
       the chopper at two DAC codes need the real-number model: not run yet.

O2. DAC switch charge at the reference edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The steering switches put about 0.3 fC into the input at each reference
       edge (0.3 deg after calibration), and parking away from the input common
       mode dumped 3 fC more.
   * - Severity
     - serious
   * - Fix
     - The current parks at ``vcm_tp`` through a resistor equal to a thermopile
       half, every edge breaks before it makes, half-size dummies switch in
       antiphase, and a current-free replica on the other input turns the
       dummies' residue into common mode.
   * - Covered by
     - row ``caldac_charge``: ``caldac`` transient into the ETF load, 0.0064 to
       0.0145 fC per edge over the four corners (limit 0.05 fC); row
       ``residual`` at the four corners.

O3. The chopped OTA offset was missing from the swing budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - A 3 sigma input offset swings 120 mV per side against 90 mV of headroom
       at ss 0 C, and no row would see it.
   * - Severity
     - serious
   * - Fix
     - Two anti-parallel 5 pF cap_cmim between the outputs and input devices of
       120 um x 0.5 um (60 um2 each).
   * - Covered by
     - ``make swing`` (extracted core, closed loop, 1.6 mV with the ETF's DC
       term): 58 of the 100 seeds at ss_hot, worst swing 41.3 mV against
       85 mV. ``make swing-margin`` (schematic core, all 100 seeds): the
       output cascodes dip to 20 mV below saturation for well under a
       nanosecond at ref1's rising edge, and keep the 50 mV budget over the
       rest of the period (``doc/sweeps.md``). The dip misses the budget and
       stands in ``signoff/pending``.

O4. The yield bench had no differential DC path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - 10 nA of imbalance drove each output 55 mV through 11 MOhm, so nearly
       every sample failed whatever the design.
   * - Severity
     - serious
   * - Fix
     - The yield bench closes the integrator's reset switch. The gain and noise
       benches null the offset with a servo that is open above 1 Hz.
   * - Covered by
     - row ``low_voltage_yield``: 1.00 at ss_cold and ss_hot (100 samples each);
       row ``yield_open_reset``: the same bench with the switch open passes 0 of
       20 samples at ss_hot.

O5. The bench ETF had no DC term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The heater's mean power gives a DC output 1.09 to 1.38 times the
       fundamental in this model (the plan read 1.04 to 1.26), which the chopper
       turns into a further triangle on the integrator.
   * - Severity
     - serious
   * - Fix
     - The bench ETF carries the DC term of the heater's mean power, and the
       integrator is 10 pF differential.
   * - Covered by
     - ``test_etf.ImpedanceTest.test_dc_term`` and ``test_deck.NgspiceTest``
       (the bench ETF against the model); row ``function_typical`` at 1.6 mV;
       ``make swing`` and ``make swing-margin`` at 1.6 mV with the ETF's DC
       term (``doc/sweeps.md``).

O6. The DAC had one period to come up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - A 3 us dead start moved the stored correction by 1 to 2 counts.
   * - Severity
     - serious
   * - Fix
     - The DAC's bias turns on at reset release, its current is parked at
       ``vcm_tp`` for 8 periods, ``cal`` gates only the steering, and the DAC is
       switched off after the calibration.
   * - Covered by
     - row ``calibration_dac_drift``: the pulse in the first and the last
       period at code 14 of each ``channel`` run (limit 0.5 %): 0.13 % at ss_cold and
       0.08 % at ss_hot in the CI run; the tt and ff_cold runs stop before they give
       a value (pending).

Limits and mode changes
-----------------------

L1. Offsets were calibrated only at the DAC's amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - A calibration at 0.8 mV left -0.84 deg at 1.0 mV and -2.65 deg at 2.0 mV.
   * - Severity
     - serious
   * - Fix
     - A hold period after 64 periods, then the chopper polarity inverted for
       the other 64, so offsets after the choppers cancel at any amplitude.
   * - Covered by
     - ``test_loop.StructureTest.test_chop_cancels_offset`` (model); row
       ``function_typical`` at 0.8 and 1.6 mV; ``make sweeps`` from the CI
       run of 04abfbd: the model's calibrated error does not move from 0.8 to
       2 mV at 0, 62.5 and 125 C (``doc/model_sweeps.md``).

L2. The span ends had no error budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Leakage and offset subtraction pushed the span ends to 0.88 to 0.98 deg.
   * - Severity
     - serious
   * - Fix
     - At least 80 dB of DC gain at ss 125 C, and the chop of L1.
   * - Covered by
     - row ``ota_dc_gain``: 80.2 dB at ss_hot; row ``function_typical`` at 0 C
       and 125 C; ``make sweeps`` from the CI run of 04abfbd: the model, with
       the leakage of the tt block runs, stays within -0.07 to +0.33 deg over
       0 to 125 C (``doc/model_sweeps.md``).

L3. The output stack did not fit at ss 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - V_dsat grows about 1.5 times from 27 C to 125 C, so the NMOS side needed
       0.61 V against a 0.54 V common mode.
   * - Severity
     - serious
   * - Fix
     - Drain stacks are worked at ss 125 C and gate stacks at ss 0 C, with the
       switch drops.
   * - Covered by
     - the ``yield`` bench's worst margin (``margin_mv``), at least +20.9 mV
       over 100 samples at ss_hot; row ``ota_dc_gain`` at ss_hot.

L4. The noise of the calibration and the conversion was not budgeted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - A 128-period conversion has about 0.13 deg rms at 125 C, and the
       noiseless transient would read as met.
   * - Severity
     - serious
   * - Fix
     - The calibration step is twice the ETF's (code 14, 350 nA), which halves
       its share.
   * - Covered by
     - stretch row ``calibrated_noise``: the ``phase_noise`` bench prints the
       rms of the calibrated phase of one 128-period conversion over 100
       power-ups of the model, 0.205 deg at tt and 125 C (``signoff sim``
       of ``phase_noise`` at tt, 2026-12-21), beside the noiseless residual.

L5. The quantization step is 0.257 deg, not 0.25 deg
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The budget in degrees was 3 % optimistic.
   * - Severity
     - minor
   * - Fix
     - The error budget is kept in codes, and the decoder works through the
       model's master curve.
   * - Covered by
     - ``test_loop.DecoderTest``; row ``residual``.

L6. The CPU time was underestimated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The blocks need about 165 devices, not 100.
   * - Severity
     - minor
   * - Fix
     - See B5.
   * - Covered by
     - See B5.

Budgets
-------

B1. The OTA noise budget left out the PMOS excess noise and flicker
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - g_m1 of 500 uS and a 12 um2 pair gave 16 nV/rtHz at 27 C and 20 at 125 C.
   * - Severity
     - serious
   * - Fix
     - g_m1 of about 1.1 mS and at least 40 um2 per input device (120 um x
       0.5 um here).
   * - Covered by
     - row ``ota_noise``: 9.37 to 12.79 nV/rtHz over the four corners, worst at
       ss_hot. The ``ota_noise_share`` bench prints each signal-path device's
       share of the output noise power at 1 MHz; at ss_hot the input devices
       carry 27.9 % each, the NMOS sinks 13.0 % each, the PMOS sources 6.9 %
       each, the cascodes below 0.01 % and all else 4.5 % (``signoff sim
       signoff/channel.toml ota_noise_share --corner ss_hot --schematic``).
       On the extracted core ``ota_noise`` reads 9.37 to 12.79 nV/rtHz
       (``signoff run signoff/core.toml``). Row ``flicker_check``
       checks the simulator's flicker sum on one input device (ratio 1.000).

B2. The raw output offset current was too large
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - About 38 nA at 1 sigma (17 deg at 0.8 mV), which pushes each half of a
       conversion out of the span.
   * - Severity
     - serious
   * - Fix
     - Long cascodes, sinks and sources, boosters that sense their own sink,
       and the chop of L1.
   * - Covered by
     - row ``residual_mismatch``; the block runs of the model print the
       integrator's change per period from currents after the choppers
       (``offset_v``): -47 uV at tt without mismatch, an output current of
       about 0.6 nA on the 25.7 pF that each side presents to a differential
       current, and -0.157 and +0.194 mV (about 2.0 and 2.5 nA) in mismatch
       samples 1 and 2 at tt (``signoff sim`` of the block runs with 1.7 pF
       on the OTA side, 2026-12-20). No run yet gives its sigma.

B3. The comparator sampled in the middle of a reference period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - With ``sel`` changing at 324.6 deg and the sample at 144.6 deg, code bins
       were up to 1.53 LSB wide and the code was not monotonic.
   * - Severity
     - serious
   * - Fix
     - The comparator samples about 5 ns after both references fall and the
       controller acts about 20 ns after that, in the same window.
   * - Covered by
     - rows ``clocks_sample`` (3.64 to 8.66 ns) and ``clocks_control`` (13.2 to
       30.4 ns); ``test_loop.TimingTest.test_channel_timing``: the ETF waveform
       through the loop with the sample and the sel change at both ends of
       those ranges, over 0 C to 125 C, gives a monotonic code and bins of
       0.9999 to 1.0000 LSB (limit 1.01); a sample inside a reference is
       caught (``test_sample_inside_a_reference_is_caught``); row ``residual``.

B4. The calibration weighs delays at half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The DAC pulse's edges coincide with the reference edges, so a delay
       moves the calibration count half as far as the conversion count.
   * - Severity
     - serious
   * - Fix
     - The stored correction is g x (count - 64), g = 1.978 from the ETF model.
   * - Covered by
     - ``test_loop.DelayTest`` (g against a sampled correlation, a swapped delay
       sign is caught); row ``residual`` at the four corners.

B5. The longest run exceeded one run's time limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - A 419 us span run with 165 devices took about 36 minutes against 30.
   * - Severity
     - serious
   * - Fix
     - The span points are conditions of the ``channel`` bench, each one
       calibration and one conversion of 273.5 us, and the bench sets its own
       time limit.
   * - Covered by
     - the CPU times of one channel run and of the whole CI run, in the README.

B6. The phase-noise budget used the fundamental's slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The ETF's demodulated slope gives 0.052 deg, not the budget's figure.
   * - Severity
     - minor
   * - Fix
     - The ETF's demodulated slope is used.
   * - Covered by
     - row ``phase_noise``: 0.0539 deg rms at tt and 125 C on the model with
       the extracted core's 12.75 nV/rtHz and the thermopile's 13.26 nV/rtHz
       (``signoff sim`` of ``phase_noise`` at tt, 2026-12-21); 0.0533 to
       0.0544 deg at the four corners with the block runs' parameters. The
       stretch of 0.05 deg is missed.

B7. The input pair's threshold was a long-channel one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - At L of about 0.5 um and ss 0 C the pair's source sits at 0.82 to 0.90 V,
       leaving the tail 0.18 to 0.26 V.
   * - Severity
     - minor
   * - Fix
     - The pair's n-well is tied to its source and the tail is sized for 0.2 V.
   * - Covered by
     - ``tail_margin_mv`` of the ``yield`` bench at ss_cold and ss_hot.

Found while building
--------------------

R1. Chopping without swapping the integrator counts the residue twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Inverting the chopper and the bit's meaning without inverting the
       integrator state makes every count even and doubles the quantization
       error (0.76 deg after calibration).
   * - Severity
     - serious
   * - Fix
     - The OTA's outputs are swapped onto the integrating capacitors with
       ``chop``; the comparator reads the capacitor side, and the bit keeps its
       meaning.
   * - Covered by
     - ``test_loop.StructureTest`` (model, both structures); the swap switches
       in ``integrator``; row ``residual``.

R2. One count of calibration already exceeds the agreement limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - One count of the calibration moves the correction by 1.98 codes
       (0.5 deg), so the model and the transistors can differ by the whole
       agreement limit.
   * - Severity
     - serious
   * - Fix
     - The calibration ends with four periods at codes 7, 4, 2 and 1 and stores
       the weighted count, which resolves the residue to about 0.04 count.
   * - Covered by
     - ``test_loop.CalibrationTest.test_fractional_residue`` (model); the
       controller bench checks the weighted count and the correction against
       the model's decisions in every calibration (row ``controller_bench``);
       row ``model_agreement``, in which the model, with the parameters of
       block runs at the same corner, stays within 0.18 deg of the
       transistors at the four corners (CI run of 04abfbd; weighted counts 1
       to 5 below the transistors').

R3. Equation 2.15 as printed lacks the alternating signs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - With references placed by the printed equation (112.6 deg and
       144.6 deg) the ETF lay at codes 48 to 120 of 128 and left the span with
       1.9 deg of signal-path delay at 125 C.
   * - Severity
     - serious
   * - Fix
     - The ETF's phase is the balance phase of the square demodulator, and the
       references rise at 117.5 deg and 149.5 deg, which put 0 C and 125 C at
       codes 29 and 99.
   * - Covered by
     - ``test_etf.PhaseTest.test_balance_phase_by_sampling``;
       ``test_loop.DemodulatorTest.test_references``; row ``function_typical``
       at 0 C and 125 C.

R4. The impedance's factor exp(-q(s - a))
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The plan's factor is more than 50 % off at a = 1 um against the
       derivation for a uniformly heated sphere.
   * - Severity
     - minor
   * - Fix
     - The model uses exp(-q s) with the sphere factor, as the derivation gives.
   * - Covered by
     - ``test_etf.ImpedanceTest`` (the point-source limit and a sum of point
       sources over the sphere).

Review of the first whole channel
---------------------------------

F1. Channel runs stop on round-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Six of eleven sign-off runs of the channel stopped with a timestep too
       small, at a comparator clock's rise or at the first reference's rise, and
       so did five of seven 300-period decks of the clock block driving the
       comparator alone.
   * - Severity
     - serious
   * - Fix
     - A step that carried the clock block's ramp through its inverter's
       threshold had to carry the whole gate chain and the comparator's
       decision, and its Newton iteration failed. No shorter retry recovered,
       which fits ngspice restarting the kit's OSDI devices, which have no
       per-device prediction or voltage limiting, from the failed iterate. The
       channel bench includes ``bench/step_marks.inc``, which bounds the step
       to about 0.4 ns in those two windows of every period
       (``doc/failures.md``).
   * - Covered by
     - ``make stops``: 28 of 28 decks of the clock block and comparator (four
       corners, seven inputs, 120 periods each) finish with the marks.
       All eleven locked channel runs of ``signoff run signoff/channel.toml``
       finished on the reduced extraction, in a run on commit b4c5ddb (eight
       of them) and in the CI run on d111eea (all eleven), within 0.24 deg
       after calibration. The eight further span points (20, 45, 80 and
       105 C at 0.8 and 1.6 mV), run together with 1.7 pF on the OTA side,
       did not stop, but all eight were ended by the bench's 110-minute
       wall-clock limit after 58 to 60 minutes of CPU each, because other
       runs shared the cores. With the same 1.7 pF core, the CI run of
       2bf1242 stopped the run at tt, 0 C and 0.8 mV in the controller
       clock's window, which the marks do not cover (``doc/failures.md``).
       A second pass of the eight span points on the 0.7 pF core (commit
       6b83669, eight runs on eight cores) stopped the run at 45 C and 0.8 mV
       at 235.922 us, inside the comparator clock's marks. The other seven
       were stopped unfinished at about 58 CPU-minutes and gave no figure.
       The stopping deck, run again with the clock block's and the
       comparator's nodes saved, stopped at the same point: the comparator
       had decided, and the failed step carried the flip of its set-reset
       latch and its output, about 0.9 ns after its clock. Two circuit
       changes, 10 fF on each node of the comparator's latch and MIM loads in
       the clock block, still stopped small decks without marks and were not
       kept (``doc/failures.md``). F1 is therefore not closed: the marks make
       a failing step rarer, and no circuit or bench change found so far
       rules it out within the CI time.
       The offset bench, which holds the comparator at its threshold, still
       stops in one of 20 samples.

F2. The common-mode loop in hold is held by no row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Hold detaches the integrator and leaves 0.7 pF per side on the OTA, and
       ``cmfb_loop`` ran only with hold off.
   * - Severity
     - serious
   * - Fix
     - The fixed OTA-side capacitors are replaced by 1 pF hold capacitors,
       which the integrator switches onto the OTA outputs only while the
       equalizer holds them equal and parks on vcm_out between holds, so
       they carry common mode alone and take no state at the reconnection.
       The project row ``cm_phase_margin_hold`` runs ``cmfb_loop`` with
       ``hold_on = 1`` at every corner, at least 55 deg, and the row
       ``hold_gain`` holds the state kept across the hold at 0.98 or more.
       With 0.7 pF fixed the margin was 54.5 deg at tt and 51.8 deg at
       ff_cold. 1.7 pF fixed gave 57.5 deg at ff_cold but kept only 0.910
       of the state, and one channel run stopped with it
       (``doc/failures.md``).
   * - Covered by
     - row ``cm_phase_margin_hold``: 75.9 (tt), 84.6 (ss_hot), 84.7 (ss_cold)
       and 69.1 deg (ff_cold), one ``signoff sim`` run of ``cmfb_loop`` at
       each corner on the reduced extraction. Row ``hold_gain``: 0.9836,
       0.9841, 0.9847 and 0.9822 at the same corners, one ``signoff sim``
       run of ``model_params`` each. No channel run has been made on this
       core yet.

F3. CI time
~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - A channel run took 23 to 25 minutes of CPU, about 580 time points a
       period with 200 of them forced by the 5 ns step cap, and the extracted
       core with its 297 transistors and 1,883 coupling capacitors made the
       same 30 us of a run take 2.1 times as long as the schematic.
   * - Severity
     - serious
   * - Fix
     - The channel runs simulate Magic's extraction with each device's
       fingers merged and coupling capacitors under 0.1 fF folded to ground
       (``layout/reduce.py``, ``make extracted``): 133 transistors and 695
       capacitors, within 15 % of the schematic's time for the same 30 us. The 5 ns step cap stays, because
       a 20 ns cap saved a tenth of the run and moved the integrator steps by
       0.37 % against the reference run.
   * - Covered by
     - ``bench/runstats.py`` on 30 us runs at tt (the first 11 periods, then
       19 periods of calibration): 296 s of CPU on the schematic without the
       step marks (589 time points a period in calibration), 619 s on
       Magic's whole netlist with the marks (785), 335 s on the reduced
       netlist with the marks, 559 s on the whole netlist with a 20 ns cap.
       A whole channel run took 3,338 to 3,662 s of analysis time on the
       reduced extraction against 1,431 s on the schematic before (README).

F4. The comparator's offset enters the residual at 1.6 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The comparator's offset shifts each count by V_os/s codes, and after the
       correction the residual keeps about V_os/s at 1.6 mV.
   * - Severity
     - minor
   * - Fix
     - None in this release. Over 19 fixed-seed samples at tt the offset has a
       sigma of 4.83 mV and a mean of +0.78 mV (``comparator_offset`` bench,
       schematic comparator; the 20th sample stops with a timestep too
       small). The calibration's step at code 14 is about 10 mV a period
       (extracted core, tt), so a 0.8 mV ETF steps about 5 mV and a 1.6 mV
       ETF about 10 mV. At 1.6 mV the residual then keeps about 0.48 code
       (0.12 deg) rms, 1.45 codes (0.37 deg) at 3 sigma, which takes more than
       the 0.8 code that the budget shares among DAC charge, chop residue,
       offset and kickback. At 0.8 mV the term cancels. Swapping the
       comparator's inputs and the bit's meaning with the chop would cancel
       it at every amplitude; that is not built, and no row holds the
       residual at 1.6 mV with mismatch.
   * - Covered by
     - rows ``comparator_offset`` (sigma) and ``comparator_offset_mean`` over
       20 fixed-seed samples at tt, reported without a limit; row
       ``residual_mismatch``.
