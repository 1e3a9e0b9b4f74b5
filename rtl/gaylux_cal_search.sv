`timescale 1ns/1ps

module gaylux_cal_search (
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
  output logic       cal_done,
  output logic       clock_enable
);

  // a vote at wait_count FIRST_VOTE takes the second decision made with
  // the new trial bit, so the first decision after a setting change is
  // dropped and the trim lines get a whole cycle to settle
  localparam logic [2:0] FIRST_VOTE = 3'd4;
  localparam logic [2:0] LAST_VOTE = FIRST_VOTE + 3'd2;

  logic [1:0] start_sync;
  logic       start_rise;
  logic [1:0] dout_sync;
  logic [1:0] force_sync;
  logic       outputs_forced;
  logic [4:0] code_change;
  logic       search_half;
  logic       searching;
  logic [5:0] trial_bit;
  logic [2:0] wait_count;
  logic       last_vote;
  logic       first_decision;
  logic       majority_high;
  logic       awake;

  // the search's code is held as its difference from the reset code, so that every
  // bit resets low: a flop that sets on reset is about twice as slow at the cold slow corner
  wire [4:0] search_trim = code_change ^ 5'b10000;

  // the search's setting counts half units, with half as its lowest bit
  wire [5:0] setting = {search_trim, search_half};

  // the search's quarter rises with cal_done at the end of a search and clears with it, so
  // it takes cal_done instead of a flop of its own
  wire search_quarter = cal_done;

  wire decision = dout_sync[1];
  wire forced = force_sync[1];
  wire force_moving = force_code ^ outputs_forced;
  wire search_ends = last_vote & trial_bit[0];

  // cal_start and a change of force_code open the gate before their
  // synchronisers can see them, because the synchronisers only run on the
  // gated clock
  assign clock_enable = rst_n & (cal_start | force_moving | awake);

  // forced code
  // the select waits for the synchroniser, so a force takes effect only on a
  // running clock; once forced, the mux is combinational from the pins and a
  // new forced code needs no edge. force_sync clears on reset, which shows the
  // reset code during reset whatever force_code is
  assign trim = outputs_forced ? forced_trim : search_trim;
  assign half = outputs_forced ? forced_half : search_half;
  assign quarter = outputs_forced ? forced_quarter : search_quarter;

  // awake is the or of the synchroniser stages and searching after each edge, kept
  // in one flop so that the clock gate's setup sees a single gate at the slow corner.
  // Its force terms hold the gate open until both stages of force_sync have caught up
  // and for one edge more, so the gated clock stops from the third cycle after
  // force_code last changed, and the gate never closes with the two stages apart.
  // start_rise needs no term, because start_sync[1] is high with it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      awake <= 1'b0;
    else
      awake <= cal_start | start_sync[0] | start_sync[1] | force_moving | (force_sync[0] ^ force_sync[1]) |
               (~forced & searching & ~search_ends);
  end

  // synchronisers
  // start_rise is registered from the stages' next values, to keep it off the search's paths
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_rise <= 1'b0;
      dout_sync <= 2'b00;
      force_sync <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], cal_start};
      start_rise <= start_sync[0] & ~start_sync[1];
      dout_sync <= {dout_sync[0], dout};
      force_sync <= {force_sync[0], force_code};
    end
  end

  // outputs_forced is a copy of force_sync[1] for the output mux and the gate's xor, which
  // missed setup behind the second stage's fanout into the search. Loading it only when it
  // differs from force_sync[0] is the same as loading it at every edge, and keeps synthesis
  // from merging it back into force_sync[1]
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      outputs_forced <= 1'b0;
    else if (outputs_forced != force_sync[0])
      outputs_forced <= force_sync[0];
  end

  // search
  // while forced, a rise of cal_start is consumed and ignored, and a running
  // search returns to the reset code with cal_done low. An idle search keeps
  // its code and cal_done for when the force falls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_change <= 5'b00000;
      search_half <= 1'b0;
      cal_done <= 1'b0;
      searching <= 1'b0;
      trial_bit <= 6'b100000;
      wait_count <= 3'd0;
      last_vote <= 1'b0;
    end else if (forced ? searching : start_rise) begin
      code_change <= 5'b00000;
      search_half <= 1'b0;
      cal_done <= 1'b0;
      searching <= ~forced;
      trial_bit <= 6'b100000;
      wait_count <= 3'd0;
      last_vote <= 1'b0;
    end else if (searching) begin
      wait_count <= last_vote ? 3'd0 : wait_count + 3'd1;
      last_vote <= wait_count == LAST_VOTE - 3'd1;

      if (last_vote) begin
        // a high majority means the setting is too high
        {code_change, search_half} <= ((setting & ~(trial_bit & {6{majority_high}})) | (trial_bit >> 1)) ^ 6'b100000;
        if (trial_bit[0]) begin
          cal_done <= 1'b1;
          searching <= 1'b0;
        end else begin
          trial_bit <= trial_bit >> 1;
        end
      end
    end
  end

  // votes
  // the majority is taken a cycle ahead of the last vote, from the first decision, the
  // second and the one in dout_sync[0], which is the third by the last vote
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_decision <= 1'b0;
      majority_high <= 1'b0;
    end else begin
      if (wait_count == FIRST_VOTE)
        first_decision <= decision;
      if (wait_count == LAST_VOTE - 3'd1)
        majority_high <= (first_decision & decision) | (first_decision & dout_sync[0]) | (decision & dout_sync[0]);
    end
  end

endmodule
