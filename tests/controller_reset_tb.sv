// Controller reset test

`timescale 1ns/1ps

module controller_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam int OUTPUTS = 13;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic comp = 1'b0;
  logic [10:0] length = 11'd128;
  logic sel, chop, hold, int_rst, dac_on, cal, heat_en, valid, ready, overrange;
  logic [3:0] dac_code;
  logic signed [21:0] result;

  controller dut (.*);

  logic [OUTPUTS-1:0] unknown = '0;
  int nonzero_in_reset = 0;
  int samples = 0;

  // Clock with a known comparator pattern
  always #(PERIOD / 2) clk = ~clk;
  always @(negedge clk) comp <= ~comp;

  // Mark every output that is X or Z at a sample
  task automatic sample_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(sel), $isunknown(chop), $isunknown(hold), $isunknown(int_rst),
           $isunknown(dac_on), $isunknown(cal), $isunknown(heat_en), $isunknown(dac_code),
           $isunknown(result), $isunknown(valid), $isunknown(ready), $isunknown(overrange), 1'b0};
    unknown |= now;
    samples++;
  endtask

  initial begin
    $display("clock running from power-up, reset asserted after 0.3 periods");
    #(PERIOD * 0.3) rst_n = 1'b0;
    repeat (3) begin
      @(posedge clk) #1;
      sample_outputs();
      if ({sel, chop, hold, int_rst, dac_on, cal, heat_en, dac_code, result, valid, ready, overrange} !== '0)
        nonzero_in_reset++;
    end

    $display("reset released, sampling 6 clocks");
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (6) begin
      @(posedge clk) #1;
      sample_outputs();
      @(negedge clk) #1;
      sample_outputs();
    end

    $display("samples = %0d", samples);
    $display("nonzero_in_reset = %0d", nonzero_in_reset);
    $display("unknown_outputs = %0d", $countones(unknown));
    if ($countones(unknown) > 0 || nonzero_in_reset > 0)
      $fatal(1, "controller reset test failed");
    $finish;
  end

endmodule
