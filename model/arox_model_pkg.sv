// ==============================================================================
// arox_model_pkg.sv : model parameters, line history and channel equations
// ==============================================================================

package arox_model_pkg;

  timeunit 1ps;
  timeprecision 1fs;

  localparam int MAX_SAMPLES = 4096;
  localparam int DAC_CODES   = 511;
  localparam int TRAINED_CODES = 160;
  localparam int DQS_CODES   = 161;
  localparam int LINES       = 10;
  localparam int MODEL_DQ    = 8;
  localparam int HISTORY     = 128;

  // ----------------------------------------------------------------------------
  // Parameters of one corner
  // ----------------------------------------------------------------------------

  real rate, ui, step, low, high, ctle_limit, cal_level;
  real dac_settle, noise_sigma, jitter_sigma, sample_delay, deser_delay;

  // Edge responses, in the order of the file
  localparam int RISE = 0, FALL = 1, A_RISE = 2, A_FALL = 3, B_RISE = 4, B_FALL = 5;
  real shapes[6][MAX_SAMPLES];
  int  counts[6];
  real dac_threshold[DAC_CODES];
  real offsets[10];
  real slicer_offset[MODEL_DQ][10];
  real dqs_even[DQS_CODES], dqs_odd[DQS_CODES];
  int  window;
  bit  loaded;

  // Assertion failures of the model, counted so that a case can expect some
  int  assertion_count;

  function automatic void flag(input string text);
    assertion_count++;
    $display("ASSERTION %0t ps: %s", $realtime, text);
  endfunction

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  // A missing, extra or garbled line stops the run, so a wrong file never trains.
  function automatic void bad_file(input string path, input string text);
    $fatal(1, "parameter file %s: %s", path, text);
  endfunction

  function automatic string next_name(input int fd, input string path);
    string name;
    logic [8*8192:1] rest;
    forever begin
      if ($fscanf(fd, " %s", name) != 1) bad_file(path, "ends early");
      if (name.substr(0, 0) != "#") return name;
      void'($fgets(rest, fd));
    end
  endfunction

  function automatic real scalar(input int fd, input string path, input string expected);
    string name;
    real value;
    name = next_name(fd, path);
    if (name != expected) bad_file(path, {"line ", name, " where ", expected, " is expected"});
    if ($fscanf(fd, "%g", value) != 1) bad_file(path, {expected, " has no readable value"});
    return value;
  endfunction

  // Values of an array line go to buffer
  real buffer [MAX_SAMPLES];

  function automatic int array(input int fd, input string path, input string expected, input int limit);
    string name;
    int count;
    name = next_name(fd, path);
    if (name != expected) bad_file(path, {"line ", name, " where ", expected, " is expected"});
    if ($fscanf(fd, "%d", count) != 1) bad_file(path, {expected, " has no count"});
    if (count < 1 || count > limit) bad_file(path, $sformatf("%s count %0d outside 1..%0d", expected, count, limit));
    for (int index = 0; index < count; index++)
      if ($fscanf(fd, "%g", buffer[index]) != 1) bad_file(path, $sformatf("%s value %0d unreadable", expected, index));
    return count;
  endfunction

  function automatic void load(input string path);
    int fd;
    string name;
    fd = $fopen(path, "r");
    if (fd == 0) bad_file(path, "cannot be opened");
    if (scalar(fd, path, "arox_model") != 1.0) bad_file(path, "format is not 1");

    rate = scalar(fd, path, "rate");
    step = scalar(fd, path, "step");
    low  = scalar(fd, path, "low");
    high = scalar(fd, path, "high");
    for (int shape = RISE; shape <= B_FALL; shape++) begin
      counts[shape] = array(fd, path, shape_name(shape), MAX_SAMPLES);
      for (int index = 0; index < counts[shape]; index++) shapes[shape][index] = buffer[index];
    end
    ctle_limit = scalar(fd, path, "ctle_limit");
    cal_level  = scalar(fd, path, "cal_level");
    if (array(fd, path, "dac_threshold", DAC_CODES) != DAC_CODES) bad_file(path, "dac_threshold needs 511 codes");
    foreach (dac_threshold[code]) dac_threshold[code] = buffer[code];
    dac_settle = scalar(fd, path, "dac_settle");
    if (array(fd, path, "offsets", 10) != 10) bad_file(path, "offsets need 10 values");
    foreach (offsets[slicer]) offsets[slicer] = buffer[slicer];
    foreach (slicer_offset[dq, slicer]) slicer_offset[dq][slicer] = offsets[slicer];
    noise_sigma  = scalar(fd, path, "noise_sigma");
    jitter_sigma = scalar(fd, path, "jitter_sigma");
    sample_delay = scalar(fd, path, "sample_delay");
    if (array(fd, path, "dqs_even", DQS_CODES) != DQS_CODES) bad_file(path, "dqs_even needs 161 codes");
    foreach (dqs_even[code]) dqs_even[code] = buffer[code];
    if (array(fd, path, "dqs_odd", DQS_CODES) != DQS_CODES) bad_file(path, "dqs_odd needs 161 codes");
    foreach (dqs_odd[code]) dqs_odd[code] = buffer[code];
    deser_delay = scalar(fd, path, "deser_delay");
    name = next_name(fd, path);
    if (name != "end") bad_file(path, {"line ", name, " where end is expected"});
    $fclose(fd);

    // Figures the equations below rely on
    ui = 1.0 / rate;
    if (!(rate > 0 && step > 0 && high > low && ctle_limit > 0 && dac_settle >= 0 && sample_delay >= 0))
      bad_file(path, "a scalar is out of range");
    if (deser_delay <= 0.1 * ui || deser_delay >= 0.9 * ui)
      bad_file(path, "deser_delay does not fall between the even and odd clock edges");
    // Monotonic over the codes that trims and thresholds reach; full scale only parks a slicer beyond them
    for (int code = 256 - TRAINED_CODES; code <= 255 + TRAINED_CODES; code++)
      if (dac_threshold[code] <= dac_threshold[code - 1]) bad_file(path, "dac_threshold does not rise with the code");
    if (dac_threshold[0] >= dac_threshold[255 - TRAINED_CODES] || dac_threshold[DAC_CODES - 1] <= dac_threshold[255 + TRAINED_CODES])
      bad_file(path, "a full-scale dac_threshold does not lie beyond the trained codes");
    if (abs(settled(RISE) - (high - low)) > 0.01 * (high - low) || abs(settled(FALL) - (low - high)) > 0.01 * (high - low))
      bad_file(path, "an edge response does not settle onto the other level");
    if (abs(settled(A_RISE) + settled(A_FALL)) > 2e-3 || abs(settled(B_RISE) + settled(B_FALL)) > 2e-3)
      bad_file(path, "a crosstalk response leaves a lasting offset");
    // Edges older than the window count at their final value. The window ends where every response
    // has come within 1 uV of its final value, which is far below the noise and saves most of the sum.
    window = 0;
    foreach (counts[shape]) begin
      int moving = 0;
      for (int index = 0; index < counts[shape]; index++)
        if (abs(shapes[shape][index] - settled(shape)) > 1e-6) moving = index + 1;
      if ($rtoi(moving * step / ui) + 2 > window) window = $rtoi(moving * step / ui) + 2;
    end
    // The drivers write 32 bits ahead, and the history must still hold the window behind them
    if (window > HISTORY - 40) bad_file(path, "responses are longer than the line history");
    loaded = 1;
  endfunction

  function automatic string shape_name(input int shape);
    case (shape)
      RISE:    return "rise";
      FALL:    return "fall";
      A_RISE:  return "cross_a_rise";
      A_FALL:  return "cross_a_fall";
      B_RISE:  return "cross_b_rise";
      default: return "cross_b_fall";
    endcase
  endfunction

  function automatic real settled(input int shape);
    return shapes[shape][counts[shape] - 1];
  endfunction

  function automatic real abs(input real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real threshold(input logic [8:0] code);
    int value = code[8] ? -int'(code[7:0]) : int'(code[7:0]);
    return dac_threshold[value + 255];
  endfunction

  // ----------------------------------------------------------------------------
  // Line history
  // ----------------------------------------------------------------------------

  // Line 0 is the outer neighbour below DQ 0, lines 1 to 8 carry DQ 0 to 7, line 9 is the outer
  // neighbour above DQ 7. Bit k of line l leaves its driver at launch[l] + k ui.
  bit     history[LINES][HISTORY];
  int     newest[LINES];
  real    launch[LINES];

  function automatic bit sent(input int line, input int index);
    if (index < 0) return history[line][0];
    return history[line][index & (HISTORY - 1)];
  endfunction

  // ----------------------------------------------------------------------------
  // Channel and CTLE
  // ----------------------------------------------------------------------------

  // Response of one shape at a position counted in steps from its edge
  function automatic real response_at(input int shape, input real position);
    int index;
    if (position <= 0) return 0.0;
    index = $rtoi(position);
    if (index >= counts[shape] - 1) return shapes[shape][counts[shape] - 1];
    return shapes[shape][index] + (shapes[shape][index + 1] - shapes[shape][index]) * (position - index);
  endfunction

  // Newest bit of a line launched by time t, and the oldest bit whose edge has settled
  function automatic int launched(input int line, input real t);
    int index = $rtoi($floor((t - launch[line]) / ui));
    return index > newest[line] ? newest[line] : index;
  endfunction

  // Sum over the window's edges of one line at time t, rising edges with shape rising and falling
  // edges with the shape after it. The position of each edge is stepped down by one UI, which
  // saves a division per edge; the sum runs for every sample of every DQ.
  function automatic real edges(input int line, input real t, input int rising, input int first, input int last);
    real value = 0.0;
    real position = (t - launch[line] - first * ui) / step;
    real per_bit = ui / step;
    bit  previous = sent(line, first);
    for (int index = first + 1; index <= last; index++) begin
      bit now = sent(line, index);
      position -= per_bit;
      if (index > 0 && now != previous) value += response_at(now ? rising : rising + 1, position);
      previous = now;
    end
    return value;
  endfunction

  // v(t) = L(b_m) + sum over k > m of [b_k != b_k-1] s_bk(t - t_k), with s the rising or falling edge
  function automatic real victim(input int line, input real t);
    int last = launched(line, t);
    int first = last - window;
    return (sent(line, first) ? high : low) + edges(line, t, RISE, first, last);
  endfunction

  // Far-end crosstalk of one neighbour; a rising and a falling edge cancel once settled
  function automatic real crosstalk(input int line, input real t, input bit upper);
    int last = launched(line, t);
    int first = last - window;
    int rising = upper ? B_RISE : A_RISE;
    return (sent(line, first) ? settled(rising) : 0.0) + edges(line, t, rising, first, last);
  endfunction

  // CTLE output of one DQ at time t; cal ties the input to vref
  function automatic real ctle_output(input int dq, input real t, input bit cal);
    real value;
    if (cal) return cal_level;
    value = victim(dq + 1, t) + crosstalk(dq, t, 0) + crosstalk(dq + 2, t, 1);
    if (value > ctle_limit) return ctle_limit;
    if (value < -ctle_limit) return -ctle_limit;
    return value;
  endfunction

  // ----------------------------------------------------------------------------
  // Seeded normal numbers
  // ----------------------------------------------------------------------------

  // xorshift64, the same sequence in every simulator. The state is passed by value because Verilator
  // lost the updates of inout array elements inside forked tasks.
  function automatic longint unsigned xorshift(input longint unsigned state);
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return state;
  endfunction

  function automatic real uniform(input longint unsigned state);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

endpackage
