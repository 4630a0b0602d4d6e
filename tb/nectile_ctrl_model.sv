// =============================================================================
// nectile_ctrl_model.sv  Cycle reference model of the controller
// =============================================================================
`timescale 1ps/1ps

// The model states what the array must see in each phase. Through the high
// phase it holds the access taken at the rising edge. Through the low phase
// the enables are off, precharge follows en, and addr_l and din_l follow the
// pins while en is high and read 0 while it is low.
module nectile_ctrl_model (
  input  logic        clk,
  input  logic        en,
  input  logic        we,
  input  logic [5:0]  addr,
  input  logic [31:0] din,
  output logic [5:0]  addr_l,
  output logic [31:0] din_l,
  output logic        rwlen,
  output logic        wwlen,
  output logic        wen,
  output logic        le,
  output logic        pre_n,
  output logic        park
);

  logic        access;
  logic        write;
  logic [5:0]  row;
  logic [31:0] word;

  // Access taken at the rising edge
  always_ff @(posedge clk) begin
    access <= en;
    write  <= we;
    row    <= en ? addr : row;
    word   <= en ? din : word;
  end

  always_comb begin
    if (clk) begin
      rwlen  = access && !write;
      le     = access && !write;
      wwlen  = access && write;
      wen    = access && write;
      pre_n  = !(access && write);
      park   = !access;
      addr_l = access ? row : 6'd0;
      din_l  = access ? word : 32'd0;
    end else begin
      rwlen  = 1'b0;
      le     = 1'b0;
      wwlen  = 1'b0;
      wen    = 1'b0;
      pre_n  = !en;
      park   = !en;
      addr_l = en ? addr : 6'd0;
      din_l  = en ? din : 32'd0;
    end
  end

endmodule
