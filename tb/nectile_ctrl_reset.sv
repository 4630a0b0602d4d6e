// =============================================================================
// nectile_ctrl_reset.sv  Power-up test of nectile_ctrl in Icarus
// =============================================================================
`timescale 1ps/1ps

module nectile_ctrl_reset;

  localparam int PERIOD = 5000;
  localparam int HIGH   = 2500;
  localparam int IDLES  = 3;

  // Power-up state
  // clk and en start low, as the macro requires. we, addr and din are left
  // unknown, because nothing in the system drives them yet.
  logic        clk  = 1'b0;
  logic        en   = 1'b0;
  logic        we   = 1'bx;
  logic [5:0]  addr = 'x;
  logic [31:0] din  = 'x;

  logic [5:0]  addr_l;
  logic [31:0] din_l;
  logic        rwlen, wwlen, wen, le, pre_n, park;

  nectile_ctrl dut (
    .clk, .en, .we, .addr, .din,
    .addr_l, .din_l, .rwlen, .wwlen, .wen, .le, .pre_n, .park
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // An output counts once, however many of its bits or samples are unknown.
  logic [7:0] unknown = '0;
  int         count;

  task automatic sample();
    unknown[0] |= $isunknown(addr_l);
    unknown[1] |= $isunknown(din_l);
    unknown[2] |= $isunknown(rwlen);
    unknown[3] |= $isunknown(le);
    unknown[4] |= $isunknown(wwlen);
    unknown[5] |= $isunknown(wen);
    unknown[6] |= $isunknown(pre_n);
    unknown[7] |= $isunknown(park);
  endtask

  // The first low phase lasts until the first rising edge at PERIOD - HIGH.
  // Every output is sampled at its end and through the idle cycles after it.
  initial begin
    #(PERIOD - HIGH - 50);
    sample();
    #50;
    for (int k = 0; k < IDLES; k++) begin
      clk = 1'b1;
      #100 sample();
      #(HIGH - 100);
      clk = 1'b0;
      #100 sample();
      #(PERIOD - HIGH - 150) sample();
      #50;
    end

    count = $countones(unknown);
    if (unknown[0]) $display("unknown output: addr_l");
    if (unknown[1]) $display("unknown output: din_l");
    if (unknown[2]) $display("unknown output: rwlen");
    if (unknown[3]) $display("unknown output: le");
    if (unknown[4]) $display("unknown output: wwlen");
    if (unknown[5]) $display("unknown output: wen");
    if (unknown[6]) $display("unknown output: pre_n");
    if (unknown[7]) $display("unknown output: park");
    $display("unknown_outputs = %0d", count);
    if (count != 0)
      $fatal(1, "outputs unknown after the first low phase");
    $finish;
  end

endmodule
