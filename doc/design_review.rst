Design review
=============

The plan of the lane was reviewed before design work began, and a second review of the plan followed. Each finding is listed with the case that fails, its severity, the fix and the test or run that covers it. Findings that stay open are on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A half unit that is present during the search and after it shifts every code alike, so a sample with 4.6 mV at code 16 keeps that residual while the code error reads zero.
     - serious
     - The INTS half unit (HALF) is low during the search and high once the code is held, so the held setting is rounded. The INTR bank is tied at 10000 with its half unit off.
     - offset_trimmed over 20 samples at every corner, and logic_bench, whose first case steps the offset by 0.1 LSB over two LSB of either sign about codes 3, 8, 16, 24 and 29 and holds every residual to half the local LSB.
   * - DR2
     - With a regular-threshold tail in triode, the pair's I/gm changes between dark calibration and lit use, and a large sample regains 1.5 to 2.3 mV once lit.
     - serious
     - pfet_01v8_lvt input and cross-coupled pairs over a pfet_01v8 tail. The cross-coupled pair has its body on its source, so integration ends near 0.5 V.
     - The offset bench prints lsb_dark_mv and lsb_lit_mv at every corner over 20 samples.
   * - DR3
     - A compressing trim spans only 11 to 12 mid-scale LSB above code 16, and at a small LSB the up range misses 40 mV.
     - serious
     - Mid-scale LSB of 3.5 to 6 mV over corners and trim gain spread of at most 1.7.
     - trim_range_up and trim_range_down at every corner, and the 32-code trip sweep at ss_n40C_1v62 and ff_n40C_1v98 (``make trim-sweep``). trim_range_up is short at ss_n40C_1v62 and stands on the pending list.
   * - DR4
     - Velocity saturation takes the fall-to-rise ratio at m = 0.55 from 0.785 down to about 0.74.
     - serious
     - m is at most 0.45 at ss_105C_1v62 and 50 uA, with the load's L at 1 um.
     - fall_rise_ratio at every corner, and the measurement test that reads 1.00 on an RC step and 0.785 on a square-law triode node at m = 0.55.
   * - DR5
     - About 15 flops clocked at 250 MHz draw 150 uW, and the logic in d_cosim draws nothing from VDD.
     - serious
     - The logic's clock passes the kit clock gate sky130_fd_sc_hd__dlclkp_1, open only from cal_start until the search is done and cal_start is low. The prbs bench runs that cell as transistors on VDD and measures power with the code held.
     - power_typ, and the logic_bench case that counts gated clock edges from three cycles after cal_done while cal_start is low.
   * - DR6
     - The argmax of the worst-case difference lands at the end of the bit, where a 0-then-1 at ff_n40C_1v98 has a margin from 18 mV to -3 mV.
     - moderate
     - The clock is placed at the centre of the window where the worst-case difference stays within 90 % of its largest value, less the latch's aperture delay, and the prbs bench prints the window's width.
     - The prbs bench at every corner, and the run with the clock moved 0.5 ns either way at tt_025C_1v80 (``make clock-shift``).
   * - DR7
     - At 0.1 s a simulated ns, 80 offset samples with their calibrations take 87 core-minutes.
     - moderate
     - The offset bench runs its own five-step search in an ngspice control loop and starts each trip from the operating point, at most 120 decisions a sample.
     - The time of one offset sample and one cal run (``make bench-times``), and the CI time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A cal_start held high through cal_done either restarts the search on lit detectors (level start) or is missed on its next rise, because the gated clock stops before the edge detector sees it low.
     - serious
     - One search starts on each rise of cal_start, seen through a two-flop synchroniser. The clock enable stays open until cal_start has been sampled low, and cal_done is cleared when a search starts.
     - logic_bench holds cal_start high for 100 cycles after cal_done, checks that nothing restarts and that the gate stays open, then checks a second search on the next rise.
   * - 2
     - A signed code error passes a search that ends three codes low.
     - serious
     - code_error_lsb is the magnitude of sar_code minus sweep_code. sweep_code is the last code before the dark decision first goes high, swept with HALF low. The bench fails when either code is missing.
     - cal_code at every corner over 5 samples, and the tests of the code measurement.
   * - 3
     - At ff_n40C_1v98 the code-31 trip lies below zero signal current, so a search that only steps the signal current cannot reach it.
     - moderate
     - For code 31 the signal current is held at its code-16 trip and the reference current is raised until the decision changes. The shift of V(SIG) minus V(REF) is reported. The same trap held for other lit trips with large offsets, so every lit search raises the reference current once the signal current would fall below zero, and a search that never sees the decision change fails the run.
     - trim_range_up at every corner, and every offset row, whose runs fail when a search finds no trip.

Changes after the reviews
-------------------------

