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
  logic        we_l;
  logic [5:0]  addr_q;
  logic [31:0] din_q;

  // Enable latch, open while clk is low
  always_latch begin
    if (!clk)
      en_l <= en;
  end

  // Access latches
  // These open only while en is high as well, so pin activity in idle cycles
  // stays out of the predecoders and the write drivers. The gate takes en
  // from the pin: en_l would still hold the last cycle's 1 for a latch delay
  // after the clock fall and let the idle cycle's pins through.
  always_latch begin
    if (!clk && en) begin
      we_l   <= we;
      addr_q <= addr;
      din_q  <= din;
    end
  end

  // Idle outputs
  // addr_l and din_l read 0 while the latched en is low, so the array sees
  // one fixed standby state, and no output is unknown after power-up, when
  // the access latches have not opened yet.
  always_comb begin
    addr_l = addr_q & {6{en_l}};
    din_l  = din_q & {32{en_l}};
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
