Design review
=============

The channel plan was reviewed by reading and hand calculation before any circuit
existed, and again once the first circuits and the model could be run. Each row
below is a case that broke the plan, with its severity, the fix that the design
now carries, and the test or run that covers it. A run that is not built yet is
named as pending, and the same item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The calibration weighed offsets differently from the conversion: a
       10 nA output offset (4.5 deg at 0.8 mV) was left at 0.56 deg after
       calibration, because the ETF's third harmonic lowers its demodulated
       step to 0.87 of a sinusoid's while the DAC pulse gives 1.01.
     - serious
     - Offsets are cancelled by the chop between the two halves of every
       conversion, not by the DAC.
     - ``test_loop.StructureTest.test_chop_cancels_offset`` (model);
       row ``residual_mismatch`` (transistors)
   * - The DAC's steering switches put about 0.3 fC into the input at each
       reference edge (0.3 deg after calibration), and parking away from the
       input common mode dumped 3 fC more.
     - serious
     - The current parks at ``vcm_tp`` through a resistor equal to a
       thermopile half, every edge breaks before it makes, half-size dummies
       switch in antiphase, and a current-free replica on the other input
       turns the dummies' residue into common mode.
     - row ``caldac_charge`` (0.05 fC per edge, every corner); row ``residual``
   * - The chopped OTA offset was missing from the swing budget (120 mV per
       side for a 3 sigma part against 90 mV of headroom).
     - serious
     - Two anti-parallel 5 pF cap_cmim between the outputs and an input pair
       of at least 40 um2 per device, with the triangle in the swing budget.
     - pending: the swing transient of ``core`` over the 100 yield seeds at
       ss 125 C
   * - The yield bench had no differential DC path, so 10 nA of imbalance
       drove each output 55 mV and nearly every sample failed.
     - serious
     - The yield bench closes the reset switch. The gain and noise benches null
       the offset with a servo that is open above 1 Hz.
     - row ``low_voltage_yield``; row ``yield_open_reset`` (the same bench with
       the switch open must report a low yield)
   * - The bench ETF had no DC term, which the chopper turns into a further
       46 mV triangle per side at 1.6 mV.
     - serious
     - The bench ETF carries the DC term of the heater's mean power, and the
       integrator is 10 pF differential.
     - ``test_deck.NgspiceTest`` (the bench ETF's mean against the model); row
       ``function_typical`` at 1.6 mV; the swing transient is pending
   * - The DAC had one period to come up, which moved the stored correction by
       1 to 2 counts.
     - serious
     - The DAC's bias turns on at reset release, its current is parked for
       8 periods, and it is switched off after the calibration.
     - row ``calibration_dac_drift`` (first against last pulse at code 14,
       within 0.5 %)
   * - Offsets were calibrated at the DAC's amplitude only, leaving -2.65 deg
       at 2 mV.
     - serious
     - A hold period after 64 periods, then the chopper polarity inverted for
       the other 64, so offsets after the choppers cancel at any amplitude.
     - ``test_loop.StructureTest.test_chop_cancels_offset`` (model); row ``function_typical`` at 0.8 and
       1.6 mV; the amplitude sweep on the model is pending
   * - The span ends had no error budget (0.88 to 0.98 deg with leakage and
       offset subtraction).
     - serious
     - A span-end budget, at least 80 dB of DC gain at ss 125 C, and the chop.
     - row ``function_typical`` at 0 C and 125 C; row ``ota_dc_gain``; the
       transfer curve on the model is pending
   * - The output stack did not fit at ss 125 C, where V_dsat is about 1.5
       times its 27 C value.
     - serious
     - Drain stacks are worked at ss 125 C and gate stacks at ss 0 C, with the
       switch drops.
     - row ``low_voltage_yield`` at ss_hot and ss_cold; row ``ota_dc_gain``
   * - The noise of the 128-period calibration and conversion was not
       budgeted, and the noiseless transient would read as met.
     - serious
     - The calibration step is twice the ETF's, which halves its share; the
       estimate from the ``.noise`` densities is reported beside the row.
     - pending: the model's noise estimate on the ``channel`` bench
   * - The quantization step is 0.257 deg at mid-span, not 0.25 deg.
     - minor
     - The error budget is kept in codes.
     - row ``residual``
   * - The OTA noise budget left out the kit's PMOS excess noise and flicker
       (16 nV/rtHz at 27 C with g_m1 of 500 uS).
     - serious
     - g_m1 of 1.1 mS and at least 40 um2 per input device.
     - row ``ota_noise``
   * - The raw output offset current was about 38 nA at 1 sigma, which pushes
       each half of a conversion out of the span.
     - serious
     - Long cascodes, sinks and sources, and the chop.
     - row ``residual_mismatch``; the offset characterisation on the model is
       pending
   * - The comparator sampled in the middle of a reference period, so code
       bins were up to 1.53 LSB wide and the code was not monotonic.
     - serious
     - The comparator samples about 5 ns after both references fall, and the
       controller acts about 20 ns after them, in the same window.
     - rows ``clocks_sample`` and ``clocks_control``; row ``residual``; the bin
       sweep on the model is pending
   * - A signal-path delay moves the calibration count half as far as a
       conversion count, because the DAC pulse's edges coincide with the
       reference edges.
     - serious
     - The stored correction is g x (count - 64), with g from the ETF model.
     - ``test_loop.DelayTest`` (g against a sampled correlation, a swapped
       delay sign is caught); row ``residual`` at every corner
   * - One channel run with 165 devices took about 36 minutes against the
       30-minute limit of a run.
     - serious
     - The span points are conditions of the ``channel`` bench, each one
       calibration and one conversion, and the bench sets its own time limit.
     - the CPU times recorded in the README
   * - The phase-noise budget used the fundamental's slope.
     - minor
     - The ETF's demodulated slope is used.
     - pending: row ``phase_noise``
   * - At L of about 0.5 um and ss 0 C the input pair's source sits at 0.82 to
       0.90 V, leaving the tail 0.18 to 0.26 V.
     - minor
     - The pair's n-well is tied to its source and the tail is sized for 0.2 V.
     - ``tail_margin_mv`` of the ``yield`` bench at ss_cold
   * - Inverting the chopper without inverting the integrator state counts the
       first half's residue twice: counts come out even and the quantization
       error after calibration reaches 0.76 deg.
     - serious
     - The OTA's outputs are swapped onto the integrating capacitors with
       ``chop``, the comparator reads the capacitor side, and the bit keeps its
       meaning.
     - ``test_loop.StructureTest`` (model, both structures); the swap switches in
       ``integrator``; row ``residual``
   * - One count of difference in the calibration already moves the correction
       by 1.95 codes (0.5 deg), so the model and the transistors could differ
       by the whole agreement limit.
     - serious
     - The calibration ends with four periods at codes 7, 4, 2 and 1 and stores
       the weighted count, which resolves the residue to about 0.04 count.
     - ``test_loop.CalibrationTest.test_fractional_residue`` (model); row ``model_agreement``
       is pending with the model
   * - Equation 2.15 of the dissertation, as printed, lacks the alternating
       signs of a square reference's harmonics. With references placed by it
       (112.6 deg and 144.6 deg) the ETF lay at codes 48 to 120 of 128 and left
       the span with 1.9 deg of signal-path delay at 125 C.
     - serious
     - The ETF's phase is the balance phase of the square demodulator, and the
       references rise at 117.5 deg and 149.5 deg, which put 0 C and 125 C at
       codes 29 and 99.
     - ``test_etf.PhaseTest.test_balance_phase_by_sampling``; ``test_loop.DemodulatorTest.test_references``; row
       ``function_typical`` at 0 C and 125 C
   * - The plan's impedance carried exp(-q(s - a)), which is more than 50 % off
       at a = 1 um against the derivation for a uniformly heated sphere.
     - minor
     - The model uses exp(-q s), as the derivation gives.
     - ``test_etf.ImpedanceTest`` (the point-source limit and a sum of point
       sources over the sphere)
