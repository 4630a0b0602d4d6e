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

  logic       en_l;
  logic [5:0] addr_q;
  logic       addr_en;

  // Enable latch, open while clk is low
  always_latch begin
    if (!clk)
      en_l <= en;
  end

  // Access latches
  // Every latch opens with the clock low. The qualifier and data latches take
  // the pins ANDed with the en pin, so they hold 0 through idle cycles and pin
  // activity stays out of the write drivers. The address is gated below.
  // read_q and write_q leave here as levels. The clock gates at the array
  // edge AND them with the clk pin, so they must be settled before the rise
  // and held until after the fall.
  always_latch begin
    if (!clk) begin
      read_q  <= en & ~we;
      write_q <= en & we;
      addr_q  <= addr;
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

  // Address gate
  // The address latch takes the pins alone, and its output is gated after
  // the latch by en or en_l, as park is. addr_l reads 0 while both are low,
  // but after idle cycles it follows en through one gate, not through the
  // latch, so the predecoders settle before the clock gates fire. An en that
  // rises in the high phase of an idle cycle passes the address latched at
  // that edge, which no wordline uses.
  always_comb begin
    addr_en = en | en_l;
    addr_l  = addr_q & {6{addr_en}};
  end

endmodule
