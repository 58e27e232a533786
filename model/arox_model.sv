// ==============================================================================
// arox_model.sv : real-number model of the byte's analog front end
// ==============================================================================

// ------------------------------------------------------------------------------
// pod_driver : one line's bit stream
// ------------------------------------------------------------------------------

// Bits are written 32 UI ahead of their launch, so the driver wakes once every 32 UI.
module pod_driver #(parameter int LINE = 1, parameter int ORDER = 7, parameter int SEED = 1) (
  input logic [1:0] stuck,        // 0 PRBS, 1 low, 2 high
  input int         phase,
  input real        skew
);
  timeunit 1ps;
  timeprecision 1fs;
  import arox_model_pkg::*;

  localparam int AHEAD = 32;

  logic [ORDER-1:0] state;
  int               index;

  // Taps of x^7 + x^6 + 1, x^9 + x^5 + 1 and x^11 + x^9 + 1
  function automatic logic [ORDER-1:0] advance(input logic [ORDER-1:0] value);
    logic [10:0] wide = 11'(value);
    logic        feedback;
    case (ORDER)
      9:       feedback = wide[8] ^ wide[4];
      11:      feedback = wide[10] ^ wide[8];
      default: feedback = wide[6] ^ wide[5];
    endcase
    return {value[ORDER-2:0], feedback};
  endfunction

  initial begin
    wait (loaded);
    launch[LINE] = skew;
    state = ORDER'(SEED);
    repeat (phase) state = advance(state);
    index = 0;
    forever begin
      for (int count = 0; count < AHEAD; count++) begin
        history[LINE][index & (HISTORY - 1)] = stuck == 2'd1 ? 1'b0 : stuck == 2'd2 ? 1'b1 : state[ORDER-1];
        newest[LINE] = index;
        state = advance(state);
        index++;
      end
      #((launch[LINE] + (index - AHEAD) * ui) * 1e12 - $realtime);
    end
  end
endmodule

// ------------------------------------------------------------------------------
// dqs_path : DQS driver, dqs_rx, DELAY_LINE and clock_buffer phases
// ------------------------------------------------------------------------------

