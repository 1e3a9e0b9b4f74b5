`timescale 1ns/1ps

module gaylux_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic       dout,
  input  logic       force_code,
  input  logic [4:0] forced_trim,
  input  logic       forced_half,
  input  logic       forced_quarter,
  output logic [4:0] trim,
  output logic       half,
  output logic       quarter,
  output logic       cal_done
);

  logic clock_enable;
  logic gated_clock;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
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
    .forced_quarter(forced_quarter),
    .trim(trim),
    .half(half),
    .quarter(quarter),
    .cal_done(cal_done),
    .clock_enable(clock_enable)
  );

endmodule
