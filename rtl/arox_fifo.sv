// ==============================================================================
// arox_fifo.sv : word pairing and gray-coded FIFO of one DQ
// ==============================================================================

module arox_fifo (
  input  logic        deser_clk,
  input  logic        rst_n,
  input  logic [3:0]  even_data,
  input  logic [3:0]  odd_data,
  input  logic [3:0]  even_err,
  input  logic [3:0]  odd_err,
  input  logic        word_clk,
  input  logic        word_rst_n,
  input  logic        read,
  output logic        valid,
  output logic [1:0]  occupancy,
  output logic [15:0] data,
  output logic [7:0]  err
);

  // ----------------------------------------------------------------------------
  // Write side, deser clock
  // ----------------------------------------------------------------------------

  logic [1:0]  reset_sync;
  logic        write_rst_n;
  logic        half;
  logic [1:0]  write_bin;
  logic [1:0]  write_gray;
  logic [15:0] mem_data [4];
  logic [7:0]  mem_err  [4];
  logic [7:0]  byte_data;
  logic [7:0]  byte_err;

  always_ff @(posedge deser_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign write_rst_n = reset_sync[1];

  // Even and odd samples interleave, bit 0 the oldest
  always_comb
    for (int j = 0; j < 4; j++) begin
      byte_data[2*j]   = even_data[j];
      byte_data[2*j+1] = odd_data[j];
      byte_err[2*j]    = even_err[j];
      byte_err[2*j+1]  = odd_err[j];
    end

  // The pointer moves only when both halves of an entry are written, so the
  // read side never sees half a word.
  always_ff @(posedge deser_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      half       <= 1'b0;
      write_bin  <= '0;
      write_gray <= '0;
    end else begin
      half <= ~half;
      if (half) begin
        write_bin  <= write_bin + 2'd1;
        write_gray <= (write_bin + 2'd1) ^ ((write_bin + 2'd1) >> 1);
      end
    end

  // Entries are never read before they are written, so they need no reset.
  // Error samples are kept from the second word of each pair only: LMS is
  // paced by the discard after each code write, not by the sample count.
  always_ff @(posedge deser_clk)
    if (!half)
      mem_data[write_bin][7:0] <= byte_data;
    else begin
      mem_data[write_bin][15:8] <= byte_data;
      mem_err[write_bin]        <= byte_err;
    end

  // ----------------------------------------------------------------------------
  // Read side, word clock
  // ----------------------------------------------------------------------------

  logic [1:0] gray_meta;
  logic [1:0] gray_sync;
  logic [1:0] write_seen;
  logic [1:0] read_bin;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      read_bin  <= '0;
    end else begin
      gray_meta <= write_gray;
      gray_sync <= gray_meta;
      if (read) read_bin <= read_bin + 2'd1;
    end

  assign write_seen = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};
  assign occupancy  = write_seen - read_bin;
  assign valid      = occupancy != 2'd0;

  // Entries are read straight from the memory. An entry is stable from the
  // moment its pointer is seen here until it is written again four words later.
  assign data = mem_data[read_bin];
  assign err  = mem_err[read_bin];

endmodule