Three changes to the plan came out of the first simulations, and were reviewed in the same way by a reviewer with no part in them, working from the specification, the plan and the netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Every trim bit line has a two-inverter driver inside the trim array, its last stage scaled with the line's units, so the array gains a VDD port.
     - With one external driver a line, the 16-unit line followed INTS during integration and code 16 tripped with code 15 at ff_n40C_1v98.
   * - The cross-coupled pfet_01v8_lvt pair has its body on its own source, each device in a well of its own.
     - With the body at VDD, integration ran to about 1 V before regeneration, past the point where the trim units lose their channel.
   * - The input pair is 6.4 um2 a device instead of 15 um2.
     - The pair's channel charge dominates the lane's power, and 15 um2 would take the lane far over 200 uW.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pair's threshold mismatch between the two sides is 10.89 mV um times the square root of 2 over 6.4 um2, or 6.1 mV (4.3 mV a device), against the plan's 4 mV. The largest of 20 samples grows to about 13 mV, and the allowance of 1 mV for the change of trim gain between dark and lit was sized for 10 mV.
     - moderate
     - None. Three recorded attempts (note "Input pair above its mismatch budget") show that a 7.4 um2 pair, 4.0 mV a device, takes the extracted lane past 200 uW and the up range at ss_n40C_1v62 under 40 mV. The item stands on the pending list as out of reach in this topology.
     - offset_trimmed, and lsb_dark_mv against lsb_lit_mv, over 20 samples at every corner.
   * - R2
     - Each cross-coupled well adds a well-to-substrate junction to its integrating node that the transistor models do not carry, about 6.5 fF at zero bias, so the schematic overstated the trim gain and understated the power.
     - moderate
     - The schematic carries 4 fF on each integrating node for its well, averaged over the swing, until the drawn core gives the extracted figure.
     - power_typ, trim_range_up and trim_range_down.

The reviewer also worked the following cases, which held: the bit lines weigh 16, 8, 4, 2 and 1 within 0.2 % with no lag at the carry at ff_n40C_1v98 and ss_n40C_1v62, the half unit weighs 0.51 of a unit, a bit line rises at most 6 mV above VDD during the ramp, the drivers add no static current, no drain-to-well junction of the cross-coupled devices forward-biases by more than 60 mV in steady clocking or on a 100 ns supply ramp, and the integrating nodes sit at 0.33 to 0.58 V when an output reaches 0.2 V.

Review of the first landed lane
-------------------------------

The first landed lane was reviewed as a whole, and the findings were repaired in the work that drew the core. The figures below come from the sign-off run named in the README unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Every decision of the offset bench started from a DC operating point and one edge. At ss_105C_1v62 the untrimmed offset read -22.0 mV that way and -9.1 mV after four clock cycles, so the offset rows were not the lane's figures.
     - serious
     - The offset bench runs each sample in one transient on a clock at the row's rate, changing the code or the currents between cycles. One warm-up cycle after each change is enough, and each search step judges two consecutive edges, because at ss_105C_1v62 the decision alternates over about 1 mV (the note "Offset moved by the clock's own kick at slow and hot" gives the cause).
     - Every offset row, and the warm-up record (``make warmup``) at ss_105C_1v62 and ss_n40C_1v62.
   * - L2
     - The lane drew 195.2 uW at tt_025C_1v80 with estimated wiring, leaving nothing for the drawn core's wires.
     - serious
     - The latch was re-budgeted (minimum-length tail, minimum-width trim units of longer channel) and the core drawn. The extracted lane draws 188.9 uW, which includes about 15 uW for the kickback cancellers.
     - power_typ on the extracted core, with the shortfall of the well junctions written beside it in the README.
   * - L3
     - The mid-scale trim step was 2.5 mV at ss_n40C_1v62 and 5.1 mV at ff_n40C_1v98, a spread of 2.0, and the up range missed 40 mV at ss_n40C_1v62.
     - serious
     - The re-budget made the units 0.42 um wide with a 0.24 um channel, so overlap and junction are small against the switched area, and moved the tail to minimum length. The up range is met at every corner over 20 samples. The spread is 1.72 on the extracted core, short of the aim of 1.6, and stands on the pending list.
     - trim_range_up, trim_range_down and offset_trimmed over 20 samples at every corner, and the trim sweep (``make trim-sweep``).
   * - L4
     - Clocked decisions before each of 70 decisions would take the offset rows past the CI budget.
     - serious
     - One transient a sample with stop, alter and resume, and no LSB searches in the row bench. Two samples side by side take 32.5 s at ss_105C_1v62 on the extracted core, against a budget of 45 s for one.
     - The bench-time record (``make bench-times``) and the CI time in the README.
   * - L5
     - A check of no gated clock edge from one cycle after cal_done fails on a correct design while cal_start is held.
     - serious
     - The check counts gated edges from three cycles after cal_done is high and cal_start is low, until the next rise of cal_start. The held case expects the gate open while cal_start is high. The datasheet states the rule.
     - logic_bench, after a short pulse and after a held cal_start.
   * - L6
     - Eleven halvings of 300 uA left a 1.7 mV grid at ss_105C_1v62, and the last point tested was reported as the trip.
     - moderate
     - A trip is the midpoint of its final bracket, whose width is checked in V(SIG) minus V(REF) and must be at most 0.3 mV, or the run fails. The warm-up record searches to 0.1 mV.
     - Every offset row, and the warm-up record.
   * - L7
     - Kickback through the unequal detector impedances put the untrimmed offset at -10 to -27 mV, and calibration spent 4 to 6 codes on it.
     - moderate
     - A kickback canceller on each input, driven by CLKB. The untrimmed offset over 20 samples a corner now runs from -24.2 to 16.7 mV on the extracted core, with means of -6.7 to 1.5 mV over the corners.
     - offset_untrimmed at every corner over 20 samples.

Latch re-budget
---------------

