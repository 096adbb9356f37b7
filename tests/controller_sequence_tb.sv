// Controller sequence test

`timescale 1ns/1ps

module controller_sequence_tb;

  localparam real PERIOD = 1000.0;
  localparam real DECISION_LEAD = 20.0;
  localparam int SETTLE = 8;
  localparam int CALIBRATION = 130;
  localparam int HEAT = 2;
  localparam int FIRST_CONVERSION = SETTLE + CALIBRATION + HEAT;
  localparam int SCENARIOS = 11;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic comp = 1'b0;
  logic [10:0] length = 11'd128;
  logic sel, chop, hold, int_rst, dac_on, cal, heat_en, valid, ready, overrange;
  logic [3:0] dac_code;
  logic signed [21:0] result;

  controller dut (.*);

  // Expected figures from the pamphase model (ideal loop, same steps)
  int    scenario_length [SCENARIOS] = '{128, 0, 257, 201, 128, 128, 128, 128, 128, 2047, 4};
  real   scenario_step0 [SCENARIOS] = '{0.16042722, 0.16042722, 0.16042722, 0.16042722,
                                        0.16042722, 0.99, 0.98, 0.02, 0.0118, 0.16042722, 0.16042722};
  real   scenario_step1 [SCENARIOS] = '{-0.08480530, -0.08480530, -0.08480530, -0.08480530,
                                        -0.08480530, -0.01, -0.02, -0.98, -0.9882, -0.08480530, -0.08480530};
  real   scenario_offset [SCENARIOS] = '{0.0, 0.0, 0.0, 0.0, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  int    scenario_count [SCENARIOS] = '{84, 84, 167, 131, 84, 126, 125, 3, 2, 1338, 2};
  int    scenario_periods [SCENARIOS] = '{128, 128, 256, 200, 128, 128, 128, 128, 128, 2046, 4};
  logic  scenario_overrange [SCENARIOS] = '{0, 0, 0, 0, 0, 1, 0, 0, 1, 0, 1};

  // DAC steps per code with a 1 deg signal-path delay: W = 903, correction 4.0509 codes
  localparam real DAC_STEP0 = 0.0177777778;
  localparam real DAC_STEP1 = -0.0166666667;
  localparam int EXPECTED_WEIGHTED = 903;
  localparam real EXPECTED_CORRECTION = 4.0508969;

  real state = 0.0;
  real step0 = 0.0;
  real step1 = 0.0;
  real offset = 0.0;
  int failures = 0;
  int period_index = -1;
  int conversion = 0;
  int valid_periods = 0;
  real correction = 0.0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL period %0d: %s", period_index, message);
  endtask

  // Integrate the period that is ending, as the analog loop would
  task automatic integrate();
    real step;
    if (int_rst) begin
      state = 0.0;
    end else if (!hold) begin
      if (cal)
        step = dac_code * (sel ? DAC_STEP1 : DAC_STEP0);
      else if (heat_en)
        step = sel ? step1 : step0;
      else
        step = 0.0;
      state += step + (chop ? -offset : offset);
    end
  endtask

  // Check the control outputs of one period of the power-up sequence
  task automatic check_schedule(input int index);
    logic [7:0] expected, actual;
    int p, half;
    logic [3:0] code;
    // fields: int_rst dac_on cal heat_en hold chop, then code
    if (index < SETTLE) begin
      expected = 8'b1100_0000;
      code = 4'd14;
    end else if (index < SETTLE + CALIBRATION) begin
      p = index - SETTLE;
      expected = {p == 0, 1'b1, 1'b1, 1'b0, p == 65, p >= 65, 2'b00};
      code = p == 126 ? 4'd7 : p == 127 ? 4'd4 : p == 128 ? 4'd2 : p == 129 ? 4'd1 : 4'd14;
    end else if (index < FIRST_CONVERSION) begin
      expected = 8'b1001_0000;
      code = 4'd0;
    end else begin
      p = index - FIRST_CONVERSION;
      half = 64;
      expected = {p == 0, 1'b0, 1'b0, 1'b1, p == half + 1, p >= half + 1, 2'b00};
      code = 4'd0;
    end
    actual = {int_rst, dac_on, cal, heat_en, hold, chop, 2'b00};
    if (actual !== expected || dac_code !== code)
      fail($sformatf("controls %b code %0d, expected %b code %0d", actual, dac_code, expected, code));
    if ((index < SETTLE + 2 || (index >= SETTLE + CALIBRATION && index < FIRST_CONVERSION + 2)) && sel !== 1'b0)
      fail("sel is not 0 in a reset or first counted period");
    if (ready !== (index >= SETTLE + CALIBRATION))
      fail($sformatf("ready is %b", ready));
  endtask

  // Drive one clock period with the comparator's decision just ahead of the edge
  task automatic run_period();
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2 - DECISION_LEAD);
    integrate();
    // A comparator at zero input may decide either way, so make it decide 1
    comp = int_rst || state > 0.0;
    #(DECISION_LEAD) clk = 1'b1;
  endtask

  // Check a finished conversion
  task automatic check_conversion(input int index);
    real expected_result, value;
    expected_result = scenario_count[index] - correction * scenario_periods[index] / 128.0;
    value = $itor(result) / 256.0;
    $display("conversion %0d: N %0d count %0d result %.4f overrange %b",
             index, scenario_periods[index], dut.last_count, value, overrange);
    if (dut.last_count !== scenario_count[index])
      fail($sformatf("count %0d, expected %0d", dut.last_count, scenario_count[index]));
    if (value - expected_result > 0.006 || expected_result - value > 0.006)
      fail($sformatf("result %.4f, expected %.4f", value, expected_result));
    if (overrange !== scenario_overrange[index])
      fail($sformatf("overrange %b, expected %b", overrange, scenario_overrange[index]));
  endtask

  initial begin
    $display("reset with the clock running");
    repeat (3) begin
      run_period();
      #1;
      if ({sel, chop, hold, int_rst, dac_on, cal, heat_en, dac_code, result, valid, ready, overrange} !== '0)
        fail("an output is not 0 in reset");
    end

    // Release reset inside the window after a clock edge
    #(PERIOD / 4) rst_n = 1'b1;
    length = 11'(scenario_length[0]);
    $display("power-up sequence");

    while (conversion < SCENARIOS) begin
      run_period();
      period_index++;
      #1;

      if (period_index < FIRST_CONVERSION + 70)
        check_schedule(period_index);

      // Calibration result at the end of its last period
      if (period_index == SETTLE + CALIBRATION) begin
        correction = $itor(dut.correction) / 2.0 ** 20;
        $display("calibration: weighted %0d correction %.5f", dut.weighted, correction);
        if (dut.weighted !== EXPECTED_WEIGHTED)
          fail($sformatf("weighted count %0d, expected %0d", dut.weighted, EXPECTED_WEIGHTED));
        if (correction - EXPECTED_CORRECTION > 0.0005 || EXPECTED_CORRECTION - correction > 0.0005)
          fail($sformatf("correction %.5f, expected %.5f", correction, EXPECTED_CORRECTION));
        step0 = scenario_step0[0];
        step1 = scenario_step1[0];
        offset = scenario_offset[0];
      end

      // Next conversion's length, one conversion ahead because it is latched at its start
      if (period_index == FIRST_CONVERSION)
        length = 11'(scenario_length[1]);

      if (valid) begin
        valid_periods++;
        check_conversion(conversion);
        conversion++;
        if (conversion < SCENARIOS) begin
          step0 = scenario_step0[conversion];
          step1 = scenario_step1[conversion];
          offset = scenario_offset[conversion];
        end
        if (conversion + 1 < SCENARIOS)
          length = 11'(scenario_length[conversion + 1]);
      end else if (period_index > 0 && conversion > 0 && valid_periods != conversion) begin
        fail("valid count mismatch");
      end
    end

    // Valid lasts one clock
    run_period();
    #1;
    if (valid !== 1'b0)
      fail("valid is high for more than one clock");

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "controller sequence test failed");
    $finish;
  end

  // Guard against a stuck sequence
  initial begin
    #(PERIOD * 8000);
    $fatal(1, "controller sequence test timed out");
  end

endmodule