// Edges are launched at skew + m ui (even m rising) and reach clk_even and clk_odd after the delay of
// the code that is set at launch.
module dqs_path (
  input  logic         word_clk,
  input  logic         rst_n,
  input  logic [159:0] dqs_code,
  input  real          skew,
  input  real          stop_at,     // no edge launched after this time (s), 0 for never
  input  real          extra_at,    // one extra pulse after this time (s), 0 for none
  output logic         clk_even,
  output logic         clk_odd
);
  timeunit 1ps;
  timeprecision 1fs;
  import arox_model_pkg::*;

  int  code, code_at_clock;
  bit  last_even;
  bit  extra_done;

  // Code of a thermometer word
  always @(dqs_code) begin
    code = $countones(dqs_code);
    if (rst_n && dqs_code != (160'(1) << code) - 160'(1))
      flag($sformatf("dqs_code %h is not a thermometer code", dqs_code));
  end

  always @(posedge word_clk) begin
    if (rst_n && (code > code_at_clock + 1 || code < code_at_clock - 1))
      flag($sformatf("dqs_code moved from %0d to %0d in one word clock", code_at_clock, code));
    code_at_clock <= code;
  end

  // Edges in flight through the delay line, oldest first. One process serves them, because a
  // forked process for every edge cost more than the rest of the model.
  localparam int FLIGHT = 64;

  real arrival [FLIGHT];
  bit  rising_edge [FLIGHT];
  int  head = 0, tail = 0;

  function automatic void launch_edge(input bit rising, input real t);
    arrival[tail & (FLIGHT - 1)] = t + (rising ? dqs_even[code] : dqs_odd[code]);
    rising_edge[tail & (FLIGHT - 1)] = rising;
    tail++;
  endfunction

  task automatic arrive_until(input real limit);
    while (head != tail && arrival[head & (FLIGHT - 1)] <= limit) begin
      if (arrival[head & (FLIGHT - 1)] * 1e12 < $realtime)
        flag("a strobe edge reaches the clocks before the one launched ahead of it");
      else
        #(arrival[head & (FLIGHT - 1)] * 1e12 - $realtime);
      if (rising_edge[head & (FLIGHT - 1)]) begin
        clk_odd = 1'b0;
        clk_even = 1'b1;
      end else begin
        clk_even = 1'b0;
        clk_odd = 1'b1;
      end
      head++;
    end
  endtask

  // The extra pulse goes into the low half of a strobe period, as a noise edge on an idle strobe would
  initial begin
    longint index;
    int     extra_state;
    real    next, extra_time;
    bit     rising;
    index = 0;
    extra_state = 0;
    clk_even = 1'b0;
    clk_odd = 1'b0;
    wait (loaded);
    forever begin
      if (extra_state == 1) begin
        next = extra_time;
        rising = 1;
      end else if (extra_state == 2) begin
        next = extra_time + 0.3 * ui;
        rising = 0;
      end else begin
        next = skew + index * ui;
        rising = (index & 1) == 0;
      end
      if (stop_at > 0 && next >= stop_at && extra_state == 0) begin
        arrive_until(1.0);
        wait (0);
      end
      arrive_until(next);
      #(next * 1e12 - $realtime);
      launch_edge(rising, next);
      if (extra_state != 0)
        extra_state = extra_state == 1 ? 2 : 0;
      else begin
        if (!rising && extra_at > 0 && !extra_done && next >= extra_at) begin
          extra_done = 1;
          extra_state = 1;
          extra_time = next + 0.3 * ui;
        end
        index++;
      end
    end
  end

  // Clocks in order: the two phases alternate
  always @(posedge clk_even) begin
    if (last_even && loaded) flag("clk_even rose twice without clk_odd between");
    last_even = 1;
  end

  always @(posedge clk_odd) begin
    if (!last_even && loaded) flag("clk_odd rose twice without clk_even between");
    last_even = 0;
  end
endmodule

// ------------------------------------------------------------------------------
// divider : divide-by-4 deser clock with reset
// ------------------------------------------------------------------------------

// The reset is taken on clk_odd; lag adds whole strobe periods to its release, as a
// late release from the word clock would. deser_clk follows clk_odd by deser_delay, which is
// shorter than a strobe period, so the block can wait for it in line.
module divider (
  input  logic clk_even,
  input  logic clk_odd,
  input  logic div_reset,
  input  int   lag,
  output logic deser_clk
);
  timeunit 1ps;
  timeprecision 1fs;
  import arox_model_pkg::*;

  logic [7:0] held;
  int         count;

  initial deser_clk = 1'b0;

  always @(posedge clk_odd) begin
    held = {held[6:0], div_reset};
    if (held[lag]) count = 0;
    else begin
      count = (count + 1) & 3;
      if (count == 1 || count == 3) begin
        #(deser_delay * 1e12);
        deser_clk = count == 1;
      end
    end
  end

  always @(posedge deser_clk)
    if (!(clk_odd && !clk_even)) flag("deser_clk rose outside the high phase of clk_odd");
endmodule

// ------------------------------------------------------------------------------
// rx_phase : CTLE outputs, summers, five slicers and sel_mux of one phase
// ------------------------------------------------------------------------------

// One block serves the phase of every DQ, so the simulator holds one copy of the channel sum. The CTLE
// output is evaluated only at each sampling instant, sample_delay after the clock edge plus the jitter.
// A slicer decides 1 when its input plus its offset and noise exceeds its threshold.
module rx_phase #(parameter int DQ = 8, parameter int PHASE = 0) (
  input  logic           clk,
  input  logic           cal,
  input  logic [DQ*45-1:0] codes,      // per DQ: s00, s01, s10, s11, err, 9 bits each
  input  logic [DQ-1:0]  dother,       // other phase's held decisions, d(k-1)
  output logic [DQ-1:0]  d,
  output logic [DQ-1:0]  e,
  output real            level [DQ],     // CTLE output at the last sample
  output real            selected [DQ],  // threshold of the selected slicer at that sample
  output real            instant [DQ]    // time of that sample (s)
);
  timeunit 1ps;
  timeprecision 1fs;
  import arox_model_pkg::*;

  logic [8:0]       code_now [DQ][5];
  logic [8:0]       code_old [DQ][5];
  real              written  [DQ][5];
  longint unsigned  random [DQ];
  real              spare [DQ];
  bit               has_spare [DQ];

  // Seed 0 keeps the generator of every earlier run
  initial begin
    longint unsigned seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 0;
    d = '0;
    e = '0;
    for (int dq = 0; dq < DQ; dq++) begin
      for (int slicer = 0; slicer < 5; slicer++) begin
        code_now[dq][slicer] = '0;
        code_old[dq][slicer] = '0;
        written[dq][slicer] = -1.0;
      end
      random[dq] = 64'h9E3779B97F4A7C15 ^ (64'(dq) << 32) ^ (64'(PHASE) << 16) ^ (seed * 64'hD1B54A32D192ED03);
      if (random[dq] == 0) random[dq] = 64'h9E3779B97F4A7C15;
      has_spare[dq] = 0;
    end
  end

  // Box-Muller gives two normal numbers a draw; the second is kept for the next call
  function automatic real normal(input int dq);
    real radius, angle;
    if (has_spare[dq]) begin
      has_spare[dq] = 0;
      return spare[dq];
    end
    random[dq] = xorshift(random[dq]);
    radius = $sqrt(-2.0 * $ln(uniform(random[dq])));
    random[dq] = xorshift(random[dq]);
    angle = 6.283185307179586 * uniform(random[dq]);
    spare[dq] = radius * $sin(angle);
    has_spare[dq] = 1;
    return radius * $cos(angle);
  endfunction

  // Code that a slicer's DAC shows: the old one until it has settled
  function automatic logic [8:0] code_at(input int dq, input int slicer, input real t);
    return t < written[dq][slicer] + dac_settle ? code_old[dq][slicer] : code_now[dq][slicer];
  endfunction

  always @(codes) begin
    real now;
    now = $realtime * 1e-12;
    for (int dq = 0; dq < DQ; dq++)
      for (int slicer = 0; slicer < 5; slicer++)
        if (codes[45*dq + 9*slicer +: 9] != code_now[dq][slicer]) begin
          code_old[dq][slicer] = code_at(dq, slicer, now);
          code_now[dq][slicer] = codes[45*dq + 9*slicer +: 9];
          written[dq][slicer] = now;
          if (loaded && !cal && abs(threshold(code_now[dq][slicer])) > ctle_limit + 0.1)
            flag($sformatf("DQ %0d phase %0d slicer %0d code %h beyond the CTLE range", dq, PHASE, slicer,
                           code_now[dq][slicer]));
        end
  end

  // The sample is taken ahead of its instant, at the clock edge itself: the drivers write their bits
  // 32 UI early, and nothing reads d or e before the instant has passed. Only the selected slicer and
  // the error slicer are evaluated, because the others are not seen.
  always @(posedge clk) if (loaded)
    for (int dq = 0; dq < DQ; dq++) begin
      real        t, value;
      int         pick;
      logic [8:0] code;
      t = $realtime * 1e-12 + sample_delay + jitter_sigma * normal(dq);
      value = ctle_output(dq, t, cal);
      pick = 2 * int'(dother[dq]) + int'(d[dq]);
      level[dq] = value;
      instant[dq] = t;
      selected[dq] = threshold(code_at(dq, pick, t));
      d[dq] = value + slicer_offset[dq][5 * PHASE + pick] + noise_sigma * normal(dq) > selected[dq];
      e[dq] = value + slicer_offset[dq][5 * PHASE + 4] + noise_sigma * normal(dq) > threshold(code_at(dq, 4, t));
    end