The re-budget changed the trim units, added the kickback cancellers and enlarged the clock inverter. A reviewer with no part in it read the specification, the plan and the netlists, and simulated the schematic at the four corners. The tail's length and the cancellers' final width were set after the review, from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - The first re-budget missed the plan's trim budget without mismatch: 3.46 mV at ss_n40C_1v62 against at least 3.5, 6.17 mV at ff_n40C_1v98 against at most 6, and a spread of 1.78 against 1.7. Half a step of rounding at 5.7 to 7.7 mV leaves 3.0 to 4.0 mV at ff_n40C_1v98.
     - serious
     - The tail went to minimum length, which lowered the pair's I/gm at the fast corner, and the units to a 0.24 um channel. The mid-scale step is 5.55 mV at ff_n40C_1v98 (5.5 to 5.9 mV near the held codes) and 3.22 mV at ss_n40C_1v62 on the extracted core. The budget of the spread is still missed and stands on the pending list.
     - offset_trimmed over 20 samples at every corner, and the trim sweep.
   * - R4
     - The trim units were nfet_01v8_lvt, while the specification names nfet_01v8 units.
     - serious
     - The units are nfet_01v8 again (note "Trim units drawn in the wrong device").
     - The netlists, and LVS of the drawn core.
   * - R5
     - With the cancellers, V(SIG) minus V(REF) at the clock edge still sits 16 mV low at ss_105C_1v62, dark and lit, so a bench that read the input at the edge would fail offset_trimmed with no mismatch.
     - moderate
     - The offset bench reads the input as the DC difference that the photocurrents set, so the residue counts as offset and is trimmed with it.
     - offset_trimmed at ss_105C_1v62 and tt_025C_1v80.
   * - R6
     - Two ramp methods put the same trip 1.2 to 2.2 mV apart, so step figures from ramps were not good to 1 mV.
     - moderate
     - Steps are taken from the clocked trip sweep, which brackets each trip to 0.3 mV with two judged edges a step.
     - The trim sweep.

The reviewer also worked these cases, which held: the half unit weighs 0.49 to 0.52 of its neighbouring step, the bit-4 carry is monotonic at ss_n40C_1v62 and ff_n40C_1v98, dark calibration lands within 0.5 mV of the lit trip at those two corners with no mismatch, the cancellers add 4 % to the detector node's rise and fall with the ratio unchanged, CLKB swings 38 mV below ground at most at tt_025C_1v80, and the worst decision over the PRBS7 run at tt_025C_1v80 took 0.66 ns.

The extraction of the drawn core found one more fault, the unequal coupling of the latch outputs to CLKB, described in the note "Offset from unequal clock coupling on the latch outputs".

Model, logic benches and flow
-----------------------------

The real-number model and its bench, the logic's self-checking bench and reset test, the flow bench and the planted faults were reviewed by a reviewer given the specification, the plan and the netlists. Their first versions were committed while the review ran, and the fixes below followed in their own commit before the sign-off run. The reviewer ran the benches at tt_025C_1v80 and replayed the flow's final layout with other Liberty files.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The flow's slow corner was the kit's ss_100C_1v60 alone. At ss_n40C_1v60 the clock gate's enable path (a synchroniser flop, an or4 of 1.46 ns and an o21a into GATE) missed setup by 0.172 ns with the 5 % derate.
     - serious
     - The flow repairs at ss_n40C_1v60, and the bench times each corner at both ends of the temperature range and reports the worse. The enable's or of the synchroniser stages and the search state moved into one flop (awake), which holds the same value after every edge, so GATE sees one gate. Setup slack at the slow corner is now 0.244 ns.
     - flow_setup_slow and flow_hold_slow over ss_n40C_1v60 and ss_100C_1v60, flow_setup_fast and flow_hold_fast over ff_n40C_1v95 and ff_100C_1v95. logic_bench and logic_reset on the changed RTL.
   * - M2
     - The model's dark offset was the middle of the dark code's step, not a measured trip. At ff_n40C_1v98 it read -8.41 mV against a dark trip of -6.49 mV, so a sample shifted by -14.5 mV calibrated to code 11 and left 4.71 mV in the model against 1.19 mV.
     - moderate
     - The model bench runs the offset deck with a sixth search, the untrimmed trip with both detectors dark, and uses it as the dark offset.
     - The model bench at every corner, which prints the transistors' dark code and the model's.
   * - M3
     - The reset test and the logic bench both passed RTL that left the searching register out of reset, which then ran an uncommanded search with the clock gate open.
     - moderate
     - The reset test also counts the search's clock enable as an output, and the reset case waits a whole search after release with cal_start low and requires no gated edge and the reset code.
     - logic_reset and logic_bench, both run on that slip, which they now fail.
   * - M4
     - The diode-connected load was listed as a fault of model_rise, but the model bench stops on it because the offset search finds no trip, so the row would fail on any broken comparison.
     - moderate
     - The entry was dropped. The fault stays a fault of fall_rise_ratio, and ``make model-fault`` records how it moves the model's detector-node figures.
     - The model fault record.
   * - M5
     - The sampler run fed SIG and REF from ideal sources, which removes the kickback on the detector nodes.
     - moderate
     - The nodes are driven by photocurrents into the photodiode model, and the sampling instant is read where the step's own response (the run with the step less the run without it) crosses zero, which leaves the kickback out of the timing.
     - The model bench, and the tests of the step-crossing measurement.
   * - M6
     - The balance and step searches never checked that the decision went both ways, so a trip outside the search range gave a plausible aperture.
     - minor
     - Each search fails the run when every decision went the same way.
     - The model bench.

