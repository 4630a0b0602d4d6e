// =============================================================================
// nectile_ctrl.sv  Input latches and clock-gated array enables
// =============================================================================
`timescale 1ps/1ps

module nectile_ctrl (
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

  logic en_l;
  logic we_l;

  // Input latches, open while clk is low
  always_latch begin
    if (!clk) begin
      en_l   <= en;
      we_l   <= we;
      addr_l <= addr;
      din_l  <= din;
    end
  end

  // Gated enables
  // The enables are ANDed with the latched en and we, as in a clock gate, so
  // a read enable never pulses in a write cycle and the reverse.
  always_comb begin
    rwlen = clk & en_l & ~we_l;
    le    = clk & en_l & ~we_l;
    wwlen = clk & en_l & we_l;
    wen   = clk & en_l & we_l;
  end

  // Precharge and park
  // Precharge runs through the low phase of an enabled cycle and stays on
  // through the high phase of a write, when rbl is not read.
  always_comb begin
    pre_n = ~(en_l & (~clk | we_l));
    park  = ~en_l;
  end

endmodule
