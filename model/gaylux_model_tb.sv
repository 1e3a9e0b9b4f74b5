`timescale 1ns/1ps

module gaylux_model_tb;

  localparam real NS = 1.0e9;

  real stop_time;
  real period;
  real clock_phase;
  real offset_shift;
  real reset_release;
  real start_rise;
  real start_fall;
  real dump_step;
  real read_before;
  string signal_file;
  string reference_file;
  string wave_file;
  string decision_file;

  real signal_times[$];
  real signal_values[$];
  real reference_times[$];
  real reference_values[$];

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic [4:0] trim;
  logic       half;
  logic       quarter;
  logic       cal_done;
  logic       dout;
  real        iph_sig = 0.0;
  real        iph_ref = 0.0;
  real        v_sig;
  real        v_ref;
  integer     waves = 0;
  integer     decisions = 0;

  gaylux_lane_model #(
`include "model_parameters.svh"
  ) lane (
    .iph_sig(iph_sig),
    .iph_ref(iph_ref),
    .clk(clk),
    .trim(trim),
    .half(half),
    .quarter(quarter),
    .offset_shift(offset_shift),
    .dout(dout),
    .v_sig(v_sig),
    .v_ref(v_ref)
  );

  gaylux_cal calibration (
    .clk(clk),
    .rst_n(rst_n),
    .cal_start(cal_start),
    .dout(dout),
    .force_code(1'b0),
    .forced_trim(5'b00000),
    .forced_half(1'b0),
    .forced_quarter(1'b0),
    .trim(trim),
    .half(half),
    .quarter(quarter),
    .cal_done(cal_done)
  );

  // pwl files of time and current, one point a line
  task automatic read_pwl(input string name, input bit reference);
    integer handle;
    integer count;
    real time_point;
    real value;
    real last;
    handle = $fopen(name, "r");
    if (handle == 0) $fatal(1, "cannot open %s", name);
    last = -1.0;
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%f %f\n", time_point, value);
      if (count == 2) begin
        if (time_point <= last) $fatal(1, "%s: times must increase", name);
        last = time_point;
        if (reference) begin
          reference_times.push_back(time_point);
          reference_values.push_back(value);
        end else begin
          signal_times.push_back(time_point);
          signal_values.push_back(value);
        end
      end else if (count != -1) begin
        $fatal(1, "%s: unreadable line", name);
      end
    end
    $fclose(handle);
    if (last < 0.0) $fatal(1, "%s: no points", name);
  endtask

  function automatic real between(input real now, input real t0, input real v0, input real t1, input real v1);
    if (now <= t0 || t1 <= t0) return v0;
    if (now >= t1) return v1;
    return v0 + (v1 - v0) * (now - t0) / (t1 - t0);
  endfunction

  // Icarus takes no ref arguments, so each source keeps its own lookup
  integer signal_index = 0;
  integer reference_index = 0;

  function real signal_at(input real now);
    while (signal_index < signal_times.size() - 1 && signal_times[signal_index + 1] <= now)
      signal_index = signal_index + 1;
    if (signal_index == signal_times.size() - 1) return signal_values[signal_index];
    return between(now, signal_times[signal_index], signal_values[signal_index],
                   signal_times[signal_index + 1], signal_values[signal_index + 1]);
  endfunction

  function real reference_at(input real now);
    while (reference_index < reference_times.size() - 1 && reference_times[reference_index + 1] <= now)
      reference_index = reference_index + 1;
    if (reference_index == reference_times.size() - 1) return reference_values[reference_index];
    return between(now, reference_times[reference_index], reference_values[reference_index],
                   reference_times[reference_index + 1], reference_values[reference_index + 1]);
  endfunction

  initial begin
    if (!$value$plusargs("stop=%f", stop_time)) $fatal(1, "+stop is required");
    if (!$value$plusargs("signal=%s", signal_file)) $fatal(1, "+signal is required");
    if (!$value$plusargs("reference=%s", reference_file)) $fatal(1, "+reference is required");
    if (!$value$plusargs("period=%f", period)) period = 0.0;
    if (!$value$plusargs("phase=%f", clock_phase)) clock_phase = 0.0;
    if (!$value$plusargs("offset=%f", offset_shift)) offset_shift = 0.0;
    if (!$value$plusargs("release=%f", reset_release)) reset_release = -1.0;
    if (!$value$plusargs("start_rise=%f", start_rise)) start_rise = -1.0;
    if (!$value$plusargs("start_fall=%f", start_fall)) start_fall = -1.0;
    if (!$value$plusargs("dump_step=%f", dump_step)) dump_step = 10e-12;
    if (!$value$plusargs("read_before=%f", read_before)) read_before = 0.1e-9;
    if (!$value$plusargs("wave=%s", wave_file)) wave_file = "";
    if (!$value$plusargs("decisions=%s", decision_file)) decision_file = "";
    read_pwl(signal_file, 1'b0);
    read_pwl(reference_file, 1'b1);
  end

  // photocurrents
  initial begin
    #0;
    forever begin
      iph_sig = signal_at($realtime / NS);
      iph_ref = reference_at($realtime / NS);
      #(lane.STEP * NS);
    end
  end

  // clock, held low without a period
  initial begin
    #0;
    if (period > 0.0) begin
      #((clock_phase - period * $floor(clock_phase / period)) * NS);
      forever begin
        clk = 1'b1;
        #(period / 2.0 * NS);
        clk = 1'b0;
        #(period / 2.0 * NS);
      end
    end
  end

  // reset and cal_start; without a release time the logic stays in reset
  initial begin
    #0;
    rst_n = 1'b0;
    if (reset_release >= 0.0) begin
      #(reset_release * NS);
      rst_n = 1'b1;
    end
  end

  initial begin
    #0;
    if (start_rise >= 0.0) begin
      #(start_rise * NS);
      cal_start = 1'b1;
      #((start_fall - start_rise) * NS);
      cal_start = 1'b0;
    end
  end

  // node voltages
  initial begin
    #0;
    if (wave_file != "") begin
      waves = $fopen(wave_file, "w");
      if (waves == 0) $fatal(1, "cannot open %s", wave_file);
      $fdisplay(waves, "time v(sig) v(ref)");
      forever begin
        $fdisplay(waves, "%.6e %.9e %.9e", $realtime / NS, v_sig, v_ref);
        #(dump_step * NS);
      end
    end
  end

  // each decision: its edge, its input less the trip, and dout read before the next edge
  initial begin
    #0;
    if (decision_file != "") begin
      decisions = $fopen(decision_file, "w");
      if (decisions == 0) $fatal(1, "cannot open %s", decision_file);
      $fdisplay(decisions, "edge margin dout trim half quarter cal_done");
    end
  end

  always @(posedge clk) begin
    if (decision_file != "") fork
      begin : record
        real edge_time;
        real margin;
        edge_time = $realtime / NS;
        #((lane.APERTURE * NS) + 0.001);
        margin = lane.v_in - lane.trip_now;
        #((period - read_before - lane.APERTURE) * NS - 0.001);
        $fdisplay(decisions, "%.6e %.6e %0d %0d %0d %0d %0d", edge_time, margin, dout, trim, half, quarter, cal_done);
      end
    join_none
  end

  initial begin
    #0;
    #(stop_time * NS);
    if (waves != 0) $fclose(waves);
    if (decisions != 0) $fclose(decisions);
    $display("model run ended at %.3f ns", $realtime);
    $finish;
  end

endmodule
