`timescale 1ns/1ps

module gaylux_cal_reset_tb;

  localparam real PERIOD = 4.0;

  // only the clocks and the data inputs start with a value; rst_n and every
  // register in the six copies of the logic start at x. The last three copies
  // are held in the forced-code mode from time zero
  logic running_clock = 1'b0;
  logic low_clock = 1'b0;
  logic high_clock = 1'b1;
  logic free_clock = 1'b0;
  logic hold_clocks = 1'b1;
  logic rst_n;
  logic cal_start = 1'b0;
  logic dout = 1'b0;
  logic [4:0] forced_trim = 5'b01101;
  logic forced_half = 1'b1;
  logic forced_quarter = 1'b1;

  wire [4:0] running_trim, low_trim, high_trim;
  wire       running_half, low_half, high_half;
  wire       running_quarter, low_quarter, high_quarter;
  wire       running_done, low_done, high_done;
  wire [4:0] forced_running_trim, forced_low_trim, forced_high_trim;
  wire       forced_running_half, forced_low_half, forced_high_half;
  wire       forced_running_quarter, forced_low_quarter, forced_high_quarter;
  wire       forced_running_done, forced_low_done, forced_high_done;

  integer unknowns = 0;

  gaylux_cal running (
    .clk(running_clock), .rst_n(rst_n), .cal_start(cal_start), .dout(dout),
    .force_code(1'b0), .forced_trim(forced_trim), .forced_half(forced_half), .forced_quarter(forced_quarter),
    .trim(running_trim), .half(running_half), .quarter(running_quarter), .cal_done(running_done)
  );

  gaylux_cal held_low (
    .clk(low_clock), .rst_n(rst_n), .cal_start(cal_start), .dout(dout),
    .force_code(1'b0), .forced_trim(forced_trim), .forced_half(forced_half), .forced_quarter(forced_quarter),
    .trim(low_trim), .half(low_half), .quarter(low_quarter), .cal_done(low_done)
  );

  gaylux_cal held_high (
    .clk(high_clock), .rst_n(rst_n), .cal_start(cal_start), .dout(dout),
    .force_code(1'b0), .forced_trim(forced_trim), .forced_half(forced_half), .forced_quarter(forced_quarter),
    .trim(high_trim), .half(high_half), .quarter(high_quarter), .cal_done(high_done)
  );

  gaylux_cal forced_running (
    .clk(running_clock), .rst_n(rst_n), .cal_start(cal_start), .dout(dout),
    .force_code(1'b1), .forced_trim(forced_trim), .forced_half(forced_half), .forced_quarter(forced_quarter),
    .trim(forced_running_trim), .half(forced_running_half), .quarter(forced_running_quarter),
    .cal_done(forced_running_done)
  );

  gaylux_cal forced_low (
    .clk(low_clock), .rst_n(rst_n), .cal_start(cal_start), .dout(dout),
    .force_code(1'b1), .forced_trim(forced_trim), .forced_half(forced_half), .forced_quarter(forced_quarter),
    .trim(forced_low_trim), .half(forced_low_half), .quarter(forced_low_quarter), .cal_done(forced_low_done)
  );

  gaylux_cal forced_high (
    .clk(high_clock), .rst_n(rst_n), .cal_start(cal_start), .dout(dout),
    .force_code(1'b1), .forced_trim(forced_trim), .forced_half(forced_half), .forced_quarter(forced_quarter),
    .trim(forced_high_trim), .half(forced_high_half), .quarter(forced_high_quarter), .cal_done(forced_high_done)
  );

  // the held clocks join the free one once hold_clocks falls
  always #(PERIOD / 2.0) free_clock = ~free_clock;
  always @(free_clock) begin
    running_clock = free_clock;
    if (!hold_clocks) begin
      low_clock = free_clock;
      high_clock = free_clock;
    end
  end

  initial begin : watchdog
    integer limit_us;
    limit_us = 10;
    void'($value$plusargs("timeout_us=%d", limit_us));
    #(limit_us * 1000.0);
    $fatal(1, "watchdog: no verdict after %0d us of simulated time", limit_us);
  end

  task automatic count_bit(input string name, input string output_name, input logic value);
    if (value === 1'bx || value === 1'bz) begin
      $display("FAIL %s: %s is %b", name, output_name, value);
      unknowns++;
    end
  endtask

  // the search's clock enable is counted too, since an unreset state bit shows there first
  task automatic count_outputs(input string name, input logic [4:0] trim, input logic half, input logic quarter,
                               input logic cal_done, input logic clock_enable);
    for (integer i = 4; i >= 0; i--)
      count_bit(name, $sformatf("trim[%0d]", i), trim[i]);
    count_bit(name, "half", half);
    count_bit(name, "quarter", quarter);
    count_bit(name, "cal_done", cal_done);
    count_bit(name, "clock_enable", clock_enable);
  endtask

  task automatic count_all(input string moment);
    count_outputs({"running clock, ", moment}, running_trim, running_half, running_quarter, running_done,
                  running.search.clock_enable);
    count_outputs({"clock held low, ", moment}, low_trim, low_half, low_quarter, low_done,
                  held_low.search.clock_enable);
    count_outputs({"clock held high, ", moment}, high_trim, high_half, high_quarter, high_done,
                  held_high.search.clock_enable);
    count_outputs({"forced, running clock, ", moment}, forced_running_trim, forced_running_half,
                  forced_running_quarter, forced_running_done, forced_running.search.clock_enable);
    count_outputs({"forced, clock held low, ", moment}, forced_low_trim, forced_low_half, forced_low_quarter,
                  forced_low_done, forced_low.search.clock_enable);
    count_outputs({"forced, clock held high, ", moment}, forced_high_trim, forced_high_half, forced_high_quarter,
                  forced_high_done, forced_high.search.clock_enable);
  endtask

  // rst_n is x until it falls, so the fall is an edge that the flops see
  initial begin
    #(2.5 * PERIOD + 0.7);
    rst_n = 1'b0;
    #(4.0 * PERIOD);
    rst_n = 1'b1;
    #1;
    count_all("after release");

    #(2.0 * PERIOD);
    hold_clocks = 1'b0;
    #(4.0 * PERIOD);
    count_all("four cycles after the clocks run");

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
