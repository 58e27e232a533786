// ==============================================================================
// logic_tb.sv : arox_byte trained on the real-number model
// ==============================================================================

module logic_tb;
  timeunit 1ps;
  timeprecision 1fs;
  import arox_model_pkg::*;
  import arox_pkg::*;

  localparam int DQ          = 8;
  localparam int LANE_DQ     = 3;
  localparam int MAX_CLOCKS  = 50000;
  localparam int CHECK_WORDS = 256;
  localparam real OFFSET_SIGMA = 10e-3;

  // ----------------------------------------------------------------------------
  // Case settings
  // ----------------------------------------------------------------------------

  string params_path, case_name, margin_path, equation_path;
  real   dq_skew, dqs_skew, word_phase, word_period;
  int    stuck_low, stuck_high, lag_mask, expect_timeout, expect_assertions, dqs_stop, extra_edge;
  int    same_phase, code_write, trims, jump, margin_count, expect_all_steps, allow_flags;
  int    clamp_codes, expect_flags, seed, hold_dqs;

  // ----------------------------------------------------------------------------
  // Byte and model
  // ----------------------------------------------------------------------------

  logic              word_clk = 1'b0, rst_n = 1'b0;
  logic [DQ-1:0]     deser_clk;
  logic [DQ*4-1:0]   even_data, odd_data, even_err, odd_err;
  logic              div_reset, cal;
  logic [DQ*90-1:0]  dac_code;
  logic [159:0]      dqs_code, model_dqs_code, jump_code = '0;
  logic              train_start = 1'b0, train_done;
  logic [DQ*16-1:0]  rx_word;
  logic              rx_valid;
  logic              reg_write = 1'b0;
  logic [9:0]        reg_addr = '0;
  logic [31:0]       reg_wdata = '0, reg_rdata;
  logic [1:0]        stuck [DQ];
  int                lag [DQ];
  real               dqs_stop_at = 0.0, dqs_extra_at = 0.0;
  real               level [DQ][2], selected [DQ][2], instant [DQ][2];

  arox_byte #(.DQ(DQ)) dut (.*);

  // A held code keeps the strobe at one phase whatever the logic asks for
  assign model_dqs_code = jump ? jump_code : hold_dqs >= 0 ? (160'(1) << hold_dqs) - 160'(1) : dqs_code;

  arox_model #(.DQ(DQ)) model (.word_clk, .rst_n, .div_reset, .cal, .dac_code, .dqs_code(model_dqs_code),
                               .deser_clk, .even_data, .odd_data, .even_err, .odd_err, .stuck, .lag,
                               .same_phase(same_phase != 0), .dq_skew, .dqs_skew, .dqs_stop_at,
                               .dqs_extra_at, .level, .selected, .instant);

  // ----------------------------------------------------------------------------
  // Failures and registers
  // ----------------------------------------------------------------------------

  int failures = 0;

  function automatic void fail(input string text);
    failures++;
    $display("failure: %s", text);
  endfunction

  task automatic clocks(input int count);
    repeat (count) @(posedge word_clk);
  endtask

  task automatic read_register(input logic [9:0] address, output logic [31:0] value);
    @(negedge word_clk) reg_addr = address;
    clocks(2);
    #1;
    value = reg_rdata;
  endtask

  function automatic int code_value(input logic [8:0] code);
    return code[8] ? -int'(code[7:0]) : int'(code[7:0]);
  endfunction

  function automatic logic [8:0] slicer_code(input int dq, input int phase, input int slicer);
    return dac_code[9 * ((2 * dq + phase) * 5 + slicer) +: 9];
  endfunction

  // Code whose threshold lies nearest a voltage
  function automatic int nearest_code(input real volts);
    int best = 0;
    for (int code = -255; code <= 255; code++)
      if (abs(dac_threshold[code + 255] - volts) < abs(dac_threshold[best + 255] - volts)) best = code;
    return best;
  endfunction

  // ----------------------------------------------------------------------------
  // Word check against the sent pattern
  // ----------------------------------------------------------------------------

  int word_count = 0;

  always @(negedge word_clk) word_count++;

  // Index in P of every 7-bit window, to place a received word in the sequence
  int position [128];

  initial begin
    logic [6:0] state;
    logic [126:0] sequence_bits;
    state = PRBS_SEED;
    for (int n = 0; n < PRBS_LENGTH; n++) begin
      sequence_bits[n] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    foreach (position[window]) position[window] = -1;
    for (int n = 0; n < PRBS_LENGTH; n++) begin
      logic [6:0] window;
      for (int bit_index = 0; bit_index < 7; bit_index++)
        window[bit_index] = sequence_bits[(n + bit_index) % PRBS_LENGTH];
      position[window] = n;
    end
  end

  // Offset of every DQ's words against the word count, in bits modulo the PRBS length; -1 for a
  // word stream that breaks the PRBS7 recurrence, -2 for no valid words.
  int stream_offset [DQ], stream_errors [DQ];

  task automatic word_offsets(input int words);
    logic [15:0] word [DQ];
    logic [6:0]  last7 [DQ];
    int          seen, count;
    seen = 0;
    count = 0;
    foreach (stream_offset[dq]) begin
      stream_offset[dq] = -2;
      stream_errors[dq] = 0;
    end
    while (seen < words && count < 4 * words) begin
      @(posedge word_clk);
      count++;
      if (!rx_valid) continue;
      for (int dq = 0; dq < DQ; dq++) begin
        word[dq] = rx_word[16 * dq +: 16];
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
          if (seen > 0 || bit_index >= 7)
            if (word[dq][bit_index] != (last7[dq][0] ^ last7[dq][1])) stream_errors[dq]++;
          last7[dq] = {word[dq][bit_index], last7[dq][6:1]};
        end
        if (seen == words - 1) begin
          int place, sent_phase;
          place = position[last7[dq]];
          sent_phase = same_phase ? prbs_phase(0) : prbs_phase(dq);
          stream_offset[dq] = place < 0 ? -1 : ((place - sent_phase - 16 * word_count) % PRBS_LENGTH + PRBS_LENGTH)
                                         % PRBS_LENGTH;
        end
      end
      seen++;
    end
  endtask

  task automatic check_words(input string stage, output int offset_of_byte);
    word_offsets(CHECK_WORDS);
    offset_of_byte = stream_offset[0];
    for (int dq = 0; dq < DQ; dq++) begin
      if (stream_errors[dq] != 0 || stream_offset[dq] < 0)
        fail($sformatf("%s: DQ %0d has %0d bit errors in %0d words (offset %0d)", stage, dq, stream_errors[dq],
                       CHECK_WORDS, stream_offset[dq]));
      else if (stream_offset[dq] != stream_offset[0])
        fail($sformatf("%s: DQ %0d words sit %0d bits from DQ 0's", stage, dq, stream_offset[dq] - stream_offset[0]));
    end
    $display("word_offset %s = %0d", stage, offset_of_byte);
  endtask

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------

  initial begin
    wait (loaded);
    word_period = 16 * ui;
    #(word_phase * 1e12);
    forever begin
      #(word_period * 0.5e12) word_clk = 1'b1;
      #(word_period * 0.5e12) word_clk = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Margin samples of DQ 3, the transistor lane's DQ
  // ----------------------------------------------------------------------------

  int margin_file = 0, margin_written = 0;

  always @(posedge model.clk_even) if (margin_file != 0 && margin_written < margin_count) begin
    #200;
    $fdisplay(margin_file, "even %.6g %.6g %0d", level[LANE_DQ][0], selected[LANE_DQ][0], model.d_even[LANE_DQ]);
    margin_written++;
  end

  always @(posedge model.clk_odd) if (margin_file != 0 && margin_written < margin_count) begin
    #200;
    $fdisplay(margin_file, "odd %.6g %.6g %0d", level[LANE_DQ][1], selected[LANE_DQ][1], model.d_odd[LANE_DQ]);
    margin_written++;
  end

  // Samples of DQ 3 with their instants, for the check of the channel sum against arox.responses
  int equation_file = 0, equation_written = 0;

  always @(posedge model.clk_even) if (equation_file != 0 && equation_written < 400) begin
    #200;
    $fdisplay(equation_file, "%.12e %.9e", instant[LANE_DQ][0], level[LANE_DQ][0]);
    equation_written++;
  end

  // ----------------------------------------------------------------------------
  // Case
  // ----------------------------------------------------------------------------

  int          train_clocks;
  logic [31:0] flags, value;
  int          trim [DQ][2][5];

  task automatic report_training();
    int timeouts = 0;
    read_register(REG_FLAGS, flags);
    for (int step = 0; step <= FLAG_TIMEOUT_GLOBAL; step++) timeouts += flags[step];
    $display("train_done = %0d", train_done);
    $display("train_clocks = %0d", train_clocks);
    $display("flags = 0x%08h", flags);
    $display("timeout_flags = %0d", timeouts);
    $display("dqs_code = %0d", $countones(dqs_code));
    for (int dq = 0; dq < DQ; dq++) begin
      read_register(REG_LATENCY + 10'(dq), value);
      $display("latency %0d = %0d", dq, value);
    end
    for (int dq = 0; dq < DQ; dq++)
      for (int phase = 0; phase < 2; phase++)
        for (int slicer = 0; slicer < 5; slicer++) begin
          read_register(REG_TRIM + 10'(16 * dq + 8 * phase + slicer), value);
          trim[dq][phase][slicer] = int'($signed(value));
          $display("code %0d %0d %0d = %0d trim %0d", dq, phase, slicer, code_value(slicer_code(dq, phase, slicer)),
                   trim[dq][phase][slicer]);
        end
  endtask

  task automatic check_trims();
    for (int dq = 0; dq < DQ; dq++)
      for (int phase = 0; phase < 2; phase++)
        for (int slicer = 0; slicer < 5; slicer++) begin
          int expected = nearest_code(cal_level + slicer_offset[dq][5 * phase + slicer]);
          if (trim[dq][phase][slicer] > expected + 1 || trim[dq][phase][slicer] < expected - 1)
            fail($sformatf("trim of DQ %0d phase %0d slicer %0d is %0d against %0d from the model's offset",
                           dq, phase, slicer, trim[dq][phase][slicer], expected));
        end
  endtask

  // Slicer offsets of a seed
  // Each slicer of every DQ gets a normal draw of OFFSET_SIGMA on top of the file's offset. The sum is
  // clipped one code inside the trim's reach (-32 to +31 codes around cal_level), because an offset
  // beyond it cannot be trimmed in silicon either and would only test the clip.
  task automatic draw_offsets(input int number);
    longint unsigned state;
    real low_limit, high_limit, radius, angle, draw, square;
    int  clipped;
    state = 64'hA0761D6478BD642F ^ (longint'(number) * 64'hE7037ED1A0B428DB);
    if (state == 0) state = 64'hA0761D6478BD642F;
    low_limit  = dac_threshold[255 - 31] - cal_level;
    high_limit = dac_threshold[255 + 30] - cal_level;
    square = 0.0;
    clipped = 0;
    for (int dq = 0; dq < DQ; dq++)
      for (int slicer = 0; slicer < 10; slicer++) begin
        state  = xorshift(state);
        radius = $sqrt(-2.0 * $ln(uniform(state)));
        state  = xorshift(state);
        angle  = 6.283185307179586 * uniform(state);
        draw   = OFFSET_SIGMA * radius * $cos(angle);
        square += draw * draw;
        draw   += offsets[slicer];
        if (draw < low_limit || draw > high_limit) clipped++;
        slicer_offset[dq][slicer] = draw < low_limit ? low_limit : draw > high_limit ? high_limit : draw;
      end
    $display("offset_rms_mv = %.3f", 1e3 * $sqrt(square / (10 * DQ)));
    $display("offsets_clipped = %0d", clipped);
  endtask

  // Host write of a CODE register during data
  // The error slicer code of DQ 3, even phase, is moved by 4 codes in adapt, away from an LMS sweep.
  // Every engine's vote count must hold for the DISCARD word clocks that follow, so no stale sample
  // reaches LMS. Training must still end clean.
  int host_writes = 0;

  task automatic write_code_during_data();
    logic [9:0]  address;
    logic [8:0]  written;
    logic [3:0]  count_before [2 * DQ];
    int          hold;
    address = REG_CODE + 10'(16 * LANE_DQ + 4);
    wait (dut.state == 4'd3);
    clocks(200);
    @(negedge word_clk);
    while (dut.updating || dut.discard != 0 || dut.entry) @(negedge word_clk);
    written = 9'(code_value(slicer_code(LANE_DQ, 0, 4)) >= 0 ? slicer_code(LANE_DQ, 0, 4) + 9'd4
                                                              : slicer_code(LANE_DQ, 0, 4) - 9'd4);
    reg_addr  = address;
    reg_wdata = {23'd0, written};
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
    host_writes++;
    if (slicer_code(LANE_DQ, 0, 4) != written)
      fail($sformatf("CODE write of 0x%03h read back as 0x%03h on dac_code", written, slicer_code(LANE_DQ, 0, 4)));
    hold = int'(dut.discard_set);
    if (int'(dut.discard) != hold)
      fail($sformatf("discard is %0d after a CODE write, DISCARD is %0d", dut.discard, hold));
    for (int e = 0; e < 2 * DQ; e++) count_before[e] = dut.count[e];
    for (int k = 0; k < hold; k++) begin
      if (dut.sample) fail($sformatf("a sample was taken %0d word clocks after a CODE write", k));
      @(negedge word_clk);
      for (int e = 0; e < 2 * DQ; e++)
        if (dut.count[e] > count_before[e])
          fail($sformatf("engine %0d voted %0d word clocks after a CODE write", e, k + 1));
    end
    $display("host_code_writes = %0d", host_writes);
  endtask

  // The byte's own check of the one-step rule, without the logic in the loop
  task automatic jump_case();
    clocks(4);
    jump_code = (160'(1) << 41) - 1;
    clocks(4);
    jump_code = (160'(1) << 43) - 1;
    clocks(4);
    jump_code[20] = 1'b0;
    clocks(4);
  endtask

  initial begin
    int offset_before, offset_after;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params= file");
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("margin=%s", margin_path)) margin_path = "";
    if (!$value$plusargs("equations=%s", equation_path)) equation_path = "";
    if (!$value$plusargs("margin_count=%d", margin_count)) margin_count = 2000;
    if (!$value$plusargs("skew_ps=%g", dq_skew)) dq_skew = 0.0;
    if (!$value$plusargs("dqs_skew_ps=%g", dqs_skew)) dqs_skew = 0.0;
    if (!$value$plusargs("word_phase_ps=%g", word_phase)) word_phase = 0.0;
    if (!$value$plusargs("stuck_low=%d", stuck_low)) stuck_low = 0;
    if (!$value$plusargs("stuck_high=%d", stuck_high)) stuck_high = 0;
    if (!$value$plusargs("lag_mask=%d", lag_mask)) lag_mask = 0;
    if (!$value$plusargs("expect_timeout=%d", expect_timeout)) expect_timeout = 0;
    if (!$value$plusargs("expect_assertions=%d", expect_assertions)) expect_assertions = 0;
    if (!$value$plusargs("dqs_stop=%d", dqs_stop)) dqs_stop = 0;
    if (!$value$plusargs("extra_edge=%d", extra_edge)) extra_edge = 0;
    if (!$value$plusargs("same_phase=%d", same_phase)) same_phase = 0;
    if (!$value$plusargs("code_write=%d", code_write)) code_write = 0;
    if (!$value$plusargs("trims=%d", trims)) trims = 0;
    if (!$value$plusargs("jump=%d", jump)) jump = 0;
    if (!$value$plusargs("expect_all_steps=%d", expect_all_steps)) expect_all_steps = 0;
    if (!$value$plusargs("allow_flags=%d", allow_flags)) allow_flags = 0;
    if (!$value$plusargs("clamp=%d", clamp_codes)) clamp_codes = -1;
    if (!$value$plusargs("expect_flags=%d", expect_flags)) expect_flags = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 0;
    if (!$value$plusargs("hold_dqs=%d", hold_dqs)) hold_dqs = -1;
    dq_skew *= 1e-12;
    dqs_skew *= 1e-12;
    word_phase *= 1e-12;
    for (int dq = 0; dq < DQ; dq++) begin
      stuck[dq] = stuck_low[dq] ? 2'd1 : stuck_high[dq] ? 2'd2 : 2'd0;
      lag[dq] = lag_mask[dq];
    end

    load(params_path);
    $display("case %s", case_name);
    $display("seed = %0d", seed);
    if (seed != 0) draw_offsets(seed);

    // Every code write during data then settles over the longest time the DAC is allowed
    if (code_write) dac_settle = 16 * ui;
    if (jump) jump_code = (160'(1) << 40) - 1;

    // Reset
    clocks(20);
    @(negedge word_clk) rst_n = 1'b1;
    clocks(20);

    if (jump) begin
      jump_case();
    end else begin
      if (dqs_stop == 1) dqs_stop_at = $realtime * 1e-12;
      if (clamp_codes >= 0) begin
        @(negedge word_clk);
        reg_addr  = REG_CLAMP;
        reg_wdata = clamp_codes;
        reg_write = 1'b1;
        @(negedge word_clk) reg_write = 1'b0;
      end
      @(negedge word_clk) train_start = 1'b1;
      @(negedge word_clk) train_start = 1'b0;
      if (code_write) fork write_code_during_data(); join_none
      train_clocks = 1;
      while (!train_done && train_clocks < MAX_CLOCKS) begin
        @(posedge word_clk);
        train_clocks++;
        if (dqs_stop == 2 && train_clocks == 3000) dqs_stop_at = $realtime * 1e-12;
      end
      report_training();

      if (!train_done) fail($sformatf("training did not end within %0d word clocks", MAX_CLOCKS));
      if (expect_timeout) begin
        if (flags[FLAG_TIMEOUT_GLOBAL:0] == 0) fail("no time-out flag");
        if ((flags & expect_flags) != expect_flags)
          fail($sformatf("flags 0x%08h lack the expected 0x%08h", flags, expect_flags));
        if (expect_all_steps && flags[FLAG_TIMEOUT_GLOBAL-1:0] != '1 && !flags[FLAG_TIMEOUT_GLOBAL])
          fail($sformatf("flags 0x%08h: not every step ran to its time-out", flags));
      end else begin
        if ((flags & ~allow_flags) != 0) fail($sformatf("flags 0x%08h after training", flags));
        if (trims) check_trims();
        check_words("trained", offset_before);
        if (equation_path != "") begin
          equation_file = $fopen(equation_path, "w");
          wait (equation_written >= 400);
          $fclose(equation_file);
          equation_file = 0;
        end
        if (margin_path != "") margin_file = $fopen(margin_path, "w");
        wait (margin_file == 0 || margin_written >= margin_count);
        if (margin_file != 0) $fclose(margin_file);
        if (extra_edge) begin
          dqs_extra_at = $realtime * 1e-12 + 20 * ui;
          clocks(TIMEOUT_ALIGN + TIMEOUT_VERIFY);
          read_register(REG_FLAGS, flags);
          $display("flags_after_edge = 0x%08h", flags);
          if (flags == 0) begin
            check_words("after_edge", offset_after);
            if (offset_after != offset_before)
              fail($sformatf("an extra strobe edge moved the words by %0d bits, unflagged", offset_after - offset_before));
          end
        end
      end
    end

    if (code_write && host_writes == 0) fail("no CODE write was made during data");
    if (assertion_count != expect_assertions)
      fail($sformatf("%0d model assertions where %0d are expected", assertion_count, expect_assertions));
    $display("assertions = %0d", assertion_count);
    $display("failures = %0d", failures);
    $display("end case %s", case_name);
    $finish;
  end
endmodule
