`timescale 1ns/1ps

module gaylux_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fast,
  input  logic       cal_start,
  input  logic       dout,
  input  logic       force_code,
  input  logic [4:0] forced_trim,
  input  logic       forced_half,
  output logic [4:0] trim,
  output logic       half,
  output logic       cal_done
);

  logic divider_reset_n;
  logic divided_clock;
  logic divider_next;
  logic logic_clock;
  logic clock_enable;
  logic gated_clock;

  // clock divider
  // in the 400 Mb/s mode the logic runs on CLK divided by two, because a
  // register behind the gate can't meet 2.5 ns at the cold slow corner.
  // fast is static. It may change only while the gate is closed (no search
  // running, cal_start low, force_code settled). The gate's latch then holds
  // its enable low, so a short pulse from the mux or from the divider leaving
  // reset reaches no register. rst_n also clears the divider, so that the
  // divided clock is known after reset
  sky130_fd_sc_hd__and2_1 divider_reset (
    .A(fast),
    .B(rst_n),
    .X(divider_reset_n)
  );

  sky130_fd_sc_hd__dfrtp_1 divider (
    .CLK(clk),
    .D(divider_next),
    .RESET_B(divider_reset_n),
    .Q(divided_clock)
  );

  sky130_fd_sc_hd__inv_2 divider_inverter (
    .A(divided_clock),
    .Y(divider_next)
  );

  sky130_fd_sc_hd__mux2_1 clock_mux (
    .A0(clk),
    .A1(divided_clock),
    .S(fast),
    .X(logic_clock)
  );

  // clock gate
  // the _2 size, because with dlclkp_1 behind the mux the 250 Mb/s mode missed
  // setup on trim and half by 0.034 ns at the cold slow corner
  sky130_fd_sc_hd__dlclkp_2 clock_gate (
    .CLK(logic_clock),
    .GATE(clock_enable),
    .GCLK(gated_clock)
  );

  gaylux_cal_search search (
    .clk(gated_clock),
    .rst_n(rst_n),
    .cal_start(cal_start),
    .dout(dout),
    .force_code(force_code),
    .forced_trim(forced_trim),
    .forced_half(forced_half),
    .trim(trim),
    .half(half),
    .cal_done(cal_done),
    .clock_enable(clock_enable)
  );

endmodule
