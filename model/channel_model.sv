// Readout channel model

`timescale 1ns/1ps

module channel_model (
  input  logic               rst_n,
  input  logic        [10:0] length,
  output logic               clk_cmp,
  output logic               clk_ctl,
  output logic               comp,
  output logic               sel,
  output logic               chop,
  output logic               hold,
  output logic               int_rst,
  output logic               dac_on,
  output logic               cal,
  output logic               heat_en,
  output logic         [3:0] dac_code,
  output logic signed [21:0] result,
  output logic               valid,
  output logic               ready,
  output logic               overrange
);

  localparam real PERIOD_NS = 1000.0;

  // The comparator samples about 5 ns after both references fall (331 deg)
  localparam real SAMPLE_NS = 920.0;
  localparam real CLOCK_HIGH_NS = 400.0;

  // Parameters, all read from the file given by +params=FILE
  localparam int PARAMETERS = 24;
  string names [PARAMETERS] = '{
    "gain_v_per_mv", "etf_mv", "etf_step0", "etf_step1", "etf_step0_chop", "etf_step1_chop",
    "etf_sel_change", "etf_reset_v_per_mv", "dac_mv_per_code", "dac_step0", "dac_step1",
    "dac_step0_chop", "dac_step1_chop", "dac_tail0", "dac_tail1", "leakage", "hold_loss",
    "hold_step_v", "output_offset_v", "output_offset_chop_v", "reset_release_v", "comparator_offset_v",
    "comparator_delay_ns", "clock_lag_ns"};

  real gain;                 // integrator step (V) per mV demodulated
  real etf_mv;               // ETF fundamental (mV)
  real etf_step [2][2];      // demodulated ETF per mV of fundamental, by chop, ref0 and ref1
  real etf_sel_change;       // added per mV when sel falls, taken when it rises
  real etf_reset;            // state left by a reset with the heater on, per mV (V)
  real dac_mv_per_code;      // DAC pulse height per code (mV)
  real dac_step [2][2];      // demodulated DAC per mV of pulse height, by chop, ref0 and ref1
  real dac_tail [2];         // part of dac_step that lands in the next period
  real leakage;              // share of the state lost in an integrating period
  real hold_loss;            // share of the state lost across the hold period
  real hold_step;            // change across the hold period at zero state (V)
  real output_offset;        // integrator change per period after the choppers, chop low (V)
  real output_offset_chop;   // the same with the chop high (V)
  real reset_release;        // change in the first period after a reset (V)
  real comparator_offset;    // added to the integrator voltage before the decision (V)
  real comparator_delay;     // comparator clock to decision (ns)
  real clock_lag;            // comparator clock to controller clock (ns)

  real state;                // integrator voltage, outp - outn (V)
  logic decision;
  int late_decisions;

  // The last integrating period, for the parts of a step that land a period late
  bit released;
  bit previous_valid;
  logic previous_sel;
  logic [3:0] previous_code;

  // Input noise, demodulated and averaged over each integrating period (mV), from +noise=FILE
  int noise_file;
  int noise_samples;

  // Pass a token if it is a plain decimal number
  function automatic bit is_number(input string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "-" || text[position] == "+"))
      position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "-" || text[position] == "+"))
        position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return position == text.len();
  endfunction

  // Compare with byte codes, because Icarus reads "\r" as a plain r
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Read every parameter from a file of 'name = value' lines
  task automatic load(input string path);
    int file, line_number, tokens, start, index, count;
    string line, text, token [3];
    real value [PARAMETERS];
    bit found [PARAMETERS];
    real number;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "channel_model: cannot open the parameter file '%s'", path);
    foreach (found[i])
      found[i] = 1'b0;

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // Split the line into tokens, dropping a comment
      tokens = 0;
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
          if (start >= 0) begin
            if (tokens == 3)
              $fatal(1, "channel_model: %s line %0d is not 'name = value': %s", path, line_number, line);
            token[tokens] = line.substr(start, i - 1);
            tokens++;
            start = -1;
          end
          if (i < line.len() && line[i] == "#")
            break;
        end else if (start < 0) begin
          start = i;
        end
      end
      if (tokens == 0)
        continue;
      if (tokens != 3 || token[1] != "=")
        $fatal(1, "channel_model: %s line %0d is not 'name = value': %s", path, line_number, line);

      index = -1;
      for (int i = 0; i < PARAMETERS; i++)
        if (token[0] == names[i])
          index = i;
      if (index < 0)
        $fatal(1, "channel_model: %s line %0d: unknown parameter '%s'", path, line_number, token[0]);
      if (found[index])
        $fatal(1, "channel_model: %s line %0d: %s is given twice", path, line_number, token[0]);
      if (!is_number(token[2]))
        $fatal(1, "channel_model: %s line %0d: %s = '%s' is not a number", path, line_number,
               token[0], token[2]);
      text = token[2];
      count = $sscanf(text, "%f", number);
      if (count != 1)
        $fatal(1, "channel_model: %s line %0d: %s = '%s' is not read", path, line_number,
               token[0], token[2]);
      value[index] = number;
      found[index] = 1'b1;
    end
    $fclose(file);

    foreach (found[i])
      if (!found[i])
        $fatal(1, "channel_model: %s lacks %s", path, names[i]);

    gain = value[0];
    etf_mv = value[1];
    etf_step[0][0] = value[2];
    etf_step[0][1] = value[3];
    etf_step[1][0] = value[4];
    etf_step[1][1] = value[5];
    etf_sel_change = value[6];
    etf_reset = value[7];
    dac_mv_per_code = value[8];
    dac_step[0][0] = value[9];
    dac_step[0][1] = value[10];
    dac_step[1][0] = value[11];
    dac_step[1][1] = value[12];
    dac_tail[0] = value[13];
    dac_tail[1] = value[14];
    leakage = value[15];
    hold_loss = value[16];
    hold_step = value[17];
    output_offset = value[18];
    output_offset_chop = value[19];
    reset_release = value[20];
    comparator_offset = value[21];
    comparator_delay = value[22];
    clock_lag = value[23];

    // Check the ranges
    if (!(gain > 0.0))
      $fatal(1, "channel_model: %s: gain_v_per_mv must be positive", path);
    if (!(etf_mv >= 0.0) || !(dac_mv_per_code >= 0.0))
      $fatal(1, "channel_model: %s: etf_mv and dac_mv_per_code must not be negative", path);
    // Measured values may fall a little below zero
    if (!(leakage > -0.1 && leakage < 1.0) || !(hold_loss > -0.1 && hold_loss < 1.0))
      $fatal(1, "channel_model: %s: leakage and hold_loss must lie in -0.1 to 1", path);
    if (!(clock_lag > 0.0 && clock_lag < CLOCK_HIGH_NS))
      $fatal(1, "channel_model: %s: clock_lag_ns must lie between 0 and %.0f", path, CLOCK_HIGH_NS);
    if (!(comparator_delay >= 0.0 && comparator_delay < CLOCK_HIGH_NS))
      $fatal(1, "channel_model: %s: comparator_delay_ns must lie in 0 to %.0f", path, CLOCK_HIGH_NS);

    // A decision that comes with or after the controller's clock is registered a period late
    if (comparator_delay >= clock_lag)
      $display("channel_model: warning: the comparator decides %.3f ns after its clock, not before the controller clock at %.3f ns",
               comparator_delay, clock_lag);
    $display("channel_model: parameters from %s", path);
  endtask

  // Take the next noise sample, or none without a noise file
  function automatic real noise_input();
    real sample;
    if (noise_file == 0)
      return 0.0;
    if ($fscanf(noise_file, "%f", sample) != 1)
      $fatal(1, "channel_model: the noise file ends or is garbled after %0d samples", noise_samples);
    noise_samples++;
    return sample;
  endfunction

  // Integrator step of one period in V from the demodulated inputs
  function automatic real demodulated_step(input logic [3:0] code);
    real etf_input, dac_input;
    etf_input = heat_en ? etf_mv * etf_step[chop][sel] : 0.0;
    if (heat_en && previous_valid && previous_sel != sel)
      etf_input += etf_mv * (sel ? -etf_sel_change : etf_sel_change);

    // The DAC's step lands partly in the next period
    dac_input = (dac_step[chop][sel] - dac_tail[sel]) * code;
    if (previous_valid)
      dac_input += dac_tail[previous_sel] * previous_code;
    dac_input *= dac_mv_per_code;

    return gain * (etf_input + dac_input + noise_input());
  endfunction

  // Integrate the period that ends at the comparator's sample
  task automatic integrate();
    logic [3:0] code;
    code = dac_on && cal ? dac_code : 4'd0;
    if (int_rst) begin
      state = heat_en ? etf_mv * etf_reset : 0.0;
      released = 1'b1;
      previous_valid = 1'b0;
    end else if (hold) begin
      state = (1.0 - hold_loss) * state + hold_step;
      previous_valid = 1'b0;
    end else begin
      // The chopper inverts the signal and the output swap inverts it back, so only
      // the offset after the choppers follows the chop
      state = (1.0 - leakage) * state + demodulated_step(code)
            + (chop ? output_offset_chop : output_offset) + (released ? reset_release : 0.0);
      released = 1'b0;
      previous_valid = 1'b1;
      previous_sel = sel;
      previous_code = code;
    end
  endtask

  // Clocks and decision
  initial begin
    string path;
    clk_cmp = 1'b0;
    clk_ctl = 1'b0;
    comp = 1'b0;
    state = 0.0;
    late_decisions = 0;
    released = 1'b0;
    previous_valid = 1'b0;
    previous_sel = 1'b0;
    previous_code = 4'd0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "channel_model: no parameter file, give +params=FILE");
    load(path);

    noise_file = 0;
    noise_samples = 0;
    if ($value$plusargs("noise=%s", path)) begin
      noise_file = $fopen(path, "r");
      if (noise_file == 0)
        $fatal(1, "channel_model: cannot open the noise file '%s'", path);
      $display("channel_model: input noise from %s", path);
    end

    #(SAMPLE_NS);
    forever begin
      clk_cmp = 1'b1;
      integrate();
      decision = state + comparator_offset > 0.0;
      if (comparator_delay >= clock_lag)
        late_decisions++;
      // Update comp after the active region, so that a decision that comes exactly
      // with the controller's clock is registered a period late, as a late one is
      fork
        #(comparator_delay) comp <= decision;
        begin
          #(clock_lag) clk_ctl = 1'b1;
          #(CLOCK_HIGH_NS - clock_lag) clk_ctl = 1'b0;
        end
      join_none
      #(CLOCK_HIGH_NS) clk_cmp = 1'b0;
      #(PERIOD_NS - CLOCK_HIGH_NS);
    end
  end

  controller control (
    .clk(clk_ctl),
    .rst_n,
    .comp,
    .length,
    .sel, .chop, .hold, .int_rst, .dac_on, .cal, .heat_en, .dac_code,
    .result, .valid, .ready, .overrange
  );

endmodule
