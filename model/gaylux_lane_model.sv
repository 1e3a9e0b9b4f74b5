`timescale 1ns/1ps

module gaylux_lane_model #(
  // defaults are the extracted core at tt_025C_1v80, as the model bench fits them
  parameter real VDD = 1.8,
  parameter real VPD = 1.8,

  // photodiodes and detector nodes
  parameter real SHUNT = 10e6,
  parameter real C_SIG = 132.95e-15,
  parameter real C_REF = 140.58e-15,

  // loads: i = beta (vov v - v^2/2) / (1 + v/vc)
  parameter real BETA_SIG = 323.35e-6,
  parameter real VOV_SIG = 1.1550,
  parameter real VC_SIG = 8.000,
  parameter real BETA_REF = 647.23e-6,
  parameter real VOV_REF = 1.1541,
  parameter real VC_REF = 8.025,

  // latch trips at code 16 with half and quarter low, and the trim law
  parameter real OFFSET_LIT = -6.592e-3,
  parameter real OFFSET_DARK = -7.735e-3,
  parameter real REF_LIT = 69.87e-3,
  parameter real TRIM_SCALE = 0.7116,
  parameter real TRIM_UNIT = 0.01860,

  // timing, and the input-referred noise sigma; ngspice has no periodic noise analysis,
  // so NOISE is an estimate from .noise of the latch held mid-integration
  parameter real APERTURE = 294.2e-12,
  parameter real DOUT_DELAY = 1.179e-9,
  parameter real NOISE = 0.0,
  parameter integer SEED = 1,
  parameter real STEP = 5e-12
) (
  input  real        iph_sig,
  input  real        iph_ref,
  input  logic       clk,
  input  logic [4:0] trim,
  input  logic       half,
  input  logic       quarter,
  input  real        offset_shift,
  output logic       dout,
  output real        v_sig,
  output real        v_ref
);

  integer seed = SEED;
  real    v_in;
  real    trip_now;
  logic   clk_sample;

  // triode law of one node's loads, odd about zero for a node pulled below ground
  function automatic real load_current(input real v, input real beta, input real vov, input real vc);
    real magnitude;
    real drop;
    drop = (v < 0.0) ? -v : v;
    if (drop > vov)
      magnitude = beta * vov * vov / 2.0 / (1.0 + vov / vc);
    else
      magnitude = beta * (vov * drop - drop * drop / 2.0) / (1.0 + drop / vc);
    return (v < 0.0) ? -magnitude : magnitude;
  endfunction

  function automatic real slope_sig(input real v, input real current);
    return (current + (VPD - v) / SHUNT - load_current(v, BETA_SIG, VOV_SIG, VC_SIG)) / C_SIG;
  endfunction

  function automatic real slope_ref(input real v, input real current);
    return (current + (VPD - v) / SHUNT - load_current(v, BETA_REF, VOV_REF, VC_REF)) / C_REF;
  endfunction

  // trip shift of a code: more capacitance on INTS compresses the top codes
  function automatic real trim_shift(input integer code, input logic half_unit, input logic quarter_unit);
    real units;
    units = code + (half_unit ? 0.5 : 0.0) + (quarter_unit ? 0.25 : 0.0) - 16.0;
    return TRIM_SCALE * TRIM_UNIT * units / (2.0 + TRIM_UNIT * (units + 32.0));
  endfunction

  // offset moves from its dark value to its lit value with the reference level
  function automatic real trip(input integer code, input logic half_unit, input logic quarter_unit,
                               input real reference);
    real lit;
    lit = reference / REF_LIT;
    if (lit < 0.0) lit = 0.0;
    if (lit > 1.0) lit = 1.0;
    return OFFSET_DARK + (OFFSET_LIT - OFFSET_DARK) * lit - trim_shift(code, half_unit, quarter_unit) + offset_shift;
  endfunction

  // detector nodes, Heun's method
  initial begin
    v_sig = 0.0;
    v_ref = 0.0;
    dout = 1'b0;
  end

  always #(STEP * 1e9) begin : detector
    real next_sig;
    real next_ref;
    next_sig = v_sig + STEP * slope_sig(v_sig, iph_sig);
    next_ref = v_ref + STEP * slope_ref(v_ref, iph_ref);
    v_sig = v_sig + STEP / 2.0 * (slope_sig(v_sig, iph_sig) + slope_sig(next_sig, iph_sig));
    v_ref = v_ref + STEP / 2.0 * (slope_ref(v_ref, iph_ref) + slope_ref(next_ref, iph_ref));
  end

  // decision at the sampling instant, held by the sr latch until the next one
  assign #(APERTURE * 1e9) clk_sample = clk;

  always @(posedge clk_sample) begin : decide
    real noise;
    noise = NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
    v_in = v_sig - v_ref + noise;
    trip_now = trip(trim, half, quarter, v_ref);
    dout <= #((DOUT_DELAY - APERTURE) * 1e9) (v_in > trip_now);
  end

endmodule
