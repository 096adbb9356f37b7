// Controller wrapper for d_cosim

`timescale 1ns/1ps

module controller_cosim (
  input  [13:0] din,
  output [13:0] dout
);

  logic sel, chop, hold, int_rst, dac_on, cal, heat_en, valid, ready, overrange;
  logic [3:0] dac_code;
  logic signed [21:0] result;

  controller dut (
    .clk(din[0]),
    .rst_n(din[1]),
    .comp(din[2]),
    .length(din[13:3]),
    .sel, .chop, .hold, .int_rst, .dac_on, .cal, .heat_en, .dac_code,
    .result, .valid, .ready, .overrange
  );

  assign dout = {overrange, ready, valid, dac_code, heat_en, cal, dac_on, int_rst, hold, chop, sel};

  // Record the calibration and each conversion for the bench's post script
  integer record;
  logic logged;

  initial begin
    record = $fopen("controller.log", "w");
    logged = 1'b0;
  end

  always @(negedge din[0]) begin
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
