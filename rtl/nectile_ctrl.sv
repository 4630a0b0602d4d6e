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

  logic        en_l;
  logic        read_l;
  logic        write_l;

  // Enable latch, open while clk is low
  always_latch begin
    if (!clk)
      en_l <= en;
  end

  // Access latches
  // Every latch opens with the clock low, and the access latches take the
  // pins ANDed with the en pin, so they hold 0 through idle cycles and pin
  // activity stays out of the predecoders and the write drivers. Gating the
  // data rather than the latch enable keeps the latches on the plain clock,
  // and a late en reaches addr_l and din_l through one gate and the latch.
  always_latch begin
    if (!clk) begin
      read_l  <= en & ~we;
      write_l <= en & we;
      addr_l  <= addr & {6{en}};
      din_l   <= din & {32{en}};
    end
  end

  // Gated enables
  // Each enable is clk ANDed with one latched access type, as in a clock
  // gate, so a read enable never pulses in a write cycle and the reverse, and
  // the clock reaches every enable through one gate.
  always_comb begin
    rwlen = clk & read_l;
    le    = clk & read_l;
    wwlen = clk & write_l;
    wen   = clk & write_l;
  end

  // Precharge and park
  // Precharge runs through the low phase of an enabled cycle and stays on
  // through the high phase of a write, when rbl is not read. The low-phase
  // term takes en from the pin, which the open en latch would only pass on a
  // latch delay later, so precharge starts one gate after en rises.
  always_comb begin
    pre_n = ~((en & ~clk) | (clk & write_l));
    park  = ~en_l;
  end

endmodule
