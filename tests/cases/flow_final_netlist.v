module gaylux_cal (clk, rst_n);
 input clk;
 input rst_n;
 wire gated_clock;
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk),
    .GATE(net3),
    .GCLK(gated_clock));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_gated_clock (.A(gated_clock),
    .X(clknet_0_gated_clock));
endmodule
