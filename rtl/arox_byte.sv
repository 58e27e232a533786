// ==============================================================================
// arox_byte.sv : byte-lane training logic of AROX
// ==============================================================================

module arox_byte
  import arox_pkg::*;
#(parameter int DQ = 8) (
  input  logic              word_clk,
  input  logic              rst_n,
  input  logic [DQ-1:0]     deser_clk,
  input  logic [DQ*4-1:0]   even_data,
  input  logic [DQ*4-1:0]   odd_data,
  input  logic [DQ*4-1:0]   even_err,
  input  logic [DQ*4-1:0]   odd_err,
  output logic              div_reset,
  output logic              cal,
  output logic [DQ*90-1:0]  dac_code,
  output logic [159:0]      dqs_code,
  input  logic              train_start,
  output logic              train_done,
  output logic [DQ*16-1:0]  rx_word,
  output logic              rx_valid,
  input  logic              reg_write,
  input  logic [9:0]        reg_addr,
  input  logic [31:0]       reg_wdata,
  output logic [31:0]       reg_rdata
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam int ENGINES       = 2 * DQ;
  localparam int ENGINE_BITS   = $clog2(ENGINES);
  localparam int DQS_TOP       = 160;
  localparam int COARSE_STRIDE = 8;
  localparam int COARSE_POINTS = DQS_TOP / COARSE_STRIDE + 1;
  localparam int COARSE_DWELL  = 16;
  localparam int OFFSET_VOTES  = 8;     // one per word
  localparam int LEVEL_START   = 32;
  localparam int GEAR_ADAPT    = 4;     // first step 16 codes
  localparam int GEAR_READAPT  = 2;     // first step 4 codes
  localparam int MIN_UPDATES   = 6;     // updates at one code
  localparam int MIN_DITHERS   = 3;     // reversals at one code
  localparam int CLEAN_WORDS   = 4;

  localparam logic [2:0]  LEVEL_FIRST   = 3'd5;
  localparam logic [2:0]  LEVEL_LAST    = 3'd2;

  localparam logic [6:0]  CLAMP_RESET   = 7'd100;
  localparam logic [3:0]  DISCARD_RESET = 4'd6;
  localparam logic [5:0]  DWELL_RESET   = 6'd24;
  localparam logic [11:0] VERIFY_RESET  = 12'd1000;

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    OFFSET  = 4'd1,
    COARSE  = 4'd2,
    ADAPT   = 4'd3,
    CENTRE  = 4'd4,
    ALIGN   = 4'd5,
    READAPT = 4'd6,
    VERIFY  = 4'd7,
    DONE    = 4'd8
  } state_t;

  typedef enum logic [1:0] {
    MOVE   = 2'd0,
    DWELL  = 2'd1,
    SEARCH = 2'd2,
    FINISH = 2'd3
  } phase_t;

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  // Saturating sign-magnitude DAC code
  function automatic logic [8:0] sign_magnitude(input logic signed [10:0] value);
    if (value > 11'sd255)       return 9'h0ff;
    else if (value < -11'sd255) return 9'h1ff;
    else if (value < 0)         return {1'b1, 8'(-value)};
    return {1'b0, 8'(value)};
  endfunction

  function automatic logic signed [9:0] signed_code(input logic [8:0] code);
    return code[8] ? -$signed({2'b00, code[7:0]}) : $signed({2'b00, code[7:0]});
  endfunction

  function automatic logic signed [8:0] midpoint(input logic signed [8:0] high,
                                                 input logic signed [8:0] low);
    logic signed [9:0] sum;
    sum = 10'(high) + 10'(low);
    return 9'(sum >>> 1);
  endfunction

  // Level order: the d = 1 level of each pair first, pairs (a, b) = 10, 11, 00, 01
  function automatic logic [2:0] next_level(input logic [2:0] n);
    return n[0] ? {n[2:1], 1'b0} : {n[2:1] + 2'd1, 1'b1};
  endfunction

  function automatic logic signed [8:0] clamp(input logic signed [8:0] value, input logic [6:0] limit);
    logic signed [8:0] top;
    top = $signed({2'b00, limit});
    if (value > top)  return top;
    if (value < -top) return -top;
    return value;
  endfunction

  function automatic logic [3:0] count8(input logic [7:0] bits);
    logic [3:0] total;
    total = '0;
    for (int k = 0; k < 8; k++) total = total + {3'b000, bits[k]};
    return total;
  endfunction

  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [4:0] total;
    total = '0;
    for (int k = 0; k < 16; k++) total = total + {4'b0000, bits[k]};
    return total;
  endfunction

  function automatic logic [4:0] distance_to_middle(input logic [4:0] point);
    return point > 5'(COARSE_POINTS / 2) ? point - 5'(COARSE_POINTS / 2) : 5'(COARSE_POINTS / 2) - point;
  endfunction

  // Residue modulo 127 of a value below 254
  function automatic logic [6:0] wrap127(input logic [7:0] value);
    return value >= 8'd127 ? 7'(value - 8'd127) : value[6:0];
  endfunction

  function automatic logic [6:0] prbs_advance(input logic [6:0] state, input int steps);
    logic [6:0] next;
    next = state;
    for (int k = 0; k < steps; k++) next = {next[5:0], next[6] ^ next[5]};
    return next;
  endfunction

  // Trims are held in offset binary so that the successive approximation sets
  // and clears plain bits; 6'b100000 is code 0.
  function automatic logic signed [5:0] trim_value(input logic [5:0] offset_binary);
    return $signed(offset_binary ^ 6'b100000);
  endfunction

  function automatic logic [8:0] trim_code(input logic [5:0] offset_binary);
    logic [5:0] magnitude;
    magnitude = offset_binary[5] ? offset_binary ^ 6'b100000 : 6'b100000 - offset_binary;
    return {!offset_binary[5], 2'b00, magnitude};
  endfunction

  // ----------------------------------------------------------------------------
  // Reset and divider release
  // ----------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       rst_word_n;
  logic       initialising;
  logic [2:0] release_count;

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_word_n = reset_sync[1];

  // Flip-flops without reset are loaded on every word clock while this is high
  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n) initialising <= 1'b1;
    else             initialising <= 1'b0;

  // div_reset falls on a word clock rising edge, eight word clocks after reset
  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n) begin
      release_count <= '0;
      div_reset     <= 1'b1;
    end else begin
      if (release_count != 3'd7) release_count <= release_count + 3'd1;
      div_reset <= release_count != 3'd7;
    end

  // ----------------------------------------------------------------------------
  // Word FIFOs
  // ----------------------------------------------------------------------------

  logic [DQ-1:0] fifo_valid;
  logic [DQ-1:0] fifo_slip;
  logic [1:0]    fifo_occupancy [DQ];
  logic [15:0]   word_data [DQ];
  logic [7:0]    word_err  [DQ];
  logic          read;

  // Every DQ is read in the same word clock
  assign read = &fifo_valid;

  for (genvar i = 0; i < DQ; i++) begin : g_fifo
    arox_fifo u_fifo (
      .deser_clk (deser_clk[i]),
      .rst_n     (rst_n),
      .even_data (even_data[4*i +: 4]),
      .odd_data  (odd_data[4*i +: 4]),
      .even_err  (even_err[4*i +: 4]),
      .odd_err   (odd_err[4*i +: 4]),
      .word_clk  (word_clk),
      .word_rst_n(rst_word_n),
      .read      (read),
      .valid     (fifo_valid[i]),
      .occupancy (fifo_occupancy[i]),
      .data      (word_data[i]),
      .err       (word_err[i])
    );
    assign fifo_slip[i] = fifo_occupancy[i] == 2'd3;
  end

  // ----------------------------------------------------------------------------
  // Registers written by the host
  // ----------------------------------------------------------------------------

  logic [6:0]  clamp_limit;
  logic [6:0]  clamp_active;
  logic [3:0]  discard_set;
  logic [5:0]  dwell_set;
  logic [11:0] verify_set;
  logic        host_start;
  logic        host_align;
  logic        host_code;
  logic [2:0]  read_dq;
  logic        read_phase;
  logic [2:0]  read_item;
  logic [ENGINE_BITS-1:0] read_engine;
  logic        start_seen;
  logic        start_pulse;

  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n) begin
      clamp_limit <= CLAMP_RESET;
      clamp_active <= CLAMP_RESET;
      discard_set <= DISCARD_RESET;
      dwell_set   <= DWELL_RESET;
      verify_set  <= VERIFY_RESET;
      start_seen  <= 1'b0;
    end else begin
      start_seen <= train_start;
      if (start_pulse) clamp_active <= clamp_limit;
      if (reg_write)
        case (reg_addr)
          REG_CLAMP:   clamp_limit <= reg_wdata[6:0];
          REG_DISCARD: discard_set <= reg_wdata[3:0];
          REG_DWELL:   dwell_set   <= reg_wdata[5:0] == '0 ? 6'd1 : reg_wdata[5:0];
          REG_VERIFY:  verify_set  <= reg_wdata[11:0] == '0 ? 12'd1 : reg_wdata[11:0];
          default: ;
        endcase
    end

  assign host_start  = reg_write && reg_addr == REG_CONTROL && reg_wdata[0];
  assign host_code   = reg_write && reg_addr[9:7] == REG_CODE[9:7] && int'(reg_addr[6:4]) < DQ
                       && reg_addr[2:0] < 3'd5;
  assign host_align  = reg_write && reg_addr == REG_CONTROL && reg_wdata[1] && !reg_wdata[0];
  assign start_pulse = (train_start && !start_seen) || host_start;

  logic unused_wdata;
  assign unused_wdata = ^reg_wdata[31:12];

  // ----------------------------------------------------------------------------
  // Sequencer state
  // ----------------------------------------------------------------------------

  state_t      state;
  phase_t      phase;
  logic        entry;
  logic [14:0] step_timer;
  logic [15:0] global_timer;
  logic [14:0] flags;
  logic [3:0]  discard;
  logic [3:0]  slot;
  logic [2:0]  sar_bit;
  logic [2:0]  level_index;
  logic        updating;
  logic        refreshing;
  logic [ENGINE_BITS-1:0] update_engine;
  logic [7:0]  dqs_position;
  logic [7:0]  dqs_target;
  logic [7:0]  coarse_code;
  logic [4:0]  point;
  logic [5:0]  dwell_count;
  logic [4:0]  bad_words;
  logic [11:0] bad_bits;
  logic [7:0]  run_start;
  logic [7:0]  run_length;
  logic [7:0]  best_start;
  logic [7:0]  best_length;
  logic [7:0]  any_start;
  logic [7:0]  any_length;
  logic [11:0] least_bad;
  logic [4:0]  least_point;
  logic [11:0] verify_count;
  logic        verify_bad;
  logic [2:0]  clean_words;
  logic [6:0]  search_step;
  logic [6:0]  search_lfsr;
  logic [6:0]  seed_lfsr;
  logic [6:0]  window [DQ];
  logic [6:0]  zero_step;
  logic        zero_found;
  logic [6:0]  sequence_index;
  logic        sequence_valid;
  logic        realign;
  logic        rerun_used;
  logic        words_seen;
  logic [2:0]  idle_words;
  logic [15:0] step_words;

  logic        busy;
  logic        walking;
  logic        sample;
  logic        any_error;
  logic        code_write;
  logic        sequencer_write;
  logic        dqs_step;
  logic [14:0] step_limit;

  // Sequencer pulses to the per-DQ logic
  logic        offset_begin;
  logic        sar_decide;
  logic        level_begin;
  logic        level_update;
  logic        accumulate_clear;
  logic        capture;
  logic        compare;
  logic        latency_load;
  logic        errors_clear;

  // Per-DQ results back to the sequencer
  logic [ENGINES-1:0] engine_ready_offset;
  logic [ENGINES-1:0] engine_ready_level;
  logic [ENGINES-1:0] engine_done;
  logic               lms_write;
  logic               refresh_write;
  logic [DQ-1:0]      word_error;
  logic [4:0]         check_count [DQ];
  logic [7:0]         word_bits;
  logic [DQ-1:0]      found;
  logic [DQ-1:0]      spread_ok;
  logic [6:0]         tau_min;

  logic       slot_phase;
  logic       slot_a;
  logic       slot_b;
  logic [1:0] slot_slicer;
  logic       offset_ready;
  logic       level_ready;
  logic       level_all_done;
  logic       level_d;
  logic       level_a;
  logic       level_b;
  logic [6:0] sequence_next;

  assign busy    = state != IDLE && state != DONE;
  assign walking = dqs_position != dqs_target;
  assign sample  = read && discard == 0 && !walking;

  assign any_error = |word_error;

  always_comb begin
    word_bits = '0;
    for (int i = 0; i < DQ; i++) word_bits = word_bits + {3'b000, check_count[i]};
  end

  assign slot_phase = slot[2];
  assign slot_a     = slot[1];
  assign slot_b     = slot[0];
  assign slot_slicer = slot[1:0];
  assign level_d    = level_index[0];
  assign level_a    = level_index[2];
  assign level_b    = level_index[1];

  always_comb begin
    offset_ready = 1'b1;
    for (int e = 0; e < ENGINES; e++)
      if (slot == 4'd8 || (e % 2) == int'(slot_phase))
        offset_ready &= engine_ready_offset[e];
  end

  assign level_ready    = &(engine_ready_level | engine_done);
  assign level_all_done = &engine_done;

  always_comb
    case (state)
      OFFSET:  step_limit = 15'(TIMEOUT_OFFSET);
      COARSE:  step_limit = 15'(TIMEOUT_COARSE);
      ADAPT:   step_limit = 15'(TIMEOUT_ADAPT);
      CENTRE:  step_limit = 15'(TIMEOUT_CENTRE);
      ALIGN:   step_limit = 15'(TIMEOUT_ALIGN);
      READAPT: step_limit = 15'(TIMEOUT_READAPT);
      VERIFY:  step_limit = 15'(TIMEOUT_VERIFY);
      default: step_limit = '1;
    endcase

  assign sequence_next = read ? wrap127({1'b0, sequence_index} + 8'd16) : sequence_index;

  // ----------------------------------------------------------------------------
  // Sequencer pulses
  // ----------------------------------------------------------------------------

  always_comb begin
    offset_begin     = 1'b0;
    sar_decide       = 1'b0;
    level_begin      = 1'b0;
    level_update     = 1'b0;
    accumulate_clear = 1'b0;
    capture          = 1'b0;
    compare          = 1'b0;
    latency_load     = 1'b0;
    errors_clear     = start_pulse;
    sequencer_write  = 1'b0;

    if (!start_pulse && !(busy && global_timer == 16'(TIMEOUT_GLOBAL - 1))
        && !(busy && step_timer == step_limit - 15'd1))
      case (state)
        OFFSET:
          if (entry) begin
            offset_begin     = 1'b1;
            accumulate_clear = 1'b1;
            sequencer_write  = 1'b1;
          end else if (discard == 0 && offset_ready) begin
            sar_decide       = 1'b1;
            accumulate_clear = 1'b1;
            sequencer_write  = 1'b1;
          end

        ADAPT, READAPT:
          if (entry) begin
            level_begin      = 1'b1;
            accumulate_clear = 1'b1;
            sequencer_write  = 1'b1;
          end else if (updating)
            accumulate_clear = update_engine == ENGINE_BITS'(ENGINES - 1);
          else if (discard == 0 && !walking && level_ready) begin
            if (level_all_done) begin
              accumulate_clear = 1'b1;
              level_begin      = level_index != LEVEL_LAST;
              sequencer_write  = level_index != LEVEL_LAST;
            end else
              level_update = 1'b1;
          end

        ALIGN:
          if (entry)
            sequencer_write = 1'b1;
          else if (phase == MOVE && sample && !any_error && clean_words == 3'(CLEAN_WORDS - 1))
            capture = 1'b1;
          else if (phase == SEARCH)
            compare = 1'b1;
          else if (phase == FINISH)
            latency_load = &found && zero_found && &spread_ok;

        VERIFY:
          errors_clear = entry;

        default: ;
      endcase
  end

  assign code_write = sequencer_write || lms_write || refresh_write || host_code || dqs_step;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n) begin
      state          <= IDLE;
      phase          <= MOVE;
      entry          <= 1'b0;
      step_timer     <= '0;
      global_timer   <= '0;
      flags          <= '0;
      slot           <= '0;
      sar_bit        <= '0;
      level_index    <= '0;
      updating       <= 1'b0;
      refreshing     <= 1'b0;
      update_engine  <= '0;
      dqs_target     <= '0;
      coarse_code    <= '0;
      point          <= '0;
      dwell_count    <= '0;
      bad_words      <= '0;
      bad_bits       <= '0;
      run_start      <= '0;
      run_length     <= '0;
      best_start     <= '0;
      best_length    <= '0;
      any_start      <= '0;
      any_length     <= '0;
      least_bad      <= '1;
      least_point    <= '0;
      verify_count   <= '0;
      verify_bad     <= 1'b0;
      clean_words    <= '0;
      search_step    <= '0;
      search_lfsr    <= PRBS_SEED;
      seed_lfsr      <= PRBS_SEED;
      zero_step      <= '0;
      zero_found     <= 1'b0;
      sequence_index <= '0;
      sequence_valid <= 1'b0;
      realign        <= 1'b0;
      rerun_used     <= 1'b0;
      words_seen     <= 1'b0;
      idle_words     <= '0;
      step_words     <= '0;
    end else begin
      entry          <= 1'b0;
      sequence_index <= sequence_next;

      // Word supervision
      if (read) begin
        words_seen <= 1'b1;
        idle_words <= '0;
        if (step_words != '1) step_words <= step_words + 16'd1;
      end else if (words_seen && idle_words != 3'd4)
        idle_words <= idle_words + 3'd1;
      if (idle_words == 3'd4) flags[FLAG_WORDS_STOPPED] <= 1'b1;
      if (|fifo_slip)         flags[FLAG_FIFO_SLIP] <= 1'b1;
      if (state == DONE && sample && any_error) flags[FLAG_ERRORS_AFTER] <= 1'b1;

      if (busy) begin
        global_timer <= global_timer + 16'd1;
        step_timer   <= step_timer + 15'd1;
      end

      if (start_pulse) begin
        state          <= OFFSET;
        entry          <= 1'b1;
        updating       <= 1'b0;
        flags          <= '0;
        global_timer   <= '0;
        step_timer     <= '0;
        step_words     <= '0;
        realign        <= 1'b0;
        rerun_used     <= 1'b0;
        sequence_valid <= 1'b0;

      end else if (host_align && !busy) begin
        state        <= ALIGN;
        entry        <= 1'b1;
        phase        <= MOVE;
        clean_words  <= '0;
        flags        <= '0;
        global_timer <= '0;
        step_timer   <= '0;
        step_words   <= '0;
        realign      <= 1'b1;
        rerun_used   <= 1'b1;

      // Global time-out
      end else if (busy && global_timer == 16'(TIMEOUT_GLOBAL - 1)) begin
        flags[FLAG_TIMEOUT_GLOBAL] <= 1'b1;
        state <= DONE;

      // Step time-out: flag it and go on. The first one in re-adapt or verify
      // reruns word alignment, because a stopped strobe may have slipped a DQ.
      end else if (busy && step_timer == step_limit - 15'd1) begin
        flags[state - 4'd1] <= 1'b1;
        updating   <= 1'b0;
        step_timer <= '0;
        step_words <= '0;
        entry      <= 1'b1;
        phase      <= MOVE;
        clean_words <= '0;
        case (state)
          OFFSET:  state <= COARSE;
          COARSE:  state <= ADAPT;
          ADAPT:   state <= CENTRE;
          CENTRE: begin
            state      <= ALIGN;
            dqs_target <= coarse_code;
          end
          ALIGN: state <= state_t'(realign ? VERIFY : READAPT);
          default:
            if (!rerun_used) begin
              state      <= ALIGN;
              realign    <= 1'b1;
              rerun_used <= 1'b1;
            end else
              state <= state_t'(state == READAPT ? VERIFY : DONE);
        endcase

      end else
        case (state)

          // Offset trim: eight data slicers one at a time, then both error slicers
          OFFSET:
            if (entry) begin
              slot    <= '0;
              sar_bit <= 3'd5;
            end else if (sar_decide) begin
              if (sar_bit != 0)
                sar_bit <= sar_bit - 3'd1;
              else if (slot != 4'd8) begin
                slot    <= slot + 4'd1;
                sar_bit <= 3'd5;
              end else begin
                state      <= COARSE;
                entry      <= 1'b1;
                step_timer <= '0;
                step_words <= '0;
              end
            end

          // Coarse DQS: every eighth code, widest run of clean points. Without
          // one the point with the fewest PRBS bit errors is taken, because at
          // 2 Gb/s the eye at threshold 0 is closed at every code and a count
          // of bad words would only find a tie.
          COARSE:
            if (entry) begin
              point       <= '0;
              dqs_target  <= '0;
              phase       <= MOVE;
              run_length  <= '0;
              any_length  <= '0;
              least_bad   <= '1;
            end else if (phase == MOVE) begin
              if (!walking && discard == 0) begin
                phase       <= DWELL;
                dwell_count <= '0;
                bad_bits    <= '0;
              end
            end else if (sample) begin
              logic [11:0] bad;
              logic [7:0]  start;
              logic [7:0]  length;
              logic [7:0]  widest_start;
              logic [7:0]  widest_length;
              logic [11:0] fewest;
              logic [4:0]  fewest_point;
              bad           = bad_bits + {4'b0000, word_bits};
              dwell_count  <= dwell_count + 6'd1;
              bad_bits     <= bad;
              if (dwell_count == 6'(COARSE_DWELL - 1)) begin
                start         = run_length == 0 ? {3'b000, point} : run_start;
                length        = run_length + 8'd1;
                widest_start  = any_start;
                widest_length = any_length;
                fewest        = least_bad;
                fewest_point  = least_point;
                if (bad == 0) begin
                  run_start  <= start;
                  run_length <= length;
                  if (length > widest_length) begin
                    widest_start  = start;
                    widest_length = length;
                  end
                end else
                  run_length <= '0;
                // Ties go to the point nearer the middle of the range
                if (bad < fewest || (bad == fewest && distance_to_middle(point) < distance_to_middle(fewest_point))) begin
                  fewest       = bad;
                  fewest_point = point;
                end
                any_start   <= widest_start;
                any_length  <= widest_length;
                least_bad   <= fewest;
                least_point <= fewest_point;
                if (point == 5'(COARSE_POINTS - 1)) begin
                  logic [7:0] centre;
                  if (widest_length != 0)
                    centre = 8'(COARSE_STRIDE) * widest_start + 8'(COARSE_STRIDE / 2) * (widest_length - 8'd1);
                  else
                    centre = 8'(COARSE_STRIDE) * {3'b000, fewest_point};
                  dqs_target  <= centre;
                  coarse_code <= centre;
                  state       <= ADAPT;
                  entry       <= 1'b1;
                  step_timer  <= '0;
                  step_words  <= '0;
                end else begin
                  point      <= point + 5'd1;
                  dqs_target <= dqs_target + 8'(COARSE_STRIDE);
                  phase      <= MOVE;
                end
              end
            end

          // Adapt and re-adapt: one level of each phase at a time
          // A sweep visits every engine, one per word clock: after a level
          // change it loads the error slicer codes, after a vote it steps LMS.
          // Levels are visited in the order 5, 4, 7, 6, 1, 0, 3, 2. While S10 and
          // S11 sit at trim, a zero after a one is decided wrong wherever the
          // first post-cursor exceeds the half eye. The check window of a 111
          // or 101 pattern always holds such a zero in PRBS7, so L(1,1,1) and
          // L(1,0,1) get no checked vote until S10 has settled.
          ADAPT, READAPT:
            if (updating) begin
              update_engine <= update_engine + ENGINE_BITS'(1);
              if (update_engine == ENGINE_BITS'(ENGINES - 1)) updating <= 1'b0;
            end else if (level_begin || level_update) begin
              updating      <= 1'b1;
              refreshing    <= level_begin;
              update_engine <= '0;
              if (entry)            level_index <= LEVEL_FIRST;
              else if (level_begin) level_index <= next_level(level_index);
            end else if (discard == 0 && !walking && level_ready && level_all_done) begin
              state      <= state_t'(state == ADAPT ? CENTRE : VERIFY);
              entry      <= 1'b1;
              step_timer <= '0;
              step_words <= '0;
            end

          // Centre DQS: every code, widest clean window not cut by the range ends
          CENTRE:
            if (entry) begin
              dqs_target  <= '0;
              phase       <= MOVE;
              run_length  <= '0;
              best_length <= '0;
              any_length  <= '0;
            end else if (phase == MOVE) begin
              if (!walking && discard == 0) begin
                phase       <= DWELL;
                dwell_count <= '0;
                bad_words   <= '0;
              end
            end else if (sample) begin
              logic       clean;
              logic [7:0] start;
              logic [7:0] length;
              logic [7:0] window_start;
              logic [7:0] window_length;
              clean       = bad_words == 0 && !any_error;
              dwell_count <= dwell_count + 6'd1;
              if (any_error) bad_words <= 5'd1;
              if (dwell_count == dwell_set - 6'd1) begin
                start      = run_length == 0 ? dqs_target : run_start;
                length     = run_length + 8'd1;
                window_start  = best_start;
                window_length = best_length;
                if (clean) begin
                  run_length <= length;
                  run_start  <= start;
                  if (length > any_length) begin
                    any_length <= length;
                    any_start  <= start;
                  end
                end else begin
                  run_length <= '0;
                  if (run_length != 0 && run_start != 0 && run_length > best_length) begin
                    window_start  = run_start;
                    window_length = run_length;
                  end
                end
                best_start  <= window_start;
                best_length <= window_length;
                if (dqs_target == 8'(DQS_TOP)) begin
                  if (window_length != 0)
                    dqs_target <= window_start + ((window_length - 8'd1) >> 1);
                  else if (any_length != 0 || clean) begin
                    flags[FLAG_WINDOW_CUT] <= 1'b1;
                    if (clean && length > any_length)
                      dqs_target <= start + ((length - 8'd1) >> 1);
                    else
                      dqs_target <= any_start + ((any_length - 8'd1) >> 1);
                  end else begin
                    flags[FLAG_NO_WINDOW] <= 1'b1;
                    dqs_target <= coarse_code;
                  end
                  state       <= ALIGN;
                  entry       <= 1'b1;
                  phase       <= MOVE;
                  clean_words <= '0;
                  step_timer  <= '0;
                  step_words  <= '0;
                end else begin
                  dqs_target <= dqs_target + 8'd1;
                  phase      <= MOVE;
                end
              end
            end

          // Word alignment against the known PRBS phase of each DQ
          ALIGN:
            if (entry) begin
              phase       <= MOVE;
              clean_words <= '0;
            end else
              case (phase)
                MOVE:
                  if (capture) begin
                    phase          <= SEARCH;
                    search_step    <= '0;
                    for (int k = 0; k < 7; k++) search_lfsr[6-k] <= word_data[0][9+k];
                    seed_lfsr      <= PRBS_SEED;
                    zero_found     <= 1'b0;
                    sequence_index <= '0;
                  end else if (sample)
                    clean_words <= any_error ? 3'd0 : clean_words + 3'd1;
                // DQ 0 against the sequence from its seed gives the absolute index
                SEARCH: begin
                  search_lfsr <= {search_lfsr[5:0], search_lfsr[6] ^ search_lfsr[5]};
                  seed_lfsr   <= {seed_lfsr[5:0], seed_lfsr[6] ^ seed_lfsr[5]};
                  if (!zero_found && seed_lfsr == window[0]) begin
                    zero_found <= 1'b1;
                    zero_step  <= search_step;
                  end
                  search_step <= search_step + 7'd1;
                  if (search_step == 7'(PRBS_LENGTH - 1)) phase <= FINISH;
                end
                default: begin
                  if (latency_load) begin
                    sequence_index <= wrap127({1'b0, sequence_next} + {1'b0, tau_min});
                    sequence_valid <= 1'b1;
                  end else
                    flags[FLAG_ALIGN_FAIL] <= 1'b1;
                  state      <= state_t'(realign ? VERIFY : READAPT);
                  realign    <= 1'b0;
                  entry      <= 1'b1;
                  phase      <= MOVE;
                  step_timer <= '0;
                  step_words <= '0;
                end
              endcase

          // Verify: PRBS error-free over the set number of words
          VERIFY:
            if (entry) begin
              verify_count <= '0;
              verify_bad   <= 1'b0;
            end else if (sample) begin
              verify_count <= verify_count + 12'd1;
              if (any_error) verify_bad <= 1'b1;
              if (verify_count == verify_set - 12'd1) begin
                if (verify_bad || any_error) flags[FLAG_VERIFY_ERRORS] <= 1'b1;
                state <= DONE;
              end
            end

          default: ;
        endcase
    end

  assign train_done = state == DONE;
  assign cal        = state == OFFSET;

  // ----------------------------------------------------------------------------
  // Discard after every code write
  // ----------------------------------------------------------------------------

  // Samples are dropped for discard_set word clocks after any DAC or DQS code
  // change: the round trip of deser4, pairing, FIFO and read, plus settling.
  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n)     discard <= '0;
    else if (code_write) discard <= discard_set;
    else if (discard != 0) discard <= discard - 4'd1;

  // ----------------------------------------------------------------------------
  // DQS thermometer, one step per word clock
  // ----------------------------------------------------------------------------

  assign dqs_step = walking;

  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n)                    dqs_position <= '0;
    else if (dqs_position < dqs_target) dqs_position <= dqs_position + 8'd1;
    else if (dqs_position > dqs_target) dqs_position <= dqs_position - 8'd1;

  always_ff @(posedge word_clk)
    if (initialising)                   dqs_code <= '0;
    else if (dqs_position < dqs_target) dqs_code <= {dqs_code[158:0], 1'b1};
    else if (dqs_position > dqs_target) dqs_code <= {1'b0, dqs_code[159:1]};

  // ----------------------------------------------------------------------------
  // Per-DQ logic
  // ----------------------------------------------------------------------------

  logic [5:0]        trim      [ENGINES];
  logic [5:0]        trial     [ENGINES];
  logic [8:0]        error_code [ENGINES];
  logic [8:0]        shared_error_code;
  logic signed [8:0] level     [ENGINES][8];
  logic [8:0]        code      [ENGINES][4];
  logic [3:0]        count     [ENGINES];
  logic signed [3:0] vote      [ENGINES];
  logic [15:0]       errors    [DQ];
  logic [3:0]        latency   [DQ];
  logic signed [7:0] distance  [DQ];
  logic signed [7:0] least_distance;

  for (genvar i = 0; i < DQ; i++) begin : g_dq
    logic [15:0] previous;
    logic [31:0] stream;
    logic [15:0] check;

    assign stream = {word_data[i], previous};

    // Rotated word out
    always_ff @(posedge word_clk)
      if (initialising)
        rx_word[16*i +: 16] <= '0;
      else if (read)
        rx_word[16*i +: 16] <= 16'(stream[31:1] >> ~latency[i]);

    always_ff @(posedge word_clk)
      if (read) previous <= word_data[i];

    // Self-synchronising PRBS7 check, with runs PRBS7 never has
    logic [31:0] zeros2;
    logic [31:0] zeros4;
    logic [31:0] ones2;
    logic [31:0] ones4;

    always_comb begin
      zeros2 = '0;
      zeros4 = '0;
      ones2  = '0;
      ones4  = '0;
      for (int k = 9; k < 32; k++) begin
        zeros2[k] = !stream[k] && !stream[k-1];
        ones2[k]  = stream[k] && stream[k-1];
      end
      for (int k = 11; k < 32; k++) begin
        zeros4[k] = zeros2[k] && zeros2[k-2];
        ones4[k]  = ones2[k] && ones2[k-2];
      end
      for (int q = 0; q < 16; q++)
        check[q] = (stream[16+q] ^ stream[16+q-7] ^ stream[16+q-6])
                 | (zeros4[16+q] && zeros2[16+q-4] && !stream[16+q-6])
                 | (ones4[16+q] && ones4[16+q-4]);
    end

    assign word_error[i]  = |check;
    assign check_count[i] = count16(check);

    always_ff @(posedge word_clk)
      if (initialising)
        errors[i] <= '0;
      else if (errors_clear)
        errors[i] <= '0;
      else if (sample && (state == VERIFY || state == DONE)) begin
        logic [16:0] total;
        total = {1'b0, errors[i]} + {12'd0, count16(check)};
        errors[i] <= total[16] ? 16'hffff : total[15:0];
      end

    // ------------------------------------------------------------------------
    // Sample engines, one per phase
    // ------------------------------------------------------------------------

    for (genvar p = 0; p < 2; p++) begin : g_phase
      localparam int E = 2 * i + p;

      logic [7:0] match;
      logic [7:0] value;

      // A level sample votes only where the PRBS check passes on its d, a and b. A decision
      // error would otherwise file it under the wrong pattern: while a threshold still sits
      // inside the spread of its zeros, many of them are decided as ones, and sign-sign LMS
      // can then settle the pattern's one level among those zeros.
      logic [7:0] checked;

      always_comb begin
        checked = '0;
        for (int j = 4; j < 8; j++) checked[j] = check[2*j + p - 2 +: 3] == 3'b000;
      end

      // Samples of this phase and their (d, a, b) pattern
      always_comb
        for (int j = 0; j < 8; j++) begin
          logic d;
          logic a;
          logic b;
          d = stream[16 + 2*j + p];
          a = stream[15 + 2*j + p];
          b = stream[14 + 2*j + p];
          if (state == OFFSET && slot == 4'd8) begin
            match[j] = j >= 4;
            value[j] = j >= 4 && word_err[i][(2*j + p) % 8];
          end else if (state == OFFSET) begin
            match[j] = slot_phase == 1'(p) && a == slot_a && b == slot_b;
            value[j] = d;
          end else begin
            match[j] = checked[j] && d == level_d && a == level_a && b == level_b;
            value[j] = j >= 4 && word_err[i][(2*j + p) % 8];
          end
        end

      always_ff @(posedge word_clk)
        if (initialising) begin
          count[E] <= '0;
          vote[E]  <= '0;
        end else if (accumulate_clear) begin
          count[E] <= '0;
          vote[E]  <= '0;
        end else if (sample && !updating && |match) begin
          logic pick;
          pick = 1'b0;
          for (int j = 0; j < 8; j++)
            if (match[j]) pick = value[j];
          if (count[E] != 4'hf) count[E] <= count[E] + 4'd1;
          if (pick && vote[E] != 4'sd7)        vote[E] <= vote[E] + 4'sd1;
          else if (!pick && vote[E] != -4'sd8) vote[E] <= vote[E] - 4'sd1;
        end

      assign engine_ready_offset[E] = count[E] >= 4'(OFFSET_VOTES);
      assign engine_ready_level[E]  = count[E] != 0;

      // Offset trim of the error slicer, held in offset binary. Until the last
      // slot the same register is the successive-approximation register of
      // this phase's data slicers, whose trims end up in their codes.
      logic [5:0] trim_next;

      always_comb begin
        trial[E] = trim[E];
        trial[E][sar_bit] = vote[E] >= 0;
        if (sar_bit != 0) trial[E][sar_bit - 3'd1] = 1'b1;
        if (offset_begin)
          trim_next = 6'b100000;
        else if (sar_decide && (slot == 4'd8 || slot_phase == 1'(p)))
          trim_next = slot != 4'd8 && sar_bit == 0 ? 6'b100000 : trial[E];
        else
          trim_next = trim[E];
      end

      always_ff @(posedge word_clk)
        if (initialising) trim[E] <= 6'b100000;
        else             trim[E] <= trim_next;

      always_ff @(posedge word_clk)
        if (initialising || offset_begin || sar_decide)
          error_code[E] <= trim_code(trim_next);
        else if ((lms_write || refresh_write) && update_engine == ENGINE_BITS'(E))
          error_code[E] <= shared_error_code;
        else if (host_code && reg_addr[2] && read_engine == ENGINE_BITS'(E))
          error_code[E] <= reg_wdata[8:0];

      assign dac_code[9*(5*E+4) +: 9] = error_code[E];

      // Slicers not under trim are parked at full scale: the other phase holds
      // a and this phase holds b, so sel_mux keeps selecting the trimmed one.
      for (genvar s = 0; s < 4; s++) begin : g_data_code
        logic [8:0] drive;
        always_comb
          if (state == OFFSET && slot != 4'd8 && !(slot_phase == 1'(p) && slot_slicer == 2'(s)))
            drive = (slot_phase != 1'(p) ? slot_a : slot_b) ? 9'h1ff : 9'h0ff;
          else
            drive = code[E][s];
        assign dac_code[9*(5*E+s) +: 9] = drive;
      end

    end

    // ------------------------------------------------------------------------
    // Word alignment
    // ------------------------------------------------------------------------

    // The window holds the last seven bits, oldest in the top bit. The search
    // starts from the window of DQ 0 and compares each window with the search
    // state advanced by that DQ's PRBS phase, so the step of the match is how
    // many UI DQ i runs ahead of DQ 0 (mod 127).
    logic match_now;
    assign match_now = compare && !found[i] && window[i] == prbs_advance(search_lfsr, prbs_phase(i));

    always_ff @(posedge word_clk or negedge rst_word_n)
      if (!rst_word_n)    found[i] <= 1'b0;
      else if (capture)   found[i] <= 1'b0;
      else if (match_now) found[i] <= 1'b1;

    always_ff @(posedge word_clk)
      if (initialising)
        window[i] <= '0;
      else if (capture)
        for (int k = 0; k < 7; k++) window[i][6-k] <= word_data[i][9+k];
      else if (match_now && i != 0)
        window[i] <= search_step;

    assign distance[i] = i == 0 ? 8'sd0 : window[i][6] ? 8'(window[i]) - 8'sd127 : 8'(window[i]);

    always_ff @(posedge word_clk)
      if (initialising)       latency[i] <= '0;
      else if (start_pulse)  latency[i] <= '0;
      else if (latency_load) latency[i] <= 4'(distance[i] - least_distance);
  end

  // Every rotation must fit in one word
  always_comb begin
    least_distance = distance[0];
    for (int i = 1; i < DQ; i++)
      if (distance[i] < least_distance) least_distance = distance[i];
    for (int i = 0; i < DQ; i++) begin
      logic signed [7:0] rotation;
      rotation     = distance[i] - least_distance;
      spread_ok[i] = rotation <= 8'sd15;
    end
    tau_min = wrap127(8'(9'({2'b00, zero_step}) + 9'(least_distance) + 9'd118));
  end

  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n) rx_valid <= 1'b0;
    else             rx_valid <= read;

  // ----------------------------------------------------------------------------
  // Sign-sign LMS, one engine per word clock
  // ----------------------------------------------------------------------------

  logic [2:0]         gear    [ENGINES];
  logic [1:0]         dithers [ENGINES];
  logic [2:0]         updates [ENGINES];
  logic [ENGINES-1:0] direction;
  logic [ENGINES-1:0] has_direction;
  logic [ENGINES-1:0] done;

  logic signed [3:0]  lms_vote;
  logic signed [8:0]  engine_levels [8];
  logic signed [8:0]  active;
  logic signed [8:0]  partner;
  logic [8:0]         pair_code;
  logic               up;
  logic               reversal;
  logic [2:0]         gear_next;
  logic signed [9:0]  moved;
  logic signed [8:0]  level_next;
  logic [2:0]         updates_next;
  logic [1:0]         dithers_next;
  logic signed [8:0]  threshold_old;
  logic signed [8:0]  threshold_new;
  logic signed [10:0] code_next;
  logic               in_reach;

  assign engine_done = done;

  // Each threshold follows the clamped midpoint of its two levels. Its data
  // slicer code holds trim plus threshold and moves by the threshold's change,
  // so the trim needs no register of its own.
  always_comb begin
    lms_vote      = vote[update_engine];
    for (int n = 0; n < 8; n++) engine_levels[n] = level[update_engine][n];
    active        = engine_levels[level_index];
    partner       = engine_levels[level_index ^ 3'd1];
    pair_code     = code[update_engine][level_index[2:1]];
    up            = lms_vote > 0;
    reversal      = has_direction[update_engine] && up != direction[update_engine];
    gear_next     = reversal && gear[update_engine] != 0 ? gear[update_engine] - 3'd1 : gear[update_engine];
    moved         = up ? 10'(active) + (10'sd1 <<< gear_next) : 10'(active) - (10'sd1 <<< gear_next);
    level_next    = moved > 10'sd255 ? 9'sd255 : moved < -10'sd255 ? -9'sd255 : 9'(moved);
    updates_next  = gear_next == 0 && updates[update_engine] != 3'd7 ? updates[update_engine] + 3'd1
                                                                     : updates[update_engine];
    dithers_next  = reversal && gear[update_engine] == 0 && dithers[update_engine] != 2'd3
                    ? dithers[update_engine] + 2'd1 : dithers[update_engine];
    threshold_old = clamp(midpoint(active, partner), clamp_active);
    threshold_new = clamp(midpoint(level_next, partner), clamp_active);
    code_next     = 11'(signed_code(pair_code)) + 11'(threshold_new) - 11'(threshold_old);
    // In the first pass a d = 1 level is trained before its partner, so its
    // threshold is judged only once the d = 0 level has settled too.
    in_reach      = midpoint(level_next, partner) == threshold_new || (state == ADAPT && level_d);
    shared_error_code = sign_magnitude(11'(trim_value(trim[update_engine]))
                                       + 11'(refreshing ? active : level_next));
  end

  assign lms_write     = updating && !refreshing && !done[update_engine] && lms_vote != 0;
  assign refresh_write = updating && refreshing;

  // A threshold held at the clamp never counts as settled
  always_ff @(posedge word_clk)
    if (initialising) begin
      for (int e = 0; e < ENGINES; e++) begin
        gear[e]    <= '0;
        dithers[e] <= '0;
        updates[e] <= '0;
      end
      direction     <= '0;
      has_direction <= '0;
      done          <= '0;
    end else if (level_begin) begin
      for (int e = 0; e < ENGINES; e++) begin
        gear[e]    <= state == ADAPT ? 3'(GEAR_ADAPT) : 3'(GEAR_READAPT);
        dithers[e] <= '0;
        updates[e] <= '0;
      end
      has_direction <= '0;
      done          <= '0;
    end else if (lms_write) begin
      gear[update_engine]          <= gear_next;
      dithers[update_engine]       <= dithers_next;
      updates[update_engine]       <= updates_next;
      direction[update_engine]     <= up;
      has_direction[update_engine] <= 1'b1;
      done[update_engine]          <= gear_next == 0 && updates_next >= 3'(MIN_UPDATES)
                                      && dithers_next >= 2'(MIN_DITHERS) && in_reach;
    end

  // Levels, n = 2 (2a + b) + d, and data slicer codes. They are loaded while
  // reset is held and at every training start, and take no reset of their own
  // so that each bit is a plain enable flip-flop on a shared write bus.
  always_ff @(posedge word_clk)
    if (initialising || offset_begin) begin
      for (int e = 0; e < ENGINES; e++) begin
        for (int n = 0; n < 8; n++) level[e][n] <= n % 2 == 1 ? 9'(LEVEL_START) : -9'(LEVEL_START);
        for (int k = 0; k < 4; k++) code[e][k] <= '0;
      end
    end else if (sar_decide && slot != 4'd8) begin
      for (int e = 0; e < ENGINES; e++)
        if (e % 2 == int'(slot_phase)) code[e][slot_slicer] <= trim_code(trial[e]);
    end else if (lms_write) begin
      level[update_engine][level_index]     <= level_next;
      code[update_engine][level_index[2:1]] <= sign_magnitude(code_next);
    end else if (host_code && !reg_addr[2])
      code[read_engine][reg_addr[1:0]] <= reg_wdata[8:0];

  // ----------------------------------------------------------------------------
  // Register read
  // ----------------------------------------------------------------------------

  logic signed [8:0]  read_level     [8];
  logic [8:0]         read_code      [4];
  logic signed [8:0]  read_threshold [4];
  logic signed [10:0] hadamard       [4];

  assign read_dq     = reg_addr[6:4];
  assign read_phase  = reg_addr[3];
  assign read_item   = reg_addr[2:0];
  assign read_engine = ENGINE_BITS'({read_dq, read_phase});

  always_comb begin
    for (int n = 0; n < 8; n++) read_level[n] = level[read_engine][n];
    for (int k = 0; k < 4; k++) read_code[k] = code[read_engine][k];
    for (int s = 0; s < 4; s++)
      read_threshold[s] = clamp(midpoint(read_level[2*s+1], read_level[2*s]), clamp_active);
    hadamard[0] = 11'(read_threshold[3]) + 11'(read_threshold[2]) + 11'(read_threshold[1]) + 11'(read_threshold[0]);
    hadamard[1] = 11'(read_threshold[3]) + 11'(read_threshold[2]) - 11'(read_threshold[1]) - 11'(read_threshold[0]);
    hadamard[2] = 11'(read_threshold[3]) - 11'(read_threshold[2]) + 11'(read_threshold[1]) - 11'(read_threshold[0]);
    hadamard[3] = 11'(read_threshold[3]) - 11'(read_threshold[2]) - 11'(read_threshold[1]) + 11'(read_threshold[0]);
  end

  always_comb begin
    reg_rdata = '0;
    if (reg_addr[9:5] == REG_STATUS[9:5])
      case (reg_addr)
        REG_STATUS:   reg_rdata = {26'd0, sequence_valid, train_done, state};
        REG_FLAGS:    reg_rdata = {17'd0, flags};
        REG_CLAMP:    reg_rdata = {25'd0, clamp_limit};
        REG_DISCARD:  reg_rdata = {28'd0, discard_set};
        REG_DWELL:    reg_rdata = {26'd0, dwell_set};
        REG_VERIFY:   reg_rdata = {20'd0, verify_set};
        REG_DQS:      reg_rdata = {24'd0, dqs_position};
        REG_CYCLES:   reg_rdata = {16'd0, global_timer};
        REG_SEQUENCE: reg_rdata = {24'd0, sequence_valid, sequence_index};
        REG_WORDS:    reg_rdata = {16'd0, step_words};
        default:
          if (reg_addr[9:3] == REG_ERRORS[9:3] && int'(reg_addr[2:0]) < DQ)
            reg_rdata = {16'd0, errors[reg_addr[2:0]]};
          else if (reg_addr[9:3] == REG_LATENCY[9:3] && int'(reg_addr[2:0]) < DQ)
            reg_rdata = {28'd0, latency[reg_addr[2:0]]};
      endcase
    else if (int'(read_dq) < DQ)
      case (reg_addr[9:7])
        REG_CODE[9:7]:
          if (read_item < 3'd5)
            reg_rdata = {23'd0, read_item[2] ? error_code[read_engine] : read_code[read_item[1:0]]};
        REG_TRIM[9:7]:
          if (read_item < 3'd5)
            reg_rdata = read_item == 3'd4 ? 32'(trim_value(trim[read_engine]))
                      : 32'(signed_code(read_code[read_item[1:0]])
                            - 10'(read_threshold[read_item[1:0]]));
        REG_LEVEL[9:7]:
          reg_rdata = 32'(read_level[read_item]);
        REG_THRESHOLD[9:7]:
          if (!read_item[2])
            reg_rdata = 32'(read_threshold[read_item[1:0]]);
        REG_HADAMARD[9:7]:
          if (!read_item[2])
            reg_rdata = 32'(hadamard[read_item[1:0]]);
        default: ;
      endcase
  end

endmodule