The reviewer also found the noise figure not named as an estimate, so the model bench prints noise_estimate_uv, and its latch part names the schematic it comes from. The plan lists the flow's power report of the held logic under DR5. That report was not made: OpenSTA keeps the gated clock toggling when the clock gate's enable is held at 0 by case analysis, and reports 216 uW of clock and register power for logic that draws 3.2 uW as transistors in the prbs bench. DR5 is covered by power_typ, with the clock gate simulated as transistors, and by the logic bench.

These cases held: the model's code equals the transistors' dark code at the four corners, its trim law agrees with the 32-code trip sweep within 0.63 mV, its load law fits the DC curve to a relative error of 3e-8, its rise is within 0.8 % of the extracted core's, the AC capacitance and the noise bandwidth are computed correctly (the window overstates sigma by about 1.2 times), the SDC carries the 4 ns clock and the 5 % derate, and the logic bench holds DR1, L5 and the held cal_start case.

Review of the lane as built, and of the plan beyond the specification
---------------------------------------------------------------------

The plan's section beyond the specification was reviewed by reading the landed netlists, benches, records and pending list, with figures extrapolated from the recorded tables. The runs named below were made afterwards. B2 to B5 concern the lane's modes and input range, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The re-budget's targets start from figures without the wells' junction, so a 42 mV up-range target at ss_n40C_1v62 starts near 41 mV, and the power must fall from about 197 uW counted whole.
     - serious
     - The figures were measured with the junction attached before the latch changed (``make wells-baseline``): 199.14 uW at tt_025C_1v80 with every kit cell from its layout, and trim up of 39.22 to 40.82 mV over 20 samples at ss_n40C_1v62. The power re-budget to 175 uW is the next step of the plan and is not made yet.
     - The starting point in the records (section on the wells), power_typ and trim_range_up in the sign-off run.
   * - B2
     - At 400 Mb/s the extracted latch cannot finish a decision near the trip within the 1.20 ns high phase at the slow corners.
     - serious
     - A FAST input of the lane turns on a second tail leg through a NAND of CLK and FAST, and an equaliser joins INTS and INTR during reset (section "400 Mb/s mode and forced-code test mode" below). The dead zone at Q at 400 Mb/s went from 4.59 to 0.110 mV at ss_n40C_1v62 and from 2.865 to 0.050 mV at ss_105C_1v62 (deadzone bench on commit 82c44fc, and in the clean-clone CI run of commit 543f602).
     - dead_zone_400mbps and ber_400mbps at every corner in the sign-off run named in the README.
   * - B3
     - The calibration logic is timed at 4 ns but would run at 2.5 ns in the 400 Mb/s mode.
     - serious
     - Five attempts at 2.5 ns left the slow corner's setup 1.093 ns short, because the gated clock's latency and a flop's delay leave less than the output mux and the gate's enable need. A sixth divided the logic's clock by two in that mode and met it, but the divider and its mux took every clock edge at 250 Mb/s as well and the lane drew 205.28 uW there, so it was taken out. The flow repairs at 2.5 ns and times both clocks, and the 2.5 ns row stands on the pending list (note "Logic setup at 2.5 ns out of reach at the cold slow corner").
     - flow_setup_slow_400mbps and flow_setup_fast_400mbps of the flow bench in the sign-off run named in the README.
   * - B4
     - The least input level would come from noiseless runs on the nominal sample.
     - moderate
     - Open, with the input-range record.
     - The input-range record, when made.
   * - B5
     - A drift record from typical misses the worst temperature move.
     - moderate
     - Open, with the drift record.
     - The drift record, when made.
   * - B6
     - The pending item for the cross-coupled wells estimated their missing junction at about 1 mV and 5 uW. Attached, it took trim_range_up at ss_n40C_1v62 to 39.22 to 40.82 mV over 20 samples and power_typ to 199.14 uW, and left the 10 uV decision at ss_n40C_1v62 unresolved within the high phase.
     - serious
     - The cross-coupled pfets moved to the VDD well, so no well junction sits on a signal node and the extraction misses none. The item left the pending list (note "Well junctions missing from the extracted core").
     - ``make wells-baseline`` and ``make latch-figures`` (records, section on the wells), and every lane row of the sign-off run.

Wells off the integrating nodes
-------------------------------

