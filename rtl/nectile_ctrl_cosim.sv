// =============================================================================
// nectile_ctrl_cosim.sv  Vector-port wrapper of nectile_ctrl for d_cosim
// =============================================================================
`timescale 1ps/1ps

// The ports are vectors so that the d_cosim node lists follow the declaration
// order. Each is at most 32 bits wide, because the ivlng bridge of ngspice-45
// passes nothing through a wider port. Taken in order, the node lists are
// {clk, en, we, addr, din} and {addr_q, addr_en, read_q, write_q, pre_n,
// park, din_l}, most significant bit first.
//
// addr_l leaves as its two inputs, the address latch and its gate, because
// the latch opens at the clock fall and the gate follows en within the low
// phase, and each path has its own bound. The co-simulation deck ANDs them
// again behind their delays, as nectile_ctrl does.
module nectile_ctrl_cosim (
  input  wire [8:0]  in_ctrl,
  input  wire [31:0] in_data,
  output wire [10:0] out_ctrl,
  output wire [31:0] out_data
);

  nectile_ctrl u_ctrl (
    .clk     (in_ctrl[8]),
    .en      (in_ctrl[7]),
    .we      (in_ctrl[6]),
    .addr    (in_ctrl[5:0]),
    .din     (in_data),
    .addr_l  (),
    .read_q  (out_ctrl[3]),
    .write_q (out_ctrl[2]),
    .pre_n   (out_ctrl[1]),
    .park    (out_ctrl[0]),
    .din_l   (out_data)
  );

  assign out_ctrl[10:5] = u_ctrl.addr_q;
  assign out_ctrl[4]    = u_ctrl.addr_en;

endmodule
