// =============================================================================
// nectile_ctrl.sv  Input latches, access qualifiers, precharge and park
// =============================================================================
`timescale 1ps/1ps

module nectile_ctrl (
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

  logic en_l;

  // Enable latch, open while clk is low
  always_latch begin
    if (!clk)
      en_l <= en;
  end

  // Access latches
  // Every latch opens with the clock low, and the access latches take the
  // pins ANDed with the en pin, so they hold 0 through idle cycles and pin
  // activity stays out of the predecoders and the write drivers. read_q and
  // write_q leave here as levels. The clock gates at the array edge AND them
  // with the clk pin, so they must be settled before the rise and held until
  // after the fall.
  always_latch begin
    if (!clk) begin
      read_q  <= en & ~we;
      write_q <= en & we;
      addr_l  <= addr & {6{en}};
      din_l   <= din & {32{en}};
    end
  end

  // Precharge and park
  // Precharge runs through the low phase of an enabled cycle and stays on
  // through the high phase of a write, when rbl is not read. The low-phase
  // term of pre_n and park both take en from the pin, which the open en latch
  // would only pass on a latch delay later, so precharge starts and park
  // releases rbl one gate after en rises. park returns when en_l falls after
  // the access.
  always_comb begin
    pre_n = ~((en & ~clk) | (clk & write_q));
    park  = ~(en | en_l);
  end

endmodule
