`timescale 1ns/1ps

module gaylux_cal_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic       dout,
  input  logic       force_code,
  input  logic [4:0] forced_trim,
  input  logic       forced_half,
  output logic [4:0] trim,
  output logic       half,
  output logic       cal_done,
  output logic       clock_enable
);

  // a vote at wait_count FIRST_VOTE takes the second decision made with
  // the new trial bit, so the first decision after a code change is
  // dropped and the trim lines get a whole cycle to settle
  localparam logic [2:0] FIRST_VOTE = 3'd4;
  localparam logic [2:0] LAST_VOTE = FIRST_VOTE + 3'd2;

  logic [1:0] start_sync;
  logic       start_prev;
  logic [1:0] dout_sync;
  logic [1:0] force_sync;
  logic [4:0] search_trim;
  logic       search_half;
  logic       searching;
  logic [2:0] bit_index;
  logic [2:0] wait_count;
  logic [1:0] ones;
  logic       awake;

  wire start_rise = start_sync[1] & ~start_prev;
  wire decision = dout_sync[1];
  wire majority_high = ones[1] | (ones[0] & decision);

  wire forced = force_sync[1];
  wire force_moving = force_code ^ force_sync[1];

  wire search_ends = searching & (wait_count == LAST_VOTE) & (bit_index == 3'd0);
  wire searching_next = ~forced & (start_rise | (searching & ~search_ends));

  // cal_start and a change of force_code open the gate before their
  // synchronisers can see them, because the synchronisers only run on the
  // gated clock
  assign clock_enable = rst_n & (cal_start | force_moving | awake);

  // forced code
  // the mux is combinational from the pins, so a new forced code needs no
  // clock edge. force_sync clears on reset, which shows the reset code during
  // reset whatever force_code is
  assign trim = forced ? forced_trim : search_trim;
  assign half = forced ? forced_half : search_half;

  // awake is the or of the synchroniser stages and searching after each edge, kept
  // in one flop so that the clock gate's setup sees a single gate at the slow corner.
  // With force_moving it holds the gate open until force_sync has caught up and for
  // one edge more, so the gated clock stops from the third cycle after force_code
  // last changed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      awake <= 1'b0;
    else
      awake <= cal_start | start_sync[0] | start_sync[1] | searching_next | force_moving;
  end

  // synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_prev <= 1'b0;
      dout_sync <= 2'b00;
      force_sync <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], cal_start};
      start_prev <= start_sync[1];
      dout_sync <= {dout_sync[0], dout};
      force_sync <= {force_sync[0], force_code};
    end
  end

  // search
  // while forced, a rise of cal_start is consumed and ignored and a running
  // search returns to the reset code with cal_done low; an idle search keeps
  // its code and cal_done for when the force falls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_trim <= 5'b10000;
      search_half <= 1'b0;
      cal_done <= 1'b0;
      searching <= 1'b0;
      bit_index <= 3'd4;
      wait_count <= 3'd0;
      ones <= 2'd0;
    end else if (forced) begin
      if (searching) begin
        search_trim <= 5'b10000;
        search_half <= 1'b0;
        cal_done <= 1'b0;
        searching <= 1'b0;
        bit_index <= 3'd4;
        wait_count <= 3'd0;
        ones <= 2'd0;
      end
    end else if (start_rise) begin
      search_trim <= 5'b10000;
      search_half <= 1'b0;
      cal_done <= 1'b0;
      searching <= 1'b1;
      bit_index <= 3'd4;
      wait_count <= 3'd0;
      ones <= 2'd0;
    end else if (searching) begin
      if (wait_count != LAST_VOTE) begin
        wait_count <= wait_count + 3'd1;
        if (wait_count >= FIRST_VOTE)
          ones <= ones + {1'b0, decision};
      end else begin
        wait_count <= 3'd0;
        ones <= 2'd0;

        // a high majority means the code is too high
        if (majority_high)
          search_trim[bit_index] <= 1'b0;

        if (bit_index != 3'd0) begin
          search_trim[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end else begin
          search_half <= 1'b1;
          cal_done <= 1'b1;
          searching <= 1'b0;
        end
      end
    end
  end

endmodule
