// Counter registers with a flip-flop port that the cell lacks

module counter(clk, rst_n, enable, count);
  input clk;
  input rst_n;
  input enable;
  output [3:0] count;
  wire gated;
  sky130_fd_sc_hd__dlclkp_4 _0_ (.CLK(clk), .GATE(enable), .GCLK(gated));
  sky130_fd_sc_hd__dfrtp_4 _1_ (.CLK(gated), .D(count[3]), .Q(count[0]), .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_4 _2_ (.CLK(gated), .D(count[0]), .Q(count[1]), .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_4 _3_ (.CLK(gated), .D(count[1]), .Q(count[2]), .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_4 _4_ (.CLK(gated), .D(count[2]), .Q(count[3]), .RESET_B(rst_n), .SET_B(rst_n));
endmodule
