// ==============================================================================
// arox_pkg.sv : constants shared by the byte-lane logic and its model
// ==============================================================================

package arox_pkg;

  // ----------------------------------------------------------------------------
  // PRBS7 training pattern
  // ----------------------------------------------------------------------------

  // Base sequence P[n]: Fibonacci LFSR x^7 + x^6 + 1 started at PRBS_SEED, output
  // from the top bit of the state, so P[n + 7] = P[n] ^ P[n + 1] (arox.prbs with
  // seed 1). DQ i sends P[(n + prbs_phase(i)) mod 127] as its bit n.
  localparam int         PRBS_LENGTH = 127;
  localparam logic [6:0] PRBS_SEED   = 7'h01;

  // Adjacent DQ sit nine bits apart. A neighbour's last three bits and the
  // victim's three-bit pattern then fall in seven consecutive bits of the
  // sequence, and every one of their 64 combinations occurs once or twice per
  // period.
  localparam int PRBS_SPACING = 9;

  function automatic int prbs_phase(input int dq);
    return (dq * PRBS_SPACING) % PRBS_LENGTH;
  endfunction

  // ----------------------------------------------------------------------------
  // Training time-outs, word clocks
  // ----------------------------------------------------------------------------

  localparam int TIMEOUT_OFFSET  = 4000;
  localparam int TIMEOUT_COARSE  = 3000;
  localparam int TIMEOUT_ADAPT   = 16000;
  localparam int TIMEOUT_CENTRE  = 13000;
  localparam int TIMEOUT_ALIGN   = 1000;
  localparam int TIMEOUT_READAPT = 5000;
  localparam int TIMEOUT_VERIFY  = 4000;
  localparam int TIMEOUT_GLOBAL  = 48000;

  // ----------------------------------------------------------------------------
  // Register addresses
  // ----------------------------------------------------------------------------

  localparam logic [9:0] REG_CONTROL   = 10'h000;
  localparam logic [9:0] REG_STATUS    = 10'h001;
  localparam logic [9:0] REG_FLAGS     = 10'h002;
  localparam logic [9:0] REG_CLAMP     = 10'h003;
  localparam logic [9:0] REG_DISCARD   = 10'h004;
  localparam logic [9:0] REG_DWELL     = 10'h005;
  localparam logic [9:0] REG_VERIFY    = 10'h006;
  localparam logic [9:0] REG_DQS       = 10'h007;
  localparam logic [9:0] REG_CYCLES    = 10'h008;
  localparam logic [9:0] REG_SEQUENCE  = 10'h009;
  localparam logic [9:0] REG_WORDS     = 10'h00a;
  localparam logic [9:0] REG_ERRORS    = 10'h010;   // + DQ
  localparam logic [9:0] REG_LATENCY   = 10'h018;   // + DQ
  localparam logic [9:0] REG_CODE      = 10'h100;   // + 16 DQ + 8 phase + slicer
  localparam logic [9:0] REG_TRIM      = 10'h180;   // + 16 DQ + 8 phase + slicer
  localparam logic [9:0] REG_LEVEL     = 10'h200;   // + 16 DQ + 8 phase + 2 (2a + b) + d
  localparam logic [9:0] REG_THRESHOLD = 10'h280;   // + 16 DQ + 8 phase + 2a + b
  localparam logic [9:0] REG_HADAMARD  = 10'h300;   // + 16 DQ + 8 phase + c0, h1, h2, h12

  // Flag bits
  localparam int FLAG_TIMEOUT_GLOBAL = 7;           // bits 0 to 6: step time-outs in step order
  localparam int FLAG_WINDOW_CUT     = 8;
  localparam int FLAG_NO_WINDOW      = 9;
  localparam int FLAG_ALIGN_FAIL     = 10;
  localparam int FLAG_VERIFY_ERRORS  = 11;
  localparam int FLAG_FIFO_SLIP      = 12;
  localparam int FLAG_WORDS_STOPPED  = 13;
  localparam int FLAG_ERRORS_AFTER   = 14;

endpackage
