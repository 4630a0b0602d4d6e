module nectile_ctrl(clk, en, addr, addr_l, park, rwlen);
  input clk;
  input en;
  input [1:0] addr;
  output [1:0] addr_l;
  output park;
  output rwlen;
  wire en_l;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(en_l),
    .Y(park)
  );
  sky130_fd_sc_hd__dlxtn_1 _2_ (
    .D(en),
    .GATE_N(clk),
    .Q(en_l)
  );
  sky130_fd_sc_hd__dlxtn_1 _3_ (
    .D(addr[1]),
    .GATE_N(clk),
    .Q(addr_l[1])
  );
  assign rwlen = park;
endmodule
