// ==============================================================================
// reset_tb.sv : Icarus reset test of arox_byte, unknown outputs
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

  import arox_pkg::*;

  localparam int  DQ          = 8;
  localparam real WORD_PERIOD = 8.0;    // 2 Gb/s
  localparam int  CYCLES      = 600;
  localparam int  OUTPUT_BITS = 1 + 1 + DQ*90 + 160 + 1 + DQ*16 + 1 + 32;

  logic              word_clk = 1'b0;
  logic              rst_n    = 1'b1;
  logic [DQ-1:0]     deser_clk = '0;
  logic [DQ*4-1:0]   even_data = '0;
  logic [DQ*4-1:0]   odd_data  = '0;
  logic [DQ*4-1:0]   even_err  = '0;
  logic [DQ*4-1:0]   odd_err   = '0;
  logic              train_start = 1'b0;
  logic              reg_write   = 1'b0;
  logic [9:0]        reg_addr    = '0;
  logic [31:0]       reg_wdata   = '0;

  logic              div_reset;
  logic              cal;
  logic [DQ*90-1:0]  dac_code;
  logic [159:0]      dqs_code;
  logic              train_done;
  logic [DQ*16-1:0]  rx_word;
  logic              rx_valid;
  logic [31:0]       reg_rdata;

  arox_byte #(.DQ(DQ)) dut (.*);

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------

  integer seed = 17;

  always #(WORD_PERIOD / 2) word_clk = ~word_clk;

  // Each divider starts on its own strobe edge after div_reset falls, so the
  // deser clocks run at twice the word clock with unrelated phases.
  for (genvar i = 0; i < DQ; i++) begin : g_deser
    initial begin
      @(negedge div_reset);
      #(1.3 + 0.17 * i);
      forever #(WORD_PERIOD / 4) deser_clk[i] = ~deser_clk[i];
    end

    // PRBS7 at this DQ's own phase, eight bits per deser clock
    logic [6:0] state = PRBS_SEED;
    initial
      for (int n = 0; n < prbs_phase(i); n++) state = {state[5:0], state[6] ^ state[5]};

    always @(posedge deser_clk[i]) begin
      for (int j = 0; j < 4; j++) begin
        even_data[4*i+j] = state[6];
        state = {state[5:0], state[6] ^ state[5]};
        odd_data[4*i+j] = state[6];
        state = {state[5:0], state[6] ^ state[5]};
      end
      even_err[4*i +: 4] = 4'($random(seed));
      odd_err[4*i +: 4]  = 4'($random(seed));
    end
  end

  // ----------------------------------------------------------------------------
  // Unknown output bits
  // ----------------------------------------------------------------------------

  logic [OUTPUT_BITS-1:0] unknown_mask = '0;
  int                     checks       = 0;

  function automatic logic [OUTPUT_BITS-1:0] outputs_now();
    return {div_reset, cal, dac_code, dqs_code, train_done, rx_word, rx_valid, reg_rdata};
  endfunction

  task automatic check_outputs();
    logic [OUTPUT_BITS-1:0] value;
    value = outputs_now();
    for (int k = 0; k < OUTPUT_BITS; k++)
      if (value[k] === 1'bx || value[k] === 1'bz) unknown_mask[k] = 1'b1;
    checks++;
  endtask

  // Every register address, read back combinationally
  task automatic sweep_registers();
    for (int address = 0; address < 1024; address++) begin
      reg_addr = 10'(address);
      #0.001;
      check_outputs();
    end
    reg_addr = REG_STATUS;
  endtask

  task automatic write_register(input logic [9:0] address, input logic [31:0] value);
    @(negedge word_clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
    reg_addr  = REG_STATUS;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  int unknown_outputs;

  // Outputs are unknown at power-up. Storage without reset is loaded by the
  // word clock while reset is held, so checks start after two word clocks.
  initial begin
    #0.5 rst_n = 1'b0;
    repeat (2) @(posedge word_clk);
    #1.0;
    check_outputs();
    repeat (4) @(negedge word_clk) check_outputs();
    sweep_registers();

    rst_n = 1'b1;
    fork
      begin
        repeat (CYCLES) @(negedge word_clk) check_outputs();
      end
      begin
        write_register(REG_CLAMP, 32'd90);
        write_register(REG_DISCARD, 32'd6);
        write_register(REG_DWELL, 32'd4);
        repeat (40) @(negedge word_clk);
        train_start = 1'b1;
        @(negedge word_clk) train_start = 1'b0;
        repeat (150) @(negedge word_clk);
        sweep_registers();
        write_register(REG_CONTROL, 32'd1);
        repeat (200) @(negedge word_clk);
        sweep_registers();
      end
    join

    // Reset again in mid-training
    rst_n = 1'b0;
    #1.0;
    check_outputs();
    repeat (2) @(posedge word_clk);
    #1.0;
    sweep_registers();

    unknown_outputs = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) unknown_outputs += int'(unknown_mask[k]);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs > 0) begin
      $display("unknown output bits (0 is reg_rdata[0]): %b", unknown_mask);
      $fatal(1, "outputs unknown after reset");
    end
    $finish;
  end

endmodule
