// =============================================================================
// nectile_ctrl_model.sv  Cycle reference model of the controller
// =============================================================================
`timescale 1ps/1ps

// The model states what the array must see in each phase. Through the high
// phase it holds the access taken at the rising edge, and park also follows
// the en pin of the next cycle. Through the low phase every output follows
// the pins, and addr_l and din_l read 0 while en is low. In the high phase
// addr_l also follows the en pin of the next cycle, with the address taken
// at the edge.
module nectile_ctrl_model (
  input  logic        clk,
  input  logic        en,
  input  logic        we,
  input  logic [5:0]  addr,
  input  logic [31:0] din,
  output logic [5:0]  addr_l,
  output logic        read_q,
  output logic        write_q,
  output logic        pre_n,
  output logic        park,
  output logic [31:0] din_l
);

  logic        access;
  logic        write;
  logic [5:0]  row;
  logic [5:0]  row_any;
  logic [31:0] word;

  // Access taken at the rising edge
  always_ff @(posedge clk) begin
    access <= en;
    write  <= we;
    row    <= en ? addr : row;
    row_any <= addr;
    word   <= en ? din : word;
  end

  always_comb begin
    if (clk) begin
      read_q  = access && !write;
      write_q = access && write;
      pre_n   = !(access && write);
      park    = !(access || en);
      addr_l  = (access || en) ? row_any : 6'd0;
      din_l   = access ? word : 32'd0;
    end else begin
      read_q  = en && !we;
      write_q = en && we;
      pre_n   = !en;
      park    = !en;
      addr_l  = en ? addr : 6'd0;
      din_l   = en ? din : 32'd0;
    end
  end

endmodule