endmodule

// ------------------------------------------------------------------------------
// deser4 : 1:4 deserialiser of data and error
// ------------------------------------------------------------------------------

// Bits are captured on the rising clock, half a UI after sel_mux closed on them; bit 0 of a word is
// the oldest.
module deser4 (
  input  logic       clk,
  input  logic       deser_clk,
  input  logic       d,
  input  logic       e,
  output logic [3:0] data,
  output logic [3:0] err
);
  timeunit 1ps;
  timeprecision 1fs;

  logic [3:0] data_shift = '0, err_shift = '0;
  logic       d_held = 1'b0, e_held = 1'b0;

  initial begin
    data = '0;
    err = '0;
  end

  // The model's d and e change at the rising clock itself, so the values held since the fall are taken
  always @(negedge clk) begin
    d_held = d;
    e_held = e;
  end

  always @(posedge clk) begin
    data_shift <= {d_held, data_shift[3:1]};
    err_shift <= {e_held, err_shift[3:1]};
  end

  always @(posedge deser_clk) begin
    data <= data_shift;
    err <= err_shift;
  end
endmodule

// ------------------------------------------------------------------------------
// arox_model : eight DQ, their neighbours and the strobe path
// ------------------------------------------------------------------------------

module arox_model #(parameter int DQ = 8) (
  input  logic            word_clk,
  input  logic            rst_n,
  input  logic            div_reset,
  input  logic            cal,
  input  logic [DQ*90-1:0] dac_code,
  input  logic [159:0]    dqs_code,
  output logic [DQ-1:0]   deser_clk,
  output logic [DQ*4-1:0] even_data,
  output logic [DQ*4-1:0] odd_data,
  output logic [DQ*4-1:0] even_err,
  output logic [DQ*4-1:0] odd_err,
  input  logic [1:0]      stuck [DQ],
  input  int              lag [DQ],
  input  logic            same_phase,      // every DQ on the phase of DQ 0
  input  real             dq_skew,
  input  real             dqs_skew,
  input  real             dqs_stop_at,
  input  real             dqs_extra_at,
  output real             level [DQ][2],
  output real             selected [DQ][2],
  output real             instant [DQ][2]
);
  timeunit 1ps;
  timeprecision 1fs;
  import arox_model_pkg::*;

  logic clk_even, clk_odd;

  dqs_path strobe (.word_clk, .rst_n, .dqs_code, .skew(dqs_skew), .stop_at(dqs_stop_at),
                   .extra_at(dqs_extra_at), .clk_even, .clk_odd);

  // Outer neighbours as in the lane bench
  pod_driver #(.LINE(0), .ORDER(9), .SEED('h1A5)) below (.stuck(2'd0), .phase(0), .skew(dq_skew));
  pod_driver #(.LINE(DQ + 1), .ORDER(11), .SEED('h5C3)) above (.stuck(2'd0), .phase(0), .skew(dq_skew));

  // Assertions on the logic's outputs
  always @(posedge word_clk)
    if (rst_n && loaded && ($isunknown(dac_code) || $isunknown(dqs_code) || $isunknown({cal, div_reset})))
      flag("unknown value on a logic output that drives the model");

  logic [DQ-1:0] d_even, d_odd, e_even, e_odd;
  logic [DQ*45-1:0] codes_even, codes_odd;
  real           level_even [DQ], level_odd [DQ], selected_even [DQ], selected_odd [DQ];
  real           instant_even [DQ], instant_odd [DQ];

  rx_phase #(.DQ(DQ), .PHASE(0)) even (.clk(clk_even), .cal, .codes(codes_even), .dother(d_odd), .d(d_even),
                                       .e(e_even), .level(level_even), .selected(selected_even),
                                       .instant(instant_even));
  rx_phase #(.DQ(DQ), .PHASE(1)) odd (.clk(clk_odd), .cal, .codes(codes_odd), .dother(d_even), .d(d_odd),
                                      .e(e_odd), .level(level_odd), .selected(selected_odd),
                                      .instant(instant_odd));

  for (genvar dq = 0; dq < DQ; dq++) begin : lane
    logic [1:0] stuck_dq;
    int         lag_dq, phase_dq;

    assign stuck_dq = stuck[dq];
    assign lag_dq = lag[dq];
    assign phase_dq = same_phase ? arox_pkg::prbs_phase(0) : arox_pkg::prbs_phase(dq);
    assign codes_even[45*dq +: 45] = dac_code[90*dq +: 45];
    assign codes_odd[45*dq +: 45] = dac_code[90*dq + 45 +: 45];
    assign level[dq][0] = level_even[dq];
    assign level[dq][1] = level_odd[dq];
    assign selected[dq][0] = selected_even[dq];
    assign selected[dq][1] = selected_odd[dq];
    assign instant[dq][0] = instant_even[dq];
    assign instant[dq][1] = instant_odd[dq];

    pod_driver #(.LINE(dq + 1)) driver (.stuck(stuck_dq), .phase(phase_dq), .skew(dq_skew));

    divider divide (.clk_even, .clk_odd, .div_reset, .lag(lag_dq), .deser_clk(deser_clk[dq]));

    deser4 deser_even (.clk(clk_even), .deser_clk(deser_clk[dq]), .d(d_even[dq]), .e(e_even[dq]),
                       .data(even_data[4*dq +: 4]), .err(even_err[4*dq +: 4]));
    deser4 deser_odd (.clk(clk_odd), .deser_clk(deser_clk[dq]), .d(d_odd[dq]), .e(e_odd[dq]),
                      .data(odd_data[4*dq +: 4]), .err(odd_err[4*dq +: 4]));
  end
endmodule
