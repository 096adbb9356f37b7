// Channel model run

`timescale 1ns/1ps

module model_run;

  localparam real PERIOD_NS = 1000.0;

  // Power-up and calibration take 141 periods, and each conversion its length and 2
  localparam int START_PERIODS = 300;

  logic rst_n = 1'b0;
  logic [10:0] length = 11'd128;
  logic clk_cmp, clk_ctl, comp, sel, chop, hold, int_rst, dac_on, cal, heat_en;
  logic valid, ready, overrange;
  logic [3:0] dac_code;
  logic signed [21:0] result;

  channel_model channel (.*);

  int record;
  int conversions = 1;

  // Print a line and copy it into the record file
  task automatic report(input string line);
    $display("%s", line);
    if (record != 0) begin
      $fdisplay(record, "%s", line);
      $fflush(record);
    end
  endtask

  initial begin
    string path;
    int value;

    record = 0;
    if ($value$plusargs("log=%s", path)) begin
      record = $fopen(path, "w");
      if (record == 0)
        $fatal(1, "model_run: cannot write %s", path);
    end
    if ($value$plusargs("length=%d", value))
      length = 11'(value);
    if ($value$plusargs("conversions=%d", value))
      conversions = value;
    if (conversions < 1)
      $fatal(1, "model_run: +conversions must be at least 1");

    // Release reset between two controller clocks
    #(2.5 * PERIOD_NS) rst_n = 1'b1;
    $display("model_run: reset released, calibrating");

    @(posedge ready) #1;
    report($sformatf("calibration weighted=%0d correction=%.6f", channel.control.weighted,
                     $itor(channel.control.correction) / 2.0 ** channel.control.CORRECTION_FRACTION_BITS));

    $display("model_run: converting %0d periods, %0d times", length == 0 ? 128 : length & ~11'd1,
             conversions);
    repeat (conversions) begin
      @(posedge valid) #1;
      report($sformatf("conversion count=%0d result=%.6f overrange=%0d", channel.control.last_count,
                       $itor(result) / 2.0 ** channel.control.RESULT_FRACTION_BITS, overrange));
    end

    $display("late_decisions = %0d", channel.late_decisions);
    if (record != 0)
      $fclose(record);
    if (channel.late_decisions > 0)
      $fatal(1, "model_run: the comparator decided after the controller clock in %0d periods",
             channel.late_decisions);
    $finish;
  end

  // Stop a run that never finishes its conversions
  initial begin
    int periods;
    #1;
    periods = START_PERIODS + conversions * ((length == 0 ? 128 : int'(length)) + 2);
    #(periods * PERIOD_NS);
    $fatal(1, "model_run: %0d conversions not done within %0d periods", conversions, periods);
  end

endmodule