The change of the cross-coupled pfets' bodies from their sources to VDD, with the kit cells of the benches taken from their layouts, was reviewed by a reviewer with no part in it, given the specification, the plan and the netlists of commit 8c8310a. The reviewer simulated the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss_105C_1v62 sample 12 holds code 15 and reads a trimmed offset of 3.549 mV, where code 16 would read -1.515 mV. The step there is 5.06 mV, and the mean untrimmed offset of the 20 samples moved from 1.03 to 4.45 mV with the change. The specification's 4 mV holds, but the plan's target of 3.5 mV for the power re-budget does not, where the lane before the change read at most 2.12 mV.
     - moderate
     - None in this change. The residual is half a step plus the dark-to-lit change, as the search's rule allows. The 3.5 mV target belongs to the power re-budget, which takes it up.
     - offset_trimmed over 20 samples at every corner (3.549 mV worst in the sign-off run).
   * - W2
     - Integration ends at 1036 mV at ss_n40C_1v62 (1016 to 1048 mV dark) and 901 mV at ss_105C_1v62, past the point where a trim unit loses its channel (about 0.77 V and 0.83 V by the unit's threshold), while the latch's comment gave 0.6 V.
     - moderate
     - The comment now gives the measured end. The trimunit bench prints the node voltage at which a unit keeps half of its switched capacitance (842 mV at ss_n40C_1v62, 936 mV at ss_105C_1v62), and ``make latch-figures`` records it beside the end of integration. The trim ranges and steps are measured, not inferred from the channel, and grew with the change. The dependence of the trim on VDD is left to the drift record at tt between 1.62 and 1.98 V, which is not made yet.
     - ``make latch-figures`` (records, section on the wells), trim_range_up and trim_range_down at every corner.
   * - W3
     - The slow, cold crossing with low resistance and capacitance gives the same figures as ss_n40C_1v62 to the last digit, because the lane has no kit resistor or capacitor and the extracted wiring does not follow the corner's setting.
     - minor
     - None. The crossings record already states that the passives' corner moves nothing in this lane.
     - The crossings record.

The reviewer also worked these cases, which held: the trim ranges over 20 samples at the four corners (least trim up 44.39 mV at ss_n40C_1v62, least trim down 59.25 mV there), the dark and lit steps at ss_n40C_1v62 and ff_n40C_1v98, the decision times at both slow corners on the nominal sample (1.920 ns for 10 uV at ss_n40C_1v62, lit, and 1.907 ns dark), the kickback residue at the four corners, the power at tt_025C_1v80 (193.02 uW), DRC and LVS of the redrawn core with every pfet body on VDD, no node above VDD in the decision waveforms at both slow corners, and the ff_105C_1v62 crossing on the nominal sample (-0.003 mV trimmed, 71.4 mV up, 95.3 mV down). The reviewer did not simulate a supply ramp, the 80-sample offset run, the prbs and cal benches away from typical, or mismatch of the decision time.

The sign-off run of the change then stopped at ss_105C_1v62 in the prbs and cal benches on "timestep too small" at a clock edge, because every kit cell now came from its layout. The note "Clock edges stopped by the kit cells' small nodes" gives the cause and the fix.

SR latch and buffer drawn, decisions judged at Q
------------------------------------------------

The SR latch's new input inverters (pfet_01v8_lvt pull-ups of 0.84/0.35 um, which put their switching point above the level at which both latch outputs sit during an unresolved decision), the drawn SR latch and buffer with the floor plan's wire loads, and the dead-zone bench and row were reviewed by a reviewer with no part in them, given the specification, the plan and the netlists and benches of commit 0ad1ef2, not the designers' documents. The reviewer ran the dead-zone and decision benches at the four corners and at 400 Mb/s, the timing benches of both blocks at the slow corners, mismatch samples of the SR latch's switching point in plain decks, the planted slow tail, the SR latch with its old inverters in a copy, and the floor plan script. The repairs followed in commits a570549 and f48fda3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The timing shares of the SR latch (0.5 ns) and the buffer's edge (0.2 ns) paired the 1.32 ns decision of ss_n40C_1v62 with the flop's setup at 100 C, quoted a decision time that had grown to 1.36 ns at ss_105C_1v62, and left no margin at the limits. At 400 Mb/s the high phase ends before a 10 mV decision does at ss_n40C_1v62, so the SR latch sees a runt.
     - moderate
     - The budget pairs each slow corner's decision with the flop's setup at the same temperature (1.26 ns with 0.40 ns, 1.36 ns with 0.30 ns), which leaves 0.84 ns at both. The limits became 0.48 ns for the SR latch and 0.18 ns for the buffer's edge, and the comment says that the shares hold once the 400 Mb/s mode decides within its high phase.
     - srlatch_delay and dout_edge at the four corners.
   * - R2
     - At 400 Mb/s and ss_n40C_1v62, an input about 15.15 mV from the balance point left Q at 0.688 V 50 ps before the next rising edge, after a runt on OUTP that peaked at 1.20 V past the falling clock edge.
     - moderate
     - Open, with the 400 Mb/s mode. The dead-zone bench now counts a Q between the rails at the next edge as a bit not taken, so that the mode's row can be measured.
     - The pending item srlatch_runt_400mbps.
   * - R3
     - With Q held between the rails, both threshold searches ended unprepared and the bench printed a dead zone of 0 mV, which the row took as met.
     - moderate
     - The bench fails when Q sits between the rails before a trial edge, and a lower bound needs a cycle that held Q against its input's sign.
     - The deadzone bench, and its tests with every reading between the rails.
   * - R4
     - A dead zone under 0.0127 mV reads to the sign-off tool as a figure printed in the wrong unit, and fails: 0.010 mV at tt_025C_1v80, with ss_n40C_1v62 one search step above that at 0.015 mV.
     - moderate
     - The bench lists dead_zone_mv as printed in its unit.
     - dead_zone at both slow corners.
   * - R5
     - With the old input inverters put back, no row failed: the switching margin at ss_n40C_1v62 was -18.9 mV, and the decision bench that printed it had no row.
     - minor
     - The switching margin is a row at every corner, at least 75 mV, two standard deviations of the switching point under mismatch.
     - srlatch_switch_margin.
   * - R6
     - The balance level was read on the 10 uV input, which resolves early at ff_n40C_1v98: it gave 846.9 mV where the outputs held at the balance point reach 873 mV, so the margin read 139 mV against about 113 mV. The device comment claimed at least 108 mV, against 104.7 mV measured at ss_n40C_1v62.
     - minor
     - The decision bench reads the level at the balance point itself as well, and takes the higher. The comment gives the margin that the bench measures.
     - srlatch_switch_margin.
   * - R7
     - The floor plan's Q route on metal3 crossed the SR latch's QB wire, and its other bend would cross OUTP's riser, so its wire load belonged to a route that would short.
     - minor
     - Q and DOUT run on metal4, and the floor plan script fails when a route meets any of the blocks' metal on its layer but its own two ends.
     - ``make floorplan``.

The reviewer also worked these cases, which held: the OUTP and OUTN loads (SETP 0.5756 fF against RSTP 0.5775 fF extracted, core outputs 4.734 and 4.721 fF, lane wires alike), the dead zone at the four corners at 250 Mb/s (at most 95 uV, at ss_105C_1v62) and dark at ss_105C_1v62, and the planted slow tail, which failed dead_zone with at least 20 mV at ss_n40C_1v62. With both switching points moved 115 mV down at ss_n40C_1v62 no race followed, and one needed about 200 mV on both sides. The reviewer did not run DRC, LVS or the LEF check, the prbs, cal or offset benches, a whole sign-off run, the slow tail at ss_105C_1v62, or the sf and fs corners.

Review of the lane with its wells on VDD
----------------------------------------

The findings V1 to V5 of the review of the lane with its wells on VDD, and the runs that answer them on this lane.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At 400 Mb/s and ss_n40C_1v62 the lane keeps the previous bit for inputs of 1 mV.
     - serious
     - FAST, as for B2. With the bench photodiodes in place of stiff sources the width between the two trips read at Q is a second row, since the detector nodes carry charge from one decision into the next (M1 below).
     - dead_zone_400mbps (deadzone bench) and dead_zone_lit_400mbps (calibrated bench) at every corner in the sign-off run named in the README.
   * - V2
     - The offset, sweep and decision benches judge OUTP minus OUTN, so they would not see stale bits.
     - serious
     - The calibrated bench runs the lane's own dark search at the row's rate through DOUT and the logic, forces the code that it held through the test mode, lights both detectors and reads the trip at Q from a low bit and from a high bit. It misses 4 mV at ss_105C_1v62 (note "Calibrated offset at 400 Mb/s beyond 4 mV at the hot slow corner"), and the row stands on the pending list.
     - offset_calibrated_400mbps at every corner in the sign-off run named in the README.
   * - V3
     - The SR latch's input inverters switched 18 mV below the level of an unresolved decision at ss_n40C_1v62, so both NAND inputs fell together and a decision unresolved at reset ended in a race.
     - moderate
     - pfet_01v8_lvt pull-ups of 0.84/0.35 um in the input inverters (note "SR latch inputs tripped by an unresolved decision").
     - srlatch_switch_margin at every corner (decision bench, which prints the level at the balance point, the extracted SR latch's switching point and their difference), in the sign-off run of commit f48fda3.
   * - V4
     - The plan read a dark code that moves with the rate as an offset that moves.
     - serious for the plan
     - The dark trip itself moves with the rate: at code 16 with HALF low it reads 2.13 mV at 250 Mb/s and 7.03 mV at 400 Mb/s at tt_025C_1v80, and 7.62 and 19.52 mV at ss_105C_1v62, so the code that moves with the rate follows an offset that moves, and with FAST the decisions near the trip are taken, not stale (doc/records.rst, section "400 Mb/s mode").
     - ``make rate-trips`` on commit adb2c2e.
   * - V5
     - A power cut that slows the latch would pass every row while the search reads stale bits, and a larger clock inverter could move power onto the bench's clock supply unseen.
     - moderate
     - The dead zone is a row at 250 Mb/s at both slow corners, at most 0.4 mV, with the planted quarter-width tail that fails it. The prbs bench prints the clock driver's supply power beside the blocks'.
     - dead_zone and the quarter_tail fault, and power_clock_driver_uw of the prbs bench, in the sign-off run of commit f48fda3.

Latch power re-budget
---------------------

The re-budget was reviewed on commit 431d7de (floor plan redrawn, input pair 4.9 um2, cancellers 1.2 um, units l = 0.22 um) by a reviewer given the specification, the plan and the netlists, who ran every case below. B1 of the plan's review asks for the targets to be measured after every move; the runs are named in the last row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The half unit of minimum length switched 0.64 of a unit of l = 0.22 um, so the residual window was -0.64 to +0.36 of a step. At ff_n40C_1v98 with a second draw of 40 samples (``--seed 2``) three samples trimmed to -4.13 to -4.43 mV.
     - serious
     - HALF drives a device of l = 0.24 um on INTS and one of l = 0.15 um on INTR, whose difference is half a unit of l = 0.21 um (note "Half unit larger than half a step").
     - The trimunit bench, which prints the two devices' difference over a unit against the node's voltage, and the offset bench at ff_n40C_1v98 with ``--seed 2`` over 40 samples on the final commit (doc/records.rst, section "Latch power re-budget").
   * - F2
     - The mid-scale step at ff_n40C_1v98 read 6.16 / 6.06 mV dark / lit, over the plan's 6 mV.
     - moderate
     - Units of l = 0.21 um.
     - ``make latch-figures`` on the final commit: 5.84 / 5.75 mV.
   * - F3
     - At ss_105C_1v62 the lit offset follows 0.864 of the dark one while the trim's lit step is 0.932 of its dark step, so the change of trim gain costs about 2 mV of residual at the largest offsets, against the plan's 1 mV.
     - serious against the plan
     - Open. The pair's area sets it, and a larger pair costs the power that the re-budget took out. It stays with input_pair_mismatch on the pending list.
     - ``make offset-spread``, which gives the residual that the change of gain leaves at the held code of each sample (dark trips at code 16 and at the held code).
   * - F4
     - The trimmed offset reached +4.08 mV at ss_105C_1v62 over 80 samples. The shift between dark calibration and lit use was +2.0 mV on that sample.
     - serious
     - The cancellers went back to the pair's former ratio of area (1.5 um against 4.9 um2). With 1.2 um the mean of that shift over 80 samples was 0.65 mV at the held code, against 0.30 mV before the re-budget.
     - The offset bench over 80 samples at ss_105C_1v62 and ff_n40C_1v98 on commit 9e61b18 (-3.62 to 3.97 mV), and ``make offset-spread``.
   * - F5
     - At tt_025C_1v80 two of 68 samples trimmed to -3.51 mV, one of them inside the sign-off's 20.
     - minor
     - As F1.
     - offset_trimmed in the sign-off run, and ``make offset-spread`` at tt_025C_1v80.
   * - B1
     - The re-budget's targets fail before anything changes.
     - serious
     - Each move was measured whole: the wiring of the six nets that swing, power by block and the bench's clock supply, trim ranges, steps, decision time, dead zone, kickback residue and the offset over 80 samples.
     - ``make latch-figures`` and ``make offset-spread`` on commits a502dc2, 3cfc6fd, 431d7de and 9e61b18 (doc/records.rst, section "Latch power re-budget"), and the sign-off run named in the README.

The reviewer also checked, with runs on commit 431d7de: power at tt_025C_1v80 of 169.99 uW with the bench's clock supply unchanged at 36.66 uW, the dead zone at both slow corners, decision times and the SR latch's margin, the trim ranges, the largest untrimmed offset of 80 samples, the trim sweep's monotonicity at ff_n40C_1v98 and ss_105C_1v62, the kickback residue, and the mirrored couplings of the extracted core. The cal and prbs benches away from tt_025C_1v80, the 400 Mb/s rate, the crossing corners and the mismatch of decision time and dead zone were not run in the review.

400 Mb/s mode and forced-code test mode
---------------------------------------

FAST (a second tail leg and the equaliser) and the forced-code test mode were reviewed on commit f6b5683 by a reviewer given the specification, the plan and the netlists, with the RTL of the test mode before it was merged. The reviewer ran the deadzone, decision, offset, kickback and prbs benches and decks of its own, read the RTL, and did not run the cal bench with FAST driven, any Icarus sequence, the flow or the records of drift, standby and input range.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At ss_105C_1v62, 400 Mb/s and FAST high, the offset bench's own dark search over 20 samples leaves a lit trimmed offset of -8.33 to 0.67 mV, 6 samples past 4 mV. With FAST low at 400 Mb/s it reads -5.40 to -0.06 mV, and at 250 Mb/s -1.41 to 2.11 mV. The stiff sources of the dead-zone bench hide the detector nodes' memory.
     - serious
     - Open. The cause, the shift between dark and lit at 400 Mb/s from the kick that the detector nodes carry into the next aperture, and three attempts are in the note "Calibrated offset at 400 Mb/s beyond 4 mV at the hot slow corner". offset_calibrated_400mbps is met on the nominal sample since the half-unit search (-2.78 mV there), but the offset bench's 20 samples still read -6.79 to 0.48 mV, which stands on the pending list as offset_400mbps_samples. The dead zone read at Q with the photodiodes in place is the row dead_zone_lit_400mbps. The calibrated bench runs on the nominal sample, because its samples would take CI past 30 minutes.
     - offset_calibrated_400mbps and dead_zone_lit_400mbps in the sign-off run named in the README, and offset_400mbps_samples on the pending list.
   * - M2
     - The prbs bench and the calibrating lane gave the lane's FAST pin a number as its node, so FAST floated near 0 V and every 400 Mb/s figure of those benches was a FAST-low figure. ngspice reported a singular matrix and carried on.
     - serious
     - FAST is driven from a source of its own in every lane bench (commit 1cff799), and the lane benches stop on a singular matrix or a failed stepping (commit 26fd9c3). Every 400 Mb/s figure in the documents comes from a run after commit 1cff799.
     - tests/test_lanebench.py (a driven FAST node, and a failed operating point as an error).
   * - M3
     - At 400 Mb/s the latch's outputs keep rising after CLK falls for inputs below 2.56 mV at the slow corners, and Q crosses mid-rail 1.24 to 1.78 ns after the rising edge. At 71.67 uV about the balance point at ss_105C_1v62, Q sat at 0.56 VDD 50 ps before the next edge.
     - moderate
     - Open. The dead zone passes because these late pulses carry the decision. The SR latch's inputs clocked so that nothing after the falling edge reaches Q, with a row on Q's level before the next edge, stay with srlatch_runt_400mbps on the pending list.
     - srlatch_runt_400mbps on the pending list.
   * - M4
     - Nothing recalibrates when FAST or the rate changes. At ss_105C_1v62, a lane calibrated at 250 Mb/s with FAST low reads 0.23 mV, and -2.83 mV once FAST rises. The logic does not see FAST, so cal_done stays high.
     - moderate
     - The datasheet requires cal_start after any change of FAST or of the clock's rate. A logic that clears cal_done on a change of FAST is open on the pending list.
     - The datasheet's calibration section.
   * - M5
     - With FAST low the lane drew 179.55 uW at tt_025C_1v80 and 250 Mb/s, against the plan's 175 uW, and the bench's clock supply 40.14 uW against 36.67 uW. The kickback residue at 400 Mb/s with FAST high reads -17.17, -23.23, -9.91 and -4.05 mV at tt_025C_1v80, ss_105C_1v62, ss_n40C_1v62 and ff_n40C_1v98.
     - moderate
     - Three recorded attempts took the power to 177.16 uW, and the kept design, with the fast tail and the equaliser at their first sizes for the dead zones' sake, draws 177.96 uW (doc/records.rst, section "Fast mode at 250 Mb/s"). The equaliser, the largest remaining cost, is needed at 400 Mb/s. The budget stands on the pending list. The residue is recorded.
     - power_typ in the sign-off run named in the README.
   * - M6
     - At ff_n40C_1v98 and 400 Mb/s with FAST high the trim step averages 6.7 mV over 20 samples, against 5.6 mV at 250 Mb/s, over the plan's 6 mV. The trimmed offset there is -3.25 to 3.43 mV.
     - minor
     - Recorded with trim_step_spread on the pending list.
     - doc/records.rst, section "400 Mb/s mode".
   * - M7
     - A forced code reaches the trim lines only from the second edge of the gated clock, so with CLK held low force_code does nothing. Trim and half switch at a rising edge, inside the decision that follows.
     - minor
     - The datasheet says that CLK must run for a force to take effect and that the two decisions after a change of force_code are to be dropped.
     - The datasheet's calibration section.

Half-unit search and quarter step
---------------------------------

The trimmed offset missed 4 mV at ff_105C_1v62 and ff_105C_1v98, where the trim step is widest (note "Trimmed offset beyond 4 mV at the hot fast corners"). The search now sets HALF as a sixth bit and raises QUARTER at its end. A reviewer with no part in the change read the specification, the plan and the netlists, and ran the offset and trim-unit benches on the extracted core of commit 71a8307.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Lighting the reference moves the trip by an amount that falls with the held code, -0.33 mV a code at ff_105C_1v62 (-1.02 to +2.48 mV over 20 samples, +2.48 mV at code 12). A sample at code 10, an untrimmed offset near -30 mV, at the top of its window would read about 4.35 mV. No sample run exceeds 4 mV.
     - moderate
     - Open. A quarter pair of 0.35 of a unit moved the window down, but at ff_105C_1v98, where the shift is negative at high codes, the trimmed offset then read -2.81 to 1.76 mV against -1.52 to 2.09 mV with a quarter (offset bench, 20 samples, commits 8fba0c4 and 0bddbf0), so the quarter was kept. The shift is the change of trim gain between dark and lit, on the pending list as code_dependent_lit_shift.
     - offset_trimmed_hot over 20 samples at both hot corners.
   * - Q2
     - The new devices reshuffled the mismatch draws, so the failing sample of the old draw no longer exists and the row's pass alone does not show the fix.
     - minor
     - The note gives the residue's cause and the window's width on the new draw. The dark trimmed offset of each sample is printed when the offset bench runs with darktrip = 2.
     - offset_trimmed_hot, and the note.
   * - Q3
     - The logic bench's residue check compares the input with the trips of the held setting and the next one, which the setting check before it already implies, while its comment claimed a quarter-step window.
     - minor
     - The comment now says what the check holds. The quarter pair's share is measured by the trim-unit bench.
     - logic_bench.
   * - Q4
     - The datasheet and README described HALF as rising at the end and a search of 38 cycles, with no QUARTER or forced_quarter ports.
     - minor
     - Both now describe the six-bit search of 45 cycles and the QUARTER line.
     - The datasheet's calibration section.

The reviewer also worked these cases, which held: averaged over the node's ramp the quarter pair weighs 0.25 to 0.29 of a unit and the half pair 0.48 to 0.56 at six corners, and on four samples at ff_105C_1v62 QUARTER moved the trip 0.43 to 0.54 of the gap between settings, in the right direction. The trim range from code 16 to code 31 at ss_n40C_1v62 lost about 0.35 mV on average against commit bcbf3e7. Read without simulation, reset gives code 10000 with HALF, QUARTER and cal_done low, a rise of cal_start or a force during a search restarts or abandons it with QUARTER low, forced_quarter passes the mux, the search takes 45 cycles, and the calibration-code row still compares the five code bits found with HALF low against the sweep's. The reviewer did not run the logic, reset, cal or prbs benches, the flow, DRC or LVS, or the 400 Mb/s rows.
