// Controller bench around the channel model

`timescale 1ns/1ps

module controller_bench_tb;

  `include "calibration.svh"

  localparam real PERIOD_NS = 1000.0;
  localparam int SETTLE_PERIODS = 8;
  localparam int HEAT_PERIODS = 2;
  localparam int OVERRANGE_CODES = 2;
  localparam int TIMEOUT_PERIODS = 6000;

  typedef enum {NOTHING, CALIBRATION, CONVERSION} record_t;

  logic rst_n = 1'b0;
  logic [10:0] length = 11'd128;
  logic clk_cmp, clk_ctl, comp, sel, chop, hold, int_rst, dac_on, cal, heat_en;
  logic valid, ready, overrange;
  logic [3:0] dac_code;
  logic signed [21:0] result;

  channel_model channel (.*);

  string folder;
  string where = "reset";
  int failures = 0;
  int checks = 0;
  int period = -1;
  real gain;

  // Calibration as computed here from the model's decisions
  int calibration_weighted;
  real correction;
  real dac_ratio;
  real weighted_spread;

  // Record waiting for the clock that ends its conversion
  record_t pending = NOTHING;
  int pending_periods, pending_count;
  real pending_ratio, pending_shift;
  bit pending_beyond;
  logic [3:0] edges_seen = '0;

  // Codes of the calibration's last four counted periods
  int tail_codes [4] = '{7, 4, 2, 1};

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s, period %0d: %s", where, period, message);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition)
      fail(message);
  endtask

  // Wait for the next controller clock and let its outputs settle
  task automatic next_period();
    @(posedge clk_ctl);
    #1;
    period++;
  endtask

  function automatic real etf_ratio();
    return channel.etf_step[0][0] / (channel.etf_step[0][0] - channel.etf_step[0][1]);
  endfunction

  // A comparator offset c within (x1, x0] moves the count's interval by c / (x0 - x1)
  function automatic real comparator_shift();
    return channel.comparator_offset
           / (channel.gain * channel.etf_mv * (channel.etf_step[0][0] - channel.etf_step[0][1]));
  endfunction

  function automatic string file(input string name);
    return {folder, "/", name, ".params"};
  endfunction

  function automatic bit etf_beyond();
    return !(channel.etf_step[0][0] > 0.0 && channel.etf_step[0][1] < 0.0);
  endfunction

  // Bound |W - 1750 mu| of the calibration. Steps of weight 14 keep the state in
  // (14 x1, 14 x0]; each tail period of weight w maps (low, high] to
  // (min(w x1, low + w x0), max(high + w x1, w x0)], and the state that is left
  // equals (1750 mu - W) (x0 - x1).
  function automatic real calibration_spread();
    real step0, step1, low, high, next_low, next_high;
    step0 = channel.dac_step[0][0];
    step1 = channel.dac_step[0][1];
    low = CAL_CODE * step1;
    high = CAL_CODE * step0;
    foreach (tail_codes[i]) begin
      next_low = tail_codes[i] * step1 < low + tail_codes[i] * step0 ? tail_codes[i] * step1 : low + tail_codes[i] * step0;
      next_high = high + tail_codes[i] * step1 > tail_codes[i] * step0 ? high + tail_codes[i] * step1 : tail_codes[i] * step0;
      low = next_low;
      high = next_high;
    end
    return (-low > high ? -low : high) / (step0 - step1);
  endfunction

  function automatic logic [3:0] calibration_code(input int index);
    int tail;
    tail = index - (CAL_PERIODS + 2 - 4);
    return tail >= 0 ? 4'(tail_codes[tail]) : 4'(CAL_CODE);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Check the controls of the period that has just begun
  task automatic expect_controls(input logic [5:0] expected, input logic [3:0] code);
    logic [5:0] actual;
    actual = {int_rst, dac_on, cal, heat_en, hold, chop};
    check(actual === expected && dac_code === code,
          $sformatf("int_rst dac_on cal heat_en hold chop = %b and code %0d, expected %b and code %0d",
                    actual, dac_code, expected, code));
  endtask

  // Check the calibration or conversion that ended at the last clock
  task automatic check_pending();
    real value, expected, tolerance, low, high, share;
    int error;
    string stage;

    stage = where;

    if (pending == CALIBRATION) begin
      where = "end of the calibration";
      check(ready === 1'b1, "ready is not set after the calibration");
      check(valid === 1'b0, "valid is set after the calibration");
      check(channel.control.weighted == calibration_weighted,
            $sformatf("weighted count %0d, expected %0d from the decisions",
                      channel.control.weighted, calibration_weighted));
      value = $itor(channel.control.correction) / 2.0 ** CORRECTION_FRACTION_BITS;
      error = calibration_weighted - CAL_WEIGHT_IDEAL;
      tolerance = 2.0 ** -19 * (error < 0 ? -error : error) + 1e-9;
      check(magnitude(value - correction) <= tolerance,
            $sformatf("correction %.6f, expected %.6f", value, correction));
      check(magnitude(calibration_weighted - CAL_WEIGHT_TOTAL * dac_ratio) <= weighted_spread,
            $sformatf("weighted count %0d, expected %.3f +- %.3f from the DAC's steps",
                      calibration_weighted, CAL_WEIGHT_TOTAL * dac_ratio, weighted_spread));
      $display("calibration: weighted %0d correction %.5f (DAC ratio %.5f, spread %.3f)",
               calibration_weighted, value, dac_ratio, weighted_spread);

    end else if (pending == CONVERSION) begin
      where = $sformatf("end of the conversion of %0d periods", pending_periods);
      value = $itor(result) / 2.0 ** RESULT_FRACTION_BITS;
      $display("conversion of %0d periods ended: count %0d result %.4f overrange %b", pending_periods,
               pending_count, value, overrange);
      check(valid === 1'b1, "valid is not set at the end of the conversion");

      // Result from the bench's count and correction
      error = calibration_weighted - CAL_WEIGHT_IDEAL;
      tolerance = 2.0 ** -9 + pending_periods / 128.0 * 2.0 ** -19 * (error < 0 ? -error : error);
      expected = pending_count - correction * pending_periods / 128.0;
      check(magnitude(value - expected) <= tolerance,
            $sformatf("result %.4f, expected %.4f from count %0d", value, expected, pending_count));
      check(overrange === (pending_count <= OVERRANGE_CODES || pending_count >= pending_periods - OVERRANGE_CODES),
            $sformatf("overrange %b at count %0d of %0d", overrange, pending_count, pending_periods));
      edges_seen |= {pending_count == OVERRANGE_CODES, pending_count == OVERRANGE_CODES + 1,
                     pending_count == pending_periods - OVERRANGE_CODES - 1,
                     pending_count == pending_periods - OVERRANGE_CODES};

      // Result against the model's phase. The count lies in [(N - 1) mu, (N - 1) mu + 1),
      // and the correction within g N / 1750 times the calibration's spread of its
      // ideal value g N (mu_dac - 1/2).
      if (pending_beyond) begin
        check(overrange === 1'b1, "overrange is not set with the ETF beyond the references");
      end else begin
        share = gain * pending_periods / CAL_WEIGHT_TOTAL * weighted_spread;
        expected = (pending_periods - 1) * pending_ratio - gain * pending_periods * (dac_ratio - 0.5)
                   + pending_shift;
        low = expected - share - tolerance;
        high = expected + 1.0 + share + tolerance;
        check(value >= low && value <= high,
              $sformatf("result %.4f outside %.4f to %.4f from the model's ratio %.6f", value, low, high,
                        pending_ratio));
      end

    end else begin
      check(valid === 1'b0, "valid is set with no conversion ended");
    end
    pending = NOTHING;
    where = stage;
  endtask

  // Run one calibration or conversion, loading parameters in its reset period
  task automatic run_conversion(input bit calibrating, input int periods, input int next_length,
                                input string parameters, input int stop_at = -1);
    int half, count, weighted;
    logic [3:0] code;

    half = periods / 2;
    count = 0;
    weighted = 0;
    for (int index = 0; index <= periods + 1; index++) begin
      next_period();
      if (index == 0) begin
        check_pending();
        if (!calibrating)
          length = 11'(next_length);
        if (parameters != "")
          channel.load(parameters);
      end else begin
        check(valid === 1'b0, "valid is set inside a conversion");
      end
      if (index == stop_at)
        return;

      code = calibrating ? calibration_code(index) : 4'd0;
      expect_controls({index == 0, calibrating, calibrating, !calibrating, index == half + 1,
                       index >= half + 1}, code);
      check(ready === !calibrating, $sformatf("ready is %b", ready));

      // The first two periods select ref0, the others the comparator's last decision
      if (index < 2)
        check(sel === 1'b0, "sel is not 0 in the reset or first counted period");
      else
        check(sel === comp, $sformatf("sel %b does not follow comp %b", sel, comp));

      if (index != 0 && index != half + 1) begin
        count += sel;
        weighted += sel ? code : 0;
      end
    end

    if (calibrating) begin
      calibration_weighted = weighted;
      correction = gain * (CAL_PERIODS * weighted / real'(CAL_WEIGHT_TOTAL) - CAL_PERIODS / 2);
      dac_ratio = channel.dac_step[0][0] / (channel.dac_step[0][0] - channel.dac_step[0][1]);
      weighted_spread = calibration_spread();
      pending = CALIBRATION;
    end else begin
      pending_periods = periods;
      pending_count = count;
      pending_ratio = etf_ratio();
      pending_shift = comparator_shift();
      pending_beyond = etf_beyond();
      pending = CONVERSION;
    end
  endtask

  // Reset, settle, calibrate and heat, then set the first conversion's length
  task automatic power_up(input int first_length);
    length = 11'(first_length);

    where = "settle";
    for (int index = 0; index < SETTLE_PERIODS; index++) begin
      next_period();
      check_pending();
      expect_controls(6'b110000, 4'(CAL_CODE));
      check(sel === 1'b0 && ready === 1'b0, $sformatf("sel %b ready %b in settling", sel, ready));
    end

    where = "calibration";
    run_conversion(1'b1, CAL_PERIODS, 0, "");

    where = "heat";
    for (int index = 0; index < HEAT_PERIODS; index++) begin
      next_period();
      check_pending();
      expect_controls(6'b100100, 4'd0);
      check(sel === 1'b0 && ready === 1'b1, $sformatf("sel %b ready %b in heating", sel, ready));
    end
  endtask

  // Check that every output holds its reset value
  task automatic expect_reset();
    check({sel, chop, hold, int_rst, dac_on, cal, heat_en, dac_code, result, valid, ready, overrange} === '0,
          "an output is not at its reset value");
  endtask

  // Convert once, setting the length of the conversion after the next one
  task automatic convert(input int length_input, input int next_length, input string parameters = "");
    where = $sformatf("conversion with length %0d", length_input);
    run_conversion(1'b0, length_input == 0 ? 128 : length_input & ~1, next_length, parameters);
  endtask

  initial begin
    if (!$value$plusargs("folder=%s", folder))
      $fatal(1, "give the folder of the parameter files as +folder=DIR");
    gain = GAIN_Q / 2.0 ** GAIN_FRACTION_BITS;

    $display("reset with the clocks running");
    repeat (2) begin
      next_period();
      expect_reset();
    end

    // Release reset between two controller clocks
    #(PERIOD_NS / 4) rst_n = 1'b1;
    period = -1;
    $display("power-up with the ideal parameters");
    power_up(16);

    $display("conversions of 16, 128, 1000, 0 (128) and 201 (200) periods");
    convert(16, 128);
    convert(128, 1000);
    convert(1000, 0);
    convert(0, 201);
    convert(201, 128);

    $display("ETF beyond each end of the span");
    convert(128, 128, file("below"));
    convert(128, 16, file("above"));

    $display("counts at the edges of the overrange band");
    convert(16, 20, file("low"));
    convert(20, 16);
    convert(16, 20, file("high"));
    convert(20, 128);

    $display("comparator deciding 1 at zero input");
    convert(128, 16, file("offset"));
    convert(16, 128, file("ideal"));

    $display("reset in the middle of a conversion");
    where = "conversion stopped by reset";
    run_conversion(1'b0, 128, 128, "", 40);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #1 expect_reset();
    pending = NOTHING;
    repeat (2) begin
      next_period();
      expect_reset();
    end
    channel.load(file("delayed"));
    #(PERIOD_NS / 4) rst_n = 1'b1;
    period = -1;

    $display("power-up again, with a signal-path delay of 1 deg");
    power_up(128);
    convert(128, 16);
    convert(16, 1000);
    convert(1000, 128);

    // See the last conversion end
    where = "end";
    next_period();
    check_pending();
    check(edges_seen == 4'b1111, $sformatf("counts 2, 3, N - 3 and N - 2 seen: %b", edges_seen));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #(TIMEOUT_PERIODS * PERIOD_NS);
    $fatal(1, "controller bench timed out");
  end

endmodule
