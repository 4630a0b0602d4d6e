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
  logic        read_q, write_q, pre_n, park;
  logic [31:0] din_l;

  nectile_ctrl dut (
    .clk, .en, .we, .addr, .din,
    .addr_l, .read_q, .write_q, .pre_n, .park, .din_l
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // An output counts once, however many of its bits or samples are unknown.
  logic [5:0] unknown = '0;
  int         count;

  task automatic sample();
    unknown[0] |= $isunknown(addr_l);
    unknown[1] |= $isunknown(read_q);
    unknown[2] |= $isunknown(write_q);
    unknown[3] |= $isunknown(pre_n);
    unknown[4] |= $isunknown(park);
    unknown[5] |= $isunknown(din_l);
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
    if (unknown[1]) $display("unknown output: read_q");
    if (unknown[2]) $display("unknown output: write_q");
    if (unknown[3]) $display("unknown output: pre_n");
    if (unknown[4]) $display("unknown output: park");
    if (unknown[5]) $display("unknown output: din_l");
    $display("unknown_outputs = %0d", count);
    if (count != 0)
      $fatal(1, "outputs unknown after the first low phase");
    $finish;
  end

endmodule
