// Phase readout controller

module controller (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               comp,
  input  logic        [10:0] length,
  output logic               sel,
  output logic               chop,
  output logic               hold,
  output logic               int_rst,
  output logic               dac_on,
  output logic               cal,
  output logic               heat_en,
  output logic         [3:0] dac_code,
  // count - correction x N/128 in codes, two's complement Q14.8 (LSB 1/256 code)
  output logic signed [21:0] result,
  output logic               valid,
  output logic               ready,
  output logic               overrange
);

  `include "calibration.svh"

  localparam int SETTLE_PERIODS = 8;
  localparam int HEAT_PERIODS = 2;
  localparam int DEFAULT_HALF = 64;
  localparam int OVERRANGE_CODES = 2;

  typedef enum logic [2:0] {IDLE, SETTLE, CALIBRATE, HEAT, CONVERT} stage_t;

  stage_t stage, next_stage;
  logic [10:0] period, next_period;
  logic  [9:0] half, next_half;
  logic [10:0] count, count_total;
  logic [10:0] weighted, weighted_total;
  logic [10:0] last_count;
  logic signed [31:0] correction;
  logic signed [39:0] correction_sum, correction_total;

  logic converting, next_converting;
  logic counted, final_period;
  logic [10:0] last_period;
  logic  [9:0] length_half;

  // Decode the period that ends at this edge
  assign converting = stage == CALIBRATE || stage == CONVERT;
  assign last_period = {half, 1'b1};
  assign counted = converting && period != 0 && period != {1'b0, half} + 11'd1;
  assign final_period = converting && period == last_period;
  assign count_total = count + {10'd0, counted & sel};
  assign weighted_total = weighted + ((counted && sel) ? {7'd0, dac_code} : 11'd0);
  assign correction_total = correction_sum + (counted ? 40'(correction) : 40'sd0);

  // Round the length input down to even, 0 selecting the default
  assign length_half = length[10:1] == 10'd0 ? 10'(DEFAULT_HALF) : length[10:1];

  // Step the sequence
  always_comb begin
    next_stage = stage;
    next_period = period + 11'd1;
    next_half = half;
    case (stage)
      IDLE: begin
        next_stage = SETTLE;
        next_period = 11'd0;
      end
      SETTLE:
        if (period == 11'(SETTLE_PERIODS - 1)) begin
          next_stage = CALIBRATE;
          next_period = 11'd0;
          next_half = 10'(CAL_PERIODS / 2);
        end
      CALIBRATE:
        if (final_period) begin
          next_stage = HEAT;
          next_period = 11'd0;
        end
      HEAT:
        if (period == 11'(HEAT_PERIODS - 1)) begin
          next_stage = CONVERT;
          next_period = 11'd0;
          next_half = length_half;
        end
      CONVERT:
        if (final_period) begin
          next_period = 11'd0;
          next_half = length_half;
        end
      default: begin
        next_stage = IDLE;
        next_period = 11'd0;
      end
    endcase
  end

  assign next_converting = next_stage == CALIBRATE || next_stage == CONVERT;

  // Pick the DAC code of the coming period
  function automatic logic [3:0] calibration_code(input logic [10:0] index);
    int tail;
    tail = int'(index) - (CAL_PERIODS + 2 - CAL_TAIL_PERIODS);
    if (tail >= 0 && tail < CAL_TAIL_PERIODS)
      return CAL_TAIL_CODES[4 * (CAL_TAIL_PERIODS - 1 - tail) +: 4];
    return 4'(CAL_CODE);
  endfunction

  // Sequence registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= IDLE;
      period <= 11'd0;
      half <= 10'd0;
      count <= 11'd0;
      weighted <= 11'd0;
      last_count <= 11'd0;
      correction <= 32'sd0;
      correction_sum <= 40'sd0;
    end else begin
      stage <= next_stage;
      period <= next_period;
      half <= next_half;

      // Count, and clear at the start of a conversion
      if (next_converting && next_period == 11'd0) begin
        count <= 11'd0;
        weighted <= 11'd0;
      end else begin
        count <= count_total;
        weighted <= weighted_total;
      end

      // Accumulate g x 128 (W - 875) / 1750 in Q.20 during the calibration. This
      // replaces a multiplier by the few weights that the DAC codes take.
      if (next_stage == CALIBRATE && next_period == 11'd0)
        correction <= -CORRECTION_SCALE_Q * CAL_WEIGHT_IDEAL;
      else if (stage == CALIBRATE && counted && sel)
        correction <= correction + CORRECTION_SCALE_Q * $signed({28'd0, dac_code});

      // Add the correction in every counted period, so that the sum scaled by 1/128
      // is correction x N/128 at the end of any length
      if (next_converting && next_period == 11'd0)
        correction_sum <= 40'sd0;
      else
        correction_sum <= correction_total;

      if (stage == CONVERT && final_period)
        last_count <= count_total;
    end
  end

  // Output registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel <= 1'b0;
      chop <= 1'b0;
      hold <= 1'b0;
      int_rst <= 1'b0;
      dac_on <= 1'b0;
      cal <= 1'b0;
      heat_en <= 1'b0;
      dac_code <= 4'd0;
      result <= 22'sd0;
      valid <= 1'b0;
      ready <= 1'b0;
      overrange <= 1'b0;
    end else begin
      sel <= next_converting && next_period >= 11'd2 && comp;
      chop <= next_converting && next_period >= {1'b0, next_half} + 11'd1;
      hold <= next_converting && next_period == {1'b0, next_half} + 11'd1;
      int_rst <= next_stage == SETTLE || next_stage == HEAT || (next_converting && next_period == 11'd0);
      dac_on <= next_stage == SETTLE || next_stage == CALIBRATE;
      cal <= next_stage == CALIBRATE;
      heat_en <= next_stage == HEAT || next_stage == CONVERT;
      dac_code <= next_stage == SETTLE ? 4'(CAL_CODE)
                : next_stage == CALIBRATE ? calibration_code(next_period) : 4'd0;

      if (stage == CALIBRATE && final_period)
        ready <= 1'b1;

      valid <= stage == CONVERT && final_period;
      if (stage == CONVERT && final_period) begin
        result <= 22'($signed({11'd0, count_total, 8'd0}) - ((correction_total + 40'sd262144) >>> 19));
        overrange <= count_total <= 11'(OVERRANGE_CODES)
                  || count_total >= {half, 1'b0} - 11'(OVERRANGE_CODES);
      end
    end
  end

endmodule
