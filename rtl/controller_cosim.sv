// Controller wrapper for d_cosim

// The cosimulation's tick is 10 ns, no shorter than the analog bench's largest
// step (10 ns). When ngspice rejects a time point after Icarus has advanced to
// it, it steps back by at most one step, which the shim accepts within one tick;
// with a 1 ps tick it reported such a step as a time reversal (channel run at
// ss_cold). The controller acts about 20 ns after its clock edge and nothing in
// it waits on simulated time, so the tick only rounds when Icarus sees a change.
`timescale 10ns/10ns

module controller_cosim (
  input  [13:0] din,
  output logic [13:0] dout
);

  logic [13:0] inputs, outputs;
  logic sel, chop, hold, int_rst, dac_on, cal, heat_en, valid, ready, overrange;
  logic [3:0] dac_code;
  logic signed [21:0] result;

  // Read an unknown bit as 0. The adc_bridge passes through X on every edge, and
  // 0 -> X -> 1 would clock the controller twice.
  always_comb
    for (int i = 0; i < 14; i++)
      inputs[i] = din[i] === 1'b1;

  controller dut (
    .clk(inputs[0]),
    .rst_n(inputs[1]),
    .comp(inputs[2]),
    .length(inputs[13:3]),
    .sel, .chop, .hold, .int_rst, .dac_on, .cal, .heat_en, .dac_code,
    .result, .valid, .ready, .overrange
  );

  // Pass only 0 or 1 to the output bridges
  assign outputs = {overrange, ready, valid, dac_code, heat_en, cal, dac_on, int_rst, hold, chop, sel};

  always_comb
    for (int i = 0; i < 14; i++)
      dout[i] = outputs[i] === 1'b1;

  // Record the calibration and each conversion for the bench's post script
  integer record;
  logic logged;

  initial begin
    record = $fopen("controller.log", "w");
    logged = 1'b0;
  end

  always @(negedge inputs[0]) begin
    if (ready && !logged) begin
      $fdisplay(record, "calibration weighted=%0d correction=%.6f", dut.weighted,
                $itor(dut.correction) / 2.0 ** dut.CORRECTION_FRACTION_BITS);
      $fflush(record);
      logged = 1'b1;
    end
    if (!ready)
      logged = 1'b0;
    if (valid) begin
      $fdisplay(record, "conversion count=%0d result=%.6f overrange=%0d", dut.last_count,
                $itor(result) / 2.0 ** dut.RESULT_FRACTION_BITS, overrange);
      $fflush(record);
    end
  end

endmodule
