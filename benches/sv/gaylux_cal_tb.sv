`timescale 1ns/1ps

module gaylux_cal_tb;

  localparam real PERIOD = 4.0;
  localparam integer SEARCH_CYCLES = 45;
  localparam integer SEARCH_LIMIT = 60;
  localparam integer GATE_WINDOW = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic       force_code = 1'b0;
  logic [4:0] forced_trim = 5'b00000;
  logic       forced_half = 1'b0;
  logic       forced_quarter = 1'b0;
  real        offset_shift = 0.0;
  wire        dout;
  wire  [4:0] trim;
  wire        half;
  wire        quarter;
  wire        cal_done;
  real        v_sig;
  real        v_ref;

  integer failures = 0;
  integer clock_edges = 0;
  integer gated_edges = 0;
  integer done_rises = 0;
  integer done_falls = 0;
  integer half_low_holds = 0;
  integer half_high_holds = 0;

  gaylux_cal dut (
    .clk(clk),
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
    .cal_done(cal_done)
  );

  // the dark nodes barely move, so a coarse step serves
  gaylux_lane_model #(.STEP(50e-12)) lane (
    .iph_sig(0.0),
    .iph_ref(0.0),
    .clk(clk),
    .trim(trim),
    .half(half),
    .quarter(quarter),
    .offset_shift(offset_shift),
    .dout(dout),
    .v_sig(v_sig),
    .v_ref(v_ref)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // edge counters
  always @(posedge clk) clock_edges++;
  always @(posedge dut.gated_clock) gated_edges++;
  always @(posedge cal_done) done_rises++;
  always @(negedge cal_done) done_falls++;

  // watchdog in simulated time
  // forced code helpers
  task automatic check_outputs(input string name, input logic [4:0] code, input logic code_half,
                               input logic code_quarter, input logic done);
    if (trim !== code || half !== code_half || quarter !== code_quarter || cal_done !== done)
      fail(name, $sformatf("trim %b half %b quarter %b cal_done %b, expected %b %b %b %b", trim, half, quarter,
                           cal_done, code, code_half, code_quarter, done));
  endtask

  task automatic hold_outputs(input string name, input integer cycles, input logic [4:0] code, input logic code_half,
                              input logic code_quarter, input logic done);
    integer misses;
    misses = 0;
    repeat (cycles) begin
      @(posedge clk);
      #0.5;
      if (trim !== code || half !== code_half || quarter !== code_quarter || cal_done !== done)
        misses++;
    end
    if (misses != 0)
      fail(name, $sformatf("outputs left %b %b %b %b in %0d of %0d cycles, now trim %b half %b quarter %b cal_done %b",
                           code, code_half, code_quarter, done, misses, cycles, trim, half, quarter, cal_done));
  endtask

  task automatic gate_quiet(input string name);
    integer start_count;
    start_count = gated_edges;
    repeat (GATE_WINDOW) @(posedge clk);
    #0.5;
    if (gated_edges != start_count)
      fail(name, $sformatf("%0d gated clock edges in %0d cycles", gated_edges - start_count, GATE_WINDOW));
  endtask

  // returns half a nanosecond after the second edge, when force_sync has caught up
  task automatic set_force(input logic value);
    @(posedge clk);
    #1;
    force_code = value;
    repeat (2) @(posedge clk);
    #0.5;
  endtask

  // returns 1 ns after the given edge counted from the rise of cal_start
  task automatic start_search(input real offset, input integer cycles);
    offset_shift = offset;
    @(posedge clk);
    #1;
    cal_start = 1'b1;
    @(posedge clk);
    #1;
    cal_start = 1'b0;
    repeat (cycles - 1) @(posedge clk);
    #1;
  endtask

  // g. force while idle after a search
  task automatic force_idle(input string name, input real offset);
    logic [4:0] searched;
    logic       searched_half;
    integer falls;
    search({name, ": search"}, offset);
    check_code({name, ": search"});
    searched = trim;
    searched_half = half;
    falls = done_falls;
    forced_trim = ~searched;
    forced_half = ~searched_half;
    forced_quarter = 1'b0;

    set_force(1'b1);
    check_outputs({name, ": forced"}, ~searched, ~searched_half, 1'b0, 1'b1);
    hold_outputs({name, ": held"}, 20, ~searched, ~searched_half, 1'b0, 1'b1);

    set_force(1'b0);
    check_outputs({name, ": released"}, searched, searched_half, 1'b1, 1'b1);
    hold_outputs({name, ": after release"}, 20, searched, searched_half, 1'b1, 1'b1);
    if (done_falls != falls)
      fail({name, ": cal_done"}, $sformatf("cal_done fell %0d times", done_falls - falls));
  endtask

  // h. force in a search: during it, across its end and falling before its end
  task automatic force_in_search(input string name, input integer stop, input integer held);
    integer rises;
    forced_trim = 5'b01011;
    forced_half = 1'b1;
    forced_quarter = 1'b1;
    start_search(offset_at(7, 0.2), stop);
    rises = done_rises;
    force_code = 1'b1;
    repeat (2) @(posedge clk);
    #0.5;
    check_outputs({name, ", forced"}, 5'b01011, 1'b1, 1'b1, 1'b0);
    hold_outputs({name, ", held"}, held, 5'b01011, 1'b1, 1'b1, 1'b0);

    @(posedge clk);
    #1;
    force_code = 1'b0;
    repeat (2) @(posedge clk);
    #0.5;
    check_reset_state({name, ", released"});
    hold_outputs({name, ", after release"}, SEARCH_LIMIT, 5'b10000, 1'b0, 1'b0, 1'b0);
    if (done_rises != rises)
      fail(name, $sformatf("cal_done rose %0d times after the force", done_rises - rises));
    gate_quiet({name, ", gate after release"});

    search({name, ", next search"}, offset_at(23, -0.2));
    check_code({name, ", next search"});
  endtask

  task automatic forces_in_search();
    integer during [3] = '{2, 13, 24};
    integer across [2] = '{37, 42};
    integer falling [2] = '{5, 14};
    foreach (during[i])
      force_in_search($sformatf("force during search: %0d cycles in", during[i]), during[i], SEARCH_LIMIT);

    // a force from cycle 42 is the last to reach the search before its end at cycle 45
    foreach (across[i])
      force_in_search($sformatf("force across search end: %0d cycles in", across[i]), across[i], 20);

    foreach (falling[i])
      force_in_search($sformatf("force falls mid-search: %0d cycles in", falling[i]), falling[i], 6);
  endtask

  // i. cal_start while forced, falling before the force or held through its fall
  task automatic start_while_forced(input string name, input logic held);
    logic [4:0] searched;
    logic       searched_half;
    integer rises;
    integer falls;
    search({name, ": search"}, offset_at(10, held ? 0.2 : -0.2));
    check_code({name, ": search"});
    searched = trim;
    searched_half = half;
    forced_trim = 5'b11010;
    forced_half = ~searched_half;
    forced_quarter = 1'b0;

    // the target moves, so that a search that starts would show
    offset_shift = offset_at(25, 0.1);
    rises = done_rises;
    falls = done_falls;
    set_force(1'b1);
    #0.5;
    cal_start = 1'b1;
    hold_outputs({name, ": cal_start high"}, 10, 5'b11010, ~searched_half, 1'b0, 1'b1);
    if (!held) begin
      #0.5;
      cal_start = 1'b0;
      hold_outputs({name, ": cal_start fallen"}, 10, 5'b11010, ~searched_half, 1'b0, 1'b1);
    end

    set_force(1'b0);
    check_outputs({name, ": released"}, searched, searched_half, 1'b1, 1'b1);
    hold_outputs({name, ": after release"}, SEARCH_LIMIT, searched, searched_half, 1'b1, 1'b1);
    if (held) begin
      #0.5;
      cal_start = 1'b0;
      hold_outputs({name, ": cal_start fallen"}, 10, searched, searched_half, 1'b1, 1'b1);
    end
    if (done_rises != rises || done_falls != falls)
      fail(name, $sformatf("cal_done fell %0d and rose %0d times", done_falls - falls, done_rises - rises));
    gate_quiet({name, ": gate"});

    cal_start = 1'b1;
    await_done({name, ": new rise"}, 1);
    check_code({name, ": new rise"});
  endtask

  // j. reset while forced
  task automatic reset_while_forced();
    integer start_count;
    search("reset while forced: search", offset_at(18, 0.25));
    check_code("reset while forced: search");
    forced_trim = 5'b00101;
    forced_half = 1'b1;
    forced_quarter = 1'b1;
    set_force(1'b1);
    check_outputs("reset while forced: forced", 5'b00101, 1'b1, 1'b1, 1'b1);

    @(posedge clk);
    #1;
    rst_n = 1'b0;
    #0.5;
    check_reset_state("reset while forced: at assertion");
    repeat (3) @(posedge clk);
    #1;
    check_reset_state("reset while forced: held");

    start_count = gated_edges;
    rst_n = 1'b1;
    @(posedge clk);
    #0.5;
    check_reset_state("reset while forced: one edge after release");
    @(posedge clk);
    #0.5;
    check_outputs("reset while forced: two edges after release", 5'b00101, 1'b1, 1'b1, 1'b0);
    if (gated_edges - start_count != 2)
      fail("reset while forced: gate", $sformatf("%0d gated clock edges in the two cycles after release",
                                                 gated_edges - start_count));
    #(2.0 * PERIOD);
    gate_quiet("reset while forced: gate after release");

    set_force(1'b0);
    check_reset_state("reset while forced: force released");
    search("reset while forced: next search", offset_at(4, 0.3));
    check_code("reset while forced: next search");
  endtask

  // k. a forced code changed while forced, at several phases against the edge
  task automatic forced_code_changes();
    real phases [4] = '{0.3, 1.5, 2.5, 3.7};
    logic [4:0] before_code;
    logic       before_half;
    logic       before_quarter;
    logic       before_done;
    integer start_count;
    integer misses;
    before_code = trim;
    before_half = half;
    before_quarter = quarter;
    before_done = cal_done;
    forced_trim = 5'b00000;
    forced_half = 1'b0;
    forced_quarter = 1'b0;
    set_force(1'b1);
    #(3.0 * PERIOD);

    start_count = gated_edges;
    misses = 0;
    for (integer step = 0; step < 64; step++) begin
      @(posedge clk);
      #(phases[step % 4]);
      forced_trim = step[4:0] ^ 5'b10110;
      forced_half = step[0] ^ step[5];
      forced_quarter = step[1] ^ step[3];
      #0.1;
      if (trim !== forced_trim || half !== forced_half || quarter !== forced_quarter)
        misses++;
    end
    if (misses != 0)
      fail("forced code changes", $sformatf("outputs missed the forced code at %0d of 64 changes", misses));
    if (gated_edges != start_count)
      fail("forced code changes: gate", $sformatf("%0d gated clock edges over 64 changes", gated_edges - start_count));

    set_force(1'b0);
    check_outputs("forced code changes: released", before_code, before_half, before_quarter, before_done);
  endtask

  // l. gate closed while forced and idle, from three cycles after force_code changed
  task automatic forced_gate_closes();
    real phases [4] = '{0.25, 1.0, 2.1, 3.75};
    forced_trim = 5'b01110;
    forced_half = 1'b1;
    forced_quarter = 1'b0;
    foreach (phases[i]) begin
      @(posedge clk);
      #(phases[i]);
      force_code = 1'b1;
      #(3.0 * PERIOD);
      gate_quiet($sformatf("forced gate: force rose %.2f ns past the edge", phases[i]));
      if (trim !== 5'b01110 || half !== 1'b1 || quarter !== 1'b0)
        fail($sformatf("forced gate: force rose %.2f ns past the edge", phases[i]),
             $sformatf("trim %b half %b quarter %b, expected the forced 01110 1 0", trim, half, quarter));

      @(posedge clk);
      #(phases[i]);
      force_code = 1'b0;
      #(3.0 * PERIOD);
      gate_quiet($sformatf("forced gate: force fell %.2f ns past the edge", phases[i]));
    end
  endtask

  task automatic forced_code();
    force_idle("force idle, half low", offset_at(20, 0.15));
    force_idle("force idle, half high", offset_at(13, -0.3));
    forces_in_search();
    start_while_forced("start while forced", 1'b0);
    start_while_forced("start held through the force", 1'b1);
    reset_while_forced();
    forced_code_changes();
    forced_gate_closes();
  endtask

  initial begin : watchdog
    integer limit_us;
    limit_us = 400;
    void'($value$plusargs("timeout_us=%d", limit_us));
    #(limit_us * 1000.0);
    $fatal(1, "watchdog: no verdict after %0d us of simulated time", limit_us);
  end

  task automatic fail(input string name, input string seen);
    $display("FAIL %s: %s", name, seen);
    failures++;
  endtask

  // trip law of the model
  // a setting counts half units, code and half its upper five bits and its lowest
  function automatic real lsb_at(input integer code);
    return lane.trim_shift(code + 1, 1'b0, 1'b0) - lane.trim_shift(code, 1'b0, 1'b0);
  endfunction

  function automatic real setting_trip(input integer setting, input logic setting_quarter);
    return lane.trip(setting / 2, setting % 2, setting_quarter, v_ref);
  endfunction

  // the search holds the highest setting whose dark decision is low, or setting 0
  function automatic integer expected_setting();
    integer found;
    found = 0;
    for (integer setting = 0; setting < 64; setting++)
      if ((v_sig - v_ref) <= setting_trip(setting, 1'b0))
        found = setting;
    return found;
  endfunction

  // offset_shift that leaves the input steps LSB above the trip of code with half high and
  // quarter low, which divides the two settings of code
  function automatic real offset_at(input integer code, input real steps);
    real bare;
    bare = lane.trip(code, 1'b1, 1'b0, v_ref) - offset_shift;
    return (v_sig - v_ref) - steps * lsb_at(code) - bare;
  endfunction

  // the held setting must be the expected one, and the input must lie between the trips of
  // the held setting and the next one, with quarter low, as the search left them
  task automatic check_code(input string name);
    integer setting;
    integer expected;
    real remaining;
    real below;
    real above;
    // reduction rather than $isunknown, which Icarus 13 gets wrong on a concatenation
    if ((^{trim, half, quarter, cal_done}) === 1'bx) begin
      fail(name, $sformatf("unknown outputs, trim %b half %b quarter %b cal_done %b", trim, half, quarter, cal_done));
      return;
    end
    if (quarter !== 1'b1 || cal_done !== 1'b1)
      fail(name, $sformatf("quarter %b cal_done %b after the search", quarter, cal_done));
    if (half)
      half_high_holds++;
    else
      half_low_holds++;

    setting = {trim, half};
    expected = expected_setting();
    if (setting != expected)
      fail(name, $sformatf("held trim %b half %b, expected %b %b", trim, half, expected[5:1], expected[0]));

    remaining = (v_sig - v_ref) - setting_trip(setting, 1'b1);
    below = setting_trip(setting + 1, 1'b0) - setting_trip(setting, 1'b1);
    above = setting_trip(setting, 1'b0) - setting_trip(setting, 1'b1);
    if (remaining <= below || remaining > above)
      fail(name, $sformatf("held setting %0d.%0d leaves %.3f mV, outside %.3f to %.3f mV",
                           trim, half ? 5 : 0, remaining * 1e3, below * 1e3, above * 1e3));
  endtask

  task automatic check_reset_state(input string name);
    if (trim !== 5'b10000 || half !== 1'b0 || quarter !== 1'b0 || cal_done !== 1'b0)
      fail(name, $sformatf("trim %b half %b quarter %b cal_done %b, expected 10000 0 0 0", trim, half, quarter,
                           cal_done));
  endtask

  // cal_start must have risen 1 ns after an edge; drop is the edge after which it falls, 0 for never
  task automatic await_done(input string name, input integer drop);
    integer cycles;
    integer rises;
    integer falls;
    integer quarter_misses;
    logic   was_done;
    cycles = 0;
    rises = done_rises;
    falls = done_falls;
    quarter_misses = 0;
    was_done = cal_done;
    while (done_rises == rises && cycles < SEARCH_LIMIT) begin
      @(posedge clk);
      #0.5;
      cycles++;
      if (cycles == drop)
        cal_start = 1'b0;
      if (quarter !== cal_done)
        quarter_misses++;
    end
    if (quarter_misses != 0)
      fail(name, $sformatf("quarter differed from cal_done in %0d cycles of the search", quarter_misses));
    if (done_rises == rises)
      fail(name, $sformatf("cal_done did not rise within %0d cycles", SEARCH_LIMIT));
    else if (cycles != SEARCH_CYCLES)
      fail(name, $sformatf("cal_done rose %0d cycles after cal_start, expected %0d", cycles, SEARCH_CYCLES));
    if (was_done === 1'b1 && done_falls != falls + 1)
      fail(name, $sformatf("cal_done fell %0d times at the start of the search, expected once", done_falls - falls));
  endtask

  task automatic search(input string name, input real offset);
    offset_shift = offset;
    @(posedge clk);
    #1;
    cal_start = 1'b1;
    await_done(name, 1);
  endtask

  // a. offsets about several codes
  task automatic offsets();
    integer centres [5] = '{3, 8, 16, 24, 29};
    real steps;
    string name;
    half_low_holds = 0;
    half_high_holds = 0;
    foreach (centres[i]) begin
      for (integer k = -21; k <= 20; k++) begin

        // steps fall midway between tenths of an LSB, clear of the trips at whole and half LSB
        steps = 0.1 * k + 0.05;
        name = $sformatf("offsets: code %0d %.2f LSB", centres[i], steps);
        search(name, offset_at(centres[i], steps));
        check_code(name);
      end
    end
    if (half_low_holds == 0 || half_high_holds == 0)
      fail("offsets", $sformatf("%0d searches held half low and %0d held it high", half_low_holds, half_high_holds));
  endtask

  // each code held with half low and with half high, a quarter unit from its trips
  task automatic halves();
    integer codes [6] = '{0, 1, 15, 16, 30, 31};
    string name;
    foreach (codes[i]) begin
      name = $sformatf("halves: code %0d, half low", codes[i]);
      search(name, offset_at(codes[i], 0.25));
      check_code(name);
      if (trim !== codes[i] || half !== 1'b0)
        fail(name, $sformatf("held trim %b half %b", trim, half));

      name = $sformatf("halves: code %0d, half high", codes[i]);
      search(name, offset_at(codes[i], -0.25));
      check_code(name);
      if (trim !== codes[i] || half !== 1'b1)
        fail(name, $sformatf("held trim %b half %b", trim, half));
    end
  endtask

  // b. offsets beyond either end of the trim range
  task automatic beyond_range();
    real margins [2] = '{1.0, 8.0};
    string name;
    foreach (margins[i]) begin
      name = $sformatf("beyond range: %.1f LSB past code 0", margins[i]);
      search(name, offset_at(0, 0.5 + margins[i]));
      check_outputs(name, 5'd0, 1'b0, 1'b1, 1'b1);

      name = $sformatf("beyond range: %.1f LSB past code 31", margins[i]);
      search(name, offset_at(31, -0.5 - margins[i]));
      check_outputs(name, 5'd31, 1'b1, 1'b1, 1'b1);
    end
  endtask

  // c. cal_start held through cal_done, then a second rise
  task automatic held_start();
    logic [4:0] held_code;
    logic       held_half;
    integer gated_before;
    integer clocks_before;
    integer moves;

    offset_shift = offset_at(11, 0.15);
    @(posedge clk);
    #1;
    cal_start = 1'b1;
    await_done("held start: first search", 0);
    check_code("held start: first search");

    held_code = trim;
    held_half = half;
    gated_before = gated_edges;
    clocks_before = clock_edges;
    moves = 0;
    repeat (100) begin
      @(posedge clk);
      #0.5;
      if (trim !== held_code || half !== held_half || quarter !== 1'b1 || cal_done !== 1'b1)
        moves++;
    end
    if (moves != 0)
      fail("held start: restart", $sformatf("outputs left trim %b half %b quarter 1 cal_done 1 in %0d of 100 cycles with cal_start high, now trim %b half %b quarter %b cal_done %b",
                                            held_code, held_half, moves, trim, half, quarter, cal_done));
    if (gated_edges - gated_before != clock_edges - clocks_before)
      fail("held start: gate", $sformatf("%0d gated edges in %0d clock edges with cal_start high",
                                         gated_edges - gated_before, clock_edges - clocks_before));

    // the new offset is in place before the fall, so a restart there would show
    offset_shift = offset_at(21, -0.25);
    #1;
    cal_start = 1'b0;
    repeat (10) @(posedge clk);
    #0.5;
    check_outputs("held start: fall", held_code, held_half, 1'b1, 1'b1);

    #0.5;
    cal_start = 1'b1;
    await_done("held start: second search", 1);
    check_code("held start: second search");
  endtask

  // d. one-period and shorter cal_start pulses at phases against the rising edge
  task automatic pulse(input string name, input real width, input real phase, input logic whole_period);
    logic [4:0] before_code;
    logic       before_half;
    logic       before_quarter;
    integer     rises;
    integer     falls;
    integer     started;

    // the target lies away from the held code, so that a search that starts moves it
    offset_shift = offset_at(trim < 5'd16 ? 22 : 9, 0.2);
    before_code = trim;
    before_half = half;
    before_quarter = quarter;
    rises = done_rises;
    falls = done_falls;
    @(posedge clk);
    #(phase);
    cal_start = 1'b1;
    #(width);
    cal_start = 1'b0;
    repeat (SEARCH_LIMIT) @(posedge clk);
    #0.5;

    started = done_falls - falls;
    if (whole_period && started != 1)
      fail(name, $sformatf("%0d searches started, expected one", started));
    else if (started > 1)
      fail(name, $sformatf("%0d searches started", started));
    if (done_rises - rises != started)
      fail(name, $sformatf("cal_done fell %0d and rose %0d times", started, done_rises - rises));
    if (started == 0 && (trim !== before_code || half !== before_half || quarter !== before_quarter))
      fail(name, $sformatf("no search started, yet trim %b half %b quarter %b became %b %b %b", before_code,
                           before_half, before_quarter, trim, half, quarter));
    if (started > 0 && done_rises - rises == started)
      check_code(name);
  endtask

  task automatic pulses();
    real whole_phases [6] = '{0.25, 1.0, 1.9, 2.1, 3.0, 3.75};
    real short_phases [7] = '{0.5, 1.5, 2.5, 3.2, 3.6, 3.75, 3.9};
    real short_widths [2] = '{1.0, 0.3};

    // a held code to start from, with cal_done high
    search("pulses: first search", offset_at(9, 0.2));
    check_code("pulses: first search");

    foreach (whole_phases[i])
      pulse($sformatf("pulses: %.1f ns at %.2f ns past the edge", PERIOD, whole_phases[i]),
            PERIOD, whole_phases[i], 1'b1);
    foreach (short_widths[w])
      foreach (short_phases[i])
        pulse($sformatf("pulses: %.1f ns at %.2f ns past the edge", short_widths[w], short_phases[i]),
              short_widths[w], short_phases[i], 1'b0);
  endtask

  // e. reset in mid-search
  task automatic reset_mid_search();
    integer stops [6] = '{2, 6, 13, 24, 37, 44};
    integer start_count;
    string name;
    foreach (stops[i]) begin
      name = $sformatf("reset: %0d cycles into the search", stops[i]);
      offset_shift = offset_at(14, 0.3);
      @(posedge clk);
      #1;
      cal_start = 1'b1;
      repeat (stops[i]) begin
        @(posedge clk);
        #1;
        cal_start = 1'b0;
      end
      rst_n = 1'b0;
      #0.5;
      check_reset_state({name, ", at assertion"});
      repeat (3) @(posedge clk);
      #1;
      check_reset_state({name, ", held"});
      rst_n = 1'b1;
      repeat (5) @(posedge clk);
      #0.5;
      check_reset_state({name, ", after release"});

      // nothing may run on its own after release, longer than a whole search
      start_count = gated_edges;
      repeat (SEARCH_CYCLES + 7) @(posedge clk);
      #0.5;
      check_reset_state({name, ", idle after release"});
      if (gated_edges != start_count)
        fail({name, ", idle after release"}, $sformatf("%0d gated clock edges with cal_start low",
                                                       gated_edges - start_count));

      search({name, ", next search"}, offset_at(19, -0.3));
      check_code({name, ", next search"});
    end
  endtask

  // f. gate closed once the search is over and cal_start is low, up to the next rise
  task automatic quiet_gate(input string name, input string next_name, input real next_offset);
    integer start_count;
    #(3.0 * PERIOD);
    start_count = gated_edges;
    offset_shift = next_offset;
    repeat (GATE_WINDOW) @(posedge clk);
    #1;
    if (gated_edges != start_count)
      fail(name, $sformatf("%0d gated clock edges in %0d cycles", gated_edges - start_count, GATE_WINDOW));
    cal_start = 1'b1;
    await_done(next_name, 1);
    check_code(next_name);
  endtask

  task automatic gate_closes();
    search("gate: after a pulse", offset_at(6, -0.1));
    check_code("gate: after a pulse");
    quiet_gate("gate: after a pulse", "gate: reopens", offset_at(26, 0.1));

    offset_shift = offset_at(17, 0.35);
    @(posedge clk);
    #1;
    cal_start = 1'b1;
    await_done("gate: cal_start held", 0);
    check_code("gate: cal_start held");
    repeat (5) @(posedge clk);
    #1.7;
    cal_start = 1'b0;
    quiet_gate("gate: cal_start held", "gate: reopens after the hold", offset_at(12, -0.15));
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #1;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    offsets();
    halves();
    beyond_range();
    held_start();
    pulses();
    reset_mid_search();
    gate_closes();
    forced_code();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
