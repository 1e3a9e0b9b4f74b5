Records
=======

These runs are too long for CI, or answer a question of a design review once. Each is a make target that writes its output under build/records/. The design figures come from commit 3a83cbe, with the core drawn and extracted, unless a section or row names another run. The SR latch and the output buffer are simulated from their schematics up to the section on their layouts, and from their extracted layouts in it. The kit cells of the benches are simulated from their schematics up to commit 1b76aac and from the kit's layouts in the section on the wells and after it.

Warm-up cycles
--------------

``make warmup`` runs the offset bench on the nominal sample at ss_105C_1v62 and ss_n40C_1v62 with 1, 2, 4 and 8 clock cycles at each new code or current before the judged edges, each trip searched to a final bracket of 0.1 mV. Trips are V(SIG) minus V(REF) in mV, and the last column is the largest move of any trip from the row above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles
     - Code
     - Untrimmed
     - Trimmed
     - Code 16
     - Code 31
     - Code 0
     - Move
   * - ss_105C_1v62
     - 1
     - 16
     - 1.847
     - -0.698
     - -0.650
     - -58.597
     - 76.229
     -
   * - ss_105C_1v62
     - 2
     - 16
     - 1.784
     - -0.761
     - -0.587
     - -58.576
     - 76.135
     - 0.094
   * - ss_105C_1v62
     - 4
     - 16
     - 1.814
     - -0.603
     - -0.682
     - -58.588
     - 76.135
     - 0.158
   * - ss_105C_1v62
     - 8
     - 16
     - 1.723
     - -0.635
     - -0.587
     - -58.616
     - 76.166
     - 0.095
   * - ss_n40C_1v62
     - 1
     - 14
     - -5.413
     - -0.548
     - -7.160
     - -50.369
     - 50.185
     -
   * - ss_n40C_1v62
     - 2
     - 14
     - -5.412
     - -0.561
     - -7.160
     - -50.400
     - 50.185
     - 0.031
   * - ss_n40C_1v62
     - 4
     - 14
     - -5.411
     - -0.540
     - -7.144
     - -50.444
     - 50.216
     - 0.044
   * - ss_n40C_1v62
     - 8
     - 14
     - -5.413
     - -0.530
     - -7.144
     - -50.385
     - 50.200
     - 0.059

No trip moves by more than 0.16 mV once one cycle has run, so the offset bench uses one warm-up cycle. Each search step judges two consecutive edges, because at ss_105C_1v62 the decision alternates from edge to edge over about 1 mV of input.

Latch re-budget
---------------

The latch was re-budgeted before the core was drawn: the tail went from w = 8 um, l = 0.35 um to w = 3.5 um, l = 0.15 um, the trim units from w = 0.84 um, l = 0.15 um to w = 0.42 um, l = 0.24 um, a kickback canceller (pfet_01v8_lvt, w = 2 um, l = 0.8 um, gate on the input, source and drain on CLKB) went on each input, and the clock inverter grew from 1.5/0.75 um to 2.5/1.25 um. The input pair and the cross-coupled pairs are unchanged. Before: commit 0c00413 on the schematic with estimated wiring, the offset figures from the clocked offset bench. After: commit 3a83cbe on the extracted core, the offset figures over 20 samples a corner from the sign-off run named in the README, and the steps from ``make trim-sweep``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - power at tt_025C_1v80, 50 uA, 250 Mb/s
     - 195.2 uW
     - 188.9 uW
   * - mid-scale lit step, codes 12 to 20, ss_n40C_1v62 / ff_n40C_1v98
     - 2.44 / 5.05 mV
     - 3.22 / 5.55 mV
   * - spread of the step between those corners
     - 2.07
     - 1.72
   * - step near the held code at ff_n40C_1v98 (codes 13 to 16)
     - 5.1 to 5.5 mV
     - 5.5 to 5.9 mV
   * - trim up at ss_n40C_1v62, least of 20 samples
     - 32.4 mV
     - 42.2 mV
   * - trim down at ss_n40C_1v62, least of 20 samples
     - 42.9 mV (nominal sample)
     - 56.4 mV
   * - trimmed offset over the four corners
     - -2.3 to 3.5 mV
     - -3.0 to 3.2 mV
   * - untrimmed offset, mean over 20 samples (before: nominal sample), tt / ss_105C / ss_n40C / ff_n40C
     - -22.5 / -9.7 / -12.0 / -26.5 mV
     - -6.7 / 1.5 / -5.2 / -6.5 mV

The spread stays above the aim of 1.6. The input pair's I/gm alone spreads 1.6 between ss_n40C_1v62 and ff_n40C_1v98 with any tail that decides within the high phase at ss_n40C_1v62 (a DC sweep of the pair at INTS = INTR = 0.3 V), and a regular-threshold unit loses part of its channel at ss_n40C_1v62 late in the ramp, which adds the rest. A narrower pair of the same area, tried at w = 4 um, l = 1.6 um and w = 2.83 um, l = 2.26 um, left no decision within the high phase at ss_n40C_1v62.

Decision time
-------------

``make decision-time`` drives the latch inputs from stiff sources at the lit reference level, finds the balance point to within nanovolts on a running clock, and times each decision from the rising edge at CLK until OUTP minus OUTN reaches half the supply, the worse of the two signs. The high phase at 250 Mb/s is 1.95 ns.

.. list-table::
   :header-rows: 1

   * - Corner and netlist
     - 10 mV
     - 1 mV
     - 100 uV
     - 10 uV
   * - ss_n40C_1v62, before, schematic
     - 1.507 ns
     - 1.689 ns
     - 1.846 ns
     - 1.958 ns
   * - ss_n40C_1v62, after, schematic
     - 1.093 ns
     - 1.243 ns
     - 1.371 ns
     - 1.485 ns
   * - ss_n40C_1v62, after, extracted
     - 1.323 ns
     - 1.570 ns
     - 1.756 ns
     - 1.924 ns
   * - ss_105C_1v62, before, schematic
     - 1.353 ns
     - 1.577 ns
     - 1.613 ns
     - 1.721 ns
   * - ss_105C_1v62, after, schematic
     - 1.026 ns
     - 1.153 ns
     - 1.304 ns
     - 1.375 ns
   * - ss_105C_1v62, after, extracted
     - 1.298 ns
     - 1.482 ns
     - 1.628 ns
     - 1.777 ns

Every decision down to 10 uV resolves within the high phase at 250 Mb/s, so the input at which the latch runs out of time lies below 10 uV, against half a step of 1.6 mV at ss_n40C_1v62. Before the re-budget, 10 uV at ss_n40C_1v62 already took longer than the high phase. The extracted core is 0.2 to 0.45 ns slower than its schematic, mostly from the wiring on the integrating nodes and the outputs, so ss_n40C_1v62 keeps only 26 ps of margin at 10 uV.

Trim sweep
----------

``make trim-sweep`` finds the lit trip at each of the 32 codes with the half unit on, with no mismatch. The ss_n40C_1v62 and ff_n40C_1v98 columns come from commit 3a83cbe and the tt_025C_1v80 column from a run on commit 749b6d3, with the same core. Codes above 16 hold the signal current at the code-16 trip and raise the reference current.

.. list-table::
   :header-rows: 1

   * - Code
     - ss_n40C_1v62
     - tt_025C_1v80
     - ff_n40C_1v98
   * - 0
     - 50.2
     - 82.1
     - 90.0
   * - 4
     - 34.7
     - 57.2
     - 62.9
   * - 8
     - 20.1
     - 34.0
     - 37.2
   * - 12
     - 6.1
     - 11.7
     - 13.1
   * - 15
     - -3.8
     - -4.1
     - -3.9
   * - 16
     - -7.1
     - -9.5
     - -9.8
   * - 17
     - -10.3
     - -14.5
     - -15.1
   * - 20
     - -19.6
     - -29.3
     - -31.3
   * - 24
     - -31.4
     - -48.0
     - -51.5
   * - 28
     - -42.5
     - -65.6
     - -70.4
   * - 31
     - -50.5
     - -78.0
     - -83.8

The sweep is monotonic at both corners, with steps of 3.1 to 3.6 mV at ss_n40C_1v62 and 5.3 to 6.1 mV at ff_n40C_1v98 from code 10 to code 19. The dark and lit steps (codes 12 and 20) are 3.31 and 3.22 mV at ss_n40C_1v62 and 5.59 and 5.55 mV at ff_n40C_1v98.

Drawn core
----------

``make layout`` draws gaylux_core with Magic's device generators, 61.2 um by 26.8 um, 1640.5 um2 by the sign-off tool. ``make layout-png`` writes doc/gaylux_core_layout.png from the GDS. Magic extracts capacitance only. The table gives each net's wiring and coupling capacitance in the extracted netlist (device junctions and gates are in the models) against the estimates that the schematic carried before the core was drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted, total
     - Of which to VSS
     - Schematic estimate
   * - SIG
     - 5.63 fF
     - 1.11 fF
     - 5 fF
   * - REF
     - 6.55 fF
     - 2.09 fF
     - 5 fF
   * - INTS
     - 10.11 fF
     - 2.72 fF
     - 3 fF wiring, 4 fF well
   * - INTR
     - 10.21 fF
     - 2.74 fF
     - 3 fF wiring, 4 fF well
   * - TAIL
     - 6.23 fF
     - 0.00 fF
     - 2 fF
   * - OUTP
     - 4.72 fF
     - 2.13 fF
     - none in the core
   * - OUTN
     - 4.71 fF
     - 2.11 fF
     - none in the core
   * - CLKB
     - 10.90 fF
     - 2.64 fF
     - 3 fF

The extraction carries each cross-coupled pfet's well only as an area capacitance of about 0.6 fF to the substrate (0.12 fF/um2 on 5.3 um2), with no sidewall term and no dependence on bias, where the schematic had estimated 4 fF averaged over the swing. The estimate of its cost made here, about 5 uW and a few percent of trim, was not a simulation. Simulated, it took trim_range_up at ss_n40C_1v62 under 40 mV, and the next section gives the runs and the change that took the wells off the integrating nodes.

Wells off the integrating nodes
-------------------------------

``make wells-baseline`` runs the lane as landed on commit 1b76aac (that commit's latch and core script in a copy of the present tree, every kit cell from its layout), once as extracted and once with the kit's sidewall junction of each cross-coupled well attached to INTS and INTR. The junction is sky130_fd_pr__model__parasitic__diode_ps2nw with the drawn well's perimeter of 9.28 um, 1 um2 of area (the extraction carries the rest of the area), and the kit's nominal junction capacitance at every corner, added by records/wells_junction.patch. The prbs bench runs at tt_025C_1v80 and the offset bench over the 20 samples at ss_n40C_1v62.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Junction attached
   * - power at tt_025C_1v80, 50 uA, 250 Mb/s
     - 192.36 uW
     - 199.14 uW
   * - trim up at ss_n40C_1v62, 20 samples
     - 42.18 to 43.86 mV
     - 39.22 to 40.82 mV, four under 40 mV
   * - trim down at ss_n40C_1v62, 20 samples
     - 56.38 to 58.12 mV
     - 51.37 to 53.13 mV
   * - trimmed offset at ss_n40C_1v62, 20 samples
     - -1.29 to 2.86 mV
     - -0.93 to 2.25 mV

Two latch changes were tried, each with the core redrawn by its script and passing DRC and LVS: the cross-coupled pfets with their bodies on TAIL, each in a well tied to a new TAIL track, and with their bodies on VDD, in one well with the clock inverter's pfet. ``make latch-figures`` gives each design's decision time at both slow corners (the decision bench), the trim ranges on the nominal sample at ss_n40C_1v62 and ff_n40C_1v98 (the offset bench), the dark and lit mid-scale steps there (the trim sweep), the kickback residue at the four corners and the power by block at tt_025C_1v80 (the prbs bench, with a zero-volt source in each block's supply). The kickback residue is V(SIG) minus V(REF) at a rising clock edge after eight cycles at 250 MHz, less its value with the clock held in reset, with each load carrying half the one-level current. Every column was run on commit 4a90962: the landed columns by ``make -C build/wells/extracted latch-figures`` and ``make -C build/wells/junction latch-figures`` after ``make wells-baseline``, the TAIL column by ``make latch-figures`` in a copy with that change (core 1671.1 um2, DRC and LVS clean), and the kept column by ``make latch-figures``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed
     - Landed, junction attached
     - Bodies on TAIL
     - Bodies on VDD, kept
   * - decision time for 10 mV, ss_n40C_1v62 / ss_105C_1v62
     - 1.323 / 1.298 ns
     - 1.372 / 1.343 ns
     - 1.252 / 1.301 ns
     - 1.207 / 1.304 ns
   * - decision time for 10 uV, ss_n40C_1v62 / ss_105C_1v62
     - 1.924 / 1.777 ns
     - none within 1.95 ns / 1.830 ns
     - 1.893 / 1.782 ns
     - 1.920 / 1.816 ns
   * - higher integrating node as the first output passes 10 % of VDD, 10 mV, ss_n40C_1v62 / ss_105C_1v62
     - 877 / 688 mV
     - 872 / 681 mV
     - 1010 / 823 mV
     - 1036 / 901 mV
   * - trim up, ss_n40C_1v62 / ff_n40C_1v98
     - 43.25 / 74.25 mV
     - 40.22 / 69.01 mV
     - 45.41 / 79.10 mV
     - 45.37 / 76.49 mV
   * - trim down, ss_n40C_1v62 / ff_n40C_1v98
     - 57.38 / 100.00 mV
     - 52.37 / 90.87 mV
     - 60.62 / 107.50 mV
     - 60.25 / 102.87 mV
   * - mid-scale step dark / lit, ss_n40C_1v62
     - 3.31 / 3.22 mV
     - 3.08 / 2.98 mV
     - 3.51 / 3.39 mV
     - 3.51 / 3.39 mV
   * - mid-scale step dark / lit, ff_n40C_1v98
     - 5.59 / 5.55 mV
     - 5.16 / 5.13 mV
     - 6.00 / 5.95 mV
     - 5.75 / 5.72 mV
   * - kickback residue, tt / ss_105C / ss_n40C / ff_n40C
     - -4.57 / -17.44 / -1.92 / -0.11 mV
     - -4.67 / -17.38 / -1.94 / -0.12 mV
     - -4.65 / -17.69 / -1.93 / -0.12 mV
     - -4.66 / -16.66 / -1.96 / -0.11 mV
   * - power, core / SR latch / buffer / logic, tt_025C_1v80
     - 173.00 / 5.47 / 7.30 / 6.59 uW
     - 179.76 / 5.48 / 7.30 / 6.59 uW
     - 171.71 / 5.44 / 7.30 / 6.59 uW
     - 173.65 / 5.42 / 7.30 / 6.59 uW
   * - power, whole lane, tt_025C_1v80
     - 192.36 uW
     - 199.14 uW
     - 191.04 uW
     - 192.96 uW

Both changes take the junction off the integrating nodes and win back the trim range that it cost, with more to spare than before it was counted. Body effect ends integration higher in both (about 1 V at ss_n40C_1v62), where a trim unit keeps only a seventh of its switched capacitance. The trimunit bench (in ``make latch-figures``) gives a unit's capacitance with its bit line high less that with it low, against the node's voltage: at ss_n40C_1v62 0.89 fF at 0 V, 0.54 fF at 0.8 V and 0.12 fF at 1.0 V, half of it left at 842 mV, and at ss_105C_1v62 half left at 936 mV. Integration already ended past that point at ss_n40C_1v62 in the landed latch (877 mV). The units hold their channel over most of the ramp, and the step stays monotonic over the 32 codes at the four corners (the trim sweeps of ``make latch-figures``, and at tt_025C_1v80 and ss_105C_1v62 those of commit 8c8310a, whose core and sweep are the same). Bodies on VDD were kept because they leave no well junction on any signal node, where bodies on TAIL leave about 10 fF of well on the tail, a switching node that the extraction would again miss, and give a step of 6.0 mV at ff_n40C_1v98 against 5.75 mV. They cost 1.9 uW and 27 ps at 10 uV at ss_n40C_1v62 against TAIL.

The sign-off run of commit 4a90962 (SIGNOFF PASS), with every kit cell from its layout, gives the kept design over 20 samples a corner: trim up at least 44.39 mV and trim down at least 59.25 mV (both at ss_n40C_1v62), a trimmed offset from -3.16 to 3.55 mV (the latter at ss_105C_1v62, sample 12), an untrimmed offset from -17.6 to 17.7 mV, a code error of 0 in every cal run, and 192.96 uW at tt_025C_1v80 (core 173.65 uW, SR latch 5.42 uW, buffer 7.30 uW, logic 6.59 uW). The prbs bench draws 138.98 uW at ss_n40C_1v62, 153.46 uW at ss_105C_1v62 and 234.65 uW at ff_n40C_1v98.

Crossings
---------

``make crossings`` runs records/crossings.toml, a configuration outside signoff/ with the corners that the sign-off leaves out: ff at 105 C and 1.62 V (passives low), ss at -40 C and 1.62 V with low resistance and capacitance, and ff at -40 C and 1.98 V with high resistance and capacitance. Each block's shortest bench runs once on the nominal sample: rise for the load, offset for the latch and trim, decision for the latch's speed, and prbs at 50 uA for the SR latch, the buffer and the logic.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_105C_1v62
     - ss_n40C_1v62, passives low
     - ff_n40C_1v98, passives high
   * - errors in 127 bits of PRBS7, 50 uA, 250 Mb/s
     - 0
     - 0
     - 0
   * - detector-node fall time over rise time
     - 0.845
     - 0.886
     - 0.943
   * - trimmed offset, nominal sample
     - 2.87 mV
     - -0.54 mV
     - 1.55 mV
   * - trim up
     - 67.5 mV
     - 43.2 mV
     - 74.2 mV
   * - trim down
     - 89.9 mV
     - 57.4 mV
     - 100.0 mV
   * - decision time at 10 uV
     - 1.308 ns
     - 1.924 ns
     - 0.854 ns

Every block works at the crossings and every row holds its limit, so no row was added. The lane has no resistor or capacitor of the kit, so the passives' corner moves only the extracted wiring, and the ss and ff figures at -40 C equal those of the sign-off corners to the digits shown. ff_105C_1v62 gives the largest trimmed offset of the nominal samples (2.87 mV), because its step of about 5 mV is large while its supply is low.

Clock placement
---------------

``make clock-shift`` runs the prbs bench at 50 uA and 250 Mb/s with the clock moved 0.5 ns either way from the placed edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock edge after the bit start
     - Errors in 127 bits
   * - tt_025C_1v80
     - 1.77 ns, 2.27 ns (placed), 2.77 ns
     - 0, 0, 0
   * - ff_n40C_1v98
     - 1.57 ns, 2.07 ns (placed), 2.57 ns
     - 0, 0, 0

The 90 % eye window is 2.86 ns wide at tt_025C_1v80 and 3.28 ns at ff_n40C_1v98, with openings of 69.4 mV and 43.8 mV. Calibration holds code 14 at both corners, and the lane draws 188.9 uW at tt_025C_1v80 and 229.7 uW at ff_n40C_1v98.

Bench times
-----------

``make bench-times`` times two mismatch samples run side by side at ss_105C_1v62 on the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time for two samples in parallel
     - Latch decisions a sample
   * - offset
     - 32.5 s
     - 15 votes of the dark search and two judged edges for each trip step, about 100 in all, over about 150 clock cycles
   * - cal
     - 104.1 s
     - 38 clock cycles of search, 96 for the sweep

The sign-off run of ``signoff/gaylux.toml`` on commit 3a83cbe took 790 s of wall time on 8 cores, its two planted faults included.

Model long runs
---------------

``make model-runs`` fits the model at the four corners with the model bench, then runs it with the noise sigma estimated from .noise switched on (seed 1, a 20 ps step, 250 Mb/s). Every run starts from reset, calibrates with both detectors dark and then lights the reference and the pattern. Errors come from the runs with noise. Margins (each decision's input less its trip) come from the same runs without noise, and the Gaussian BER is the mean over the decisions of the chance that the noise turns each one, an estimate. The figures below are from the model bench of commit 291d43f and the long-run script of commit 872c3de.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise sigma (uV)
     - Estimate crosses 1e-12 at
     - PRBS15 least margin, 50 / 30 / 20 uA (mV)
     - Bathtub zero-error width, 50 and 20 uA (ps)
   * - tt_025C_1v80
     - 432.6
     - 2.64 uA
     - 70.4 / 41.8 / 27.3
     - 3750
   * - ss_105C_1v62
     - 526.2
     - 2.19 uA
     - 113.3 / 65.6 / 42.7
     - 3500
   * - ss_n40C_1v62
     - 331.2
     - 2.86 uA
     - 60.9 / 35.4 / 23.0
     - 3750
   * - ff_n40C_1v98
     - 361.3
     - 4.90 uA
     - 44.5 / 25.2 / 16.0
     - 3875

PRBS7 repeated 8 times (1016 bits) and PRBS15 (32767 bits) at 50, 30 and 20 uA gave no error at any corner, which bounds the BER at 2.95e-3 and 9.14e-5 with 95 % confidence. The Gaussian estimate lies below 1e-40 in all of those runs, with least margins of 44 to 215 sigma. The sensitivity sweep from 1 to 20 uA counted errors at 1 and 1.5 uA at tt_025C_1v80 (14 and 1 in 1016 bits, against estimates of 1.7e-2 and 1.8e-4), and up to 3 uA at ff_n40C_1v98, where the least margin without noise is already negative at 2 uA, so the residual offset after trim limits the sensitivity there rather than the noise. The bathtub sweeps the clock over one bit in 32 steps of 125 ps with 508 bits a step, and errors appear only where the sampling instant meets the next bit's edge.

The calibration was repeated over the 80 mismatch samples of the sign-off run, each sample's untrimmed offset shifting the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's codes
     - Codes one off the transistors'
     - Model residual (mV)
     - Transistors' trimmed offset (mV)
   * - tt_025C_1v80
     - 11 to 17
     - 1 of 20
     - -1.89 to 2.77
     - -3.01 to 2.47
   * - ss_105C_1v62
     - 12 to 19
     - 6 of 20
     - -1.47 to 2.57
     - -2.81 to 3.19
   * - ss_n40C_1v62
     - 9 to 18
     - 4 of 20
     - -1.02 to 2.42
     - -1.29 to 2.86
   * - ff_n40C_1v98
     - 11 to 17
     - 0 of 20
     - -2.37 to 2.32
     - -2.63 to 2.32

Where the codes agree, the model's residual lies within about 0.9 mV of the transistors'. Where they differ it is by one code. The cause was not isolated; the model carries one trim law and one change of offset from dark to lit for every sample, where each transistor sample has its own.

Model with the diode-connected load
-----------------------------------

``make model-fault`` applies the planted diode-load fault to a copy of the project and runs the model bench at the four corners there and in the project. The model's triode law fits the diode's curve only to 20 % rms, and the model bench then stops, because the offset search finds no trip with the signal node held above threshold. The detector-node figures, printed first, move as below (commit 872c3de).

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Rise, transistors / model (ns)
     - Fall, transistors / model (ns)
     - High level, transistors / model (mV)
     - Rise error
   * - tt_025C_1v80
     - design
     - 0.948 / 0.943
     - 0.854 / 0.850
     - 146 / 146
     - -0.5 %
   * - tt_025C_1v80
     - diode
     - 2.31 / 6.70
     - 20.9 / 6.72
     - 1136 / 1093
     - 190 %
   * - ss_105C_1v62
     - design
     - 1.751 / 1.739
     - 1.418 / 1.407
     - 254 / 254
     - -0.7 %
   * - ss_105C_1v62
     - diode
     - 2.85 / 7.48
     - 25.0 / 7.50
     - 1218 / 1230
     - 163 %
   * - ss_n40C_1v62
     - design
     - 0.858 / 0.851
     - 0.760 / 0.754
     - 130 / 130
     - -0.8 %
   * - ss_n40C_1v62
     - diode
     - 1.93 / 6.19
     - 21.6 / 6.20
     - 1129 / 1034
     - 221 %
   * - ff_n40C_1v98
     - design
     - 0.573 / 0.571
     - 0.540 / 0.539
     - 90 / 90
     - -0.3 %
   * - ff_n40C_1v98
     - diode
     - 1.88 / 6.02
     - 18.1 / 6.04
     - 1069 / 979
     - 220 %

The fault stays listed against fall_rise_ratio alone, since model_rise would fail on it only through the bench's stop.

SR latch and output buffer drawn
--------------------------------

The SR latch and the output buffer are drawn by layout/gaylux_srlatch.tcl and layout/gaylux_outbuf.tcl, with the core's helpers in layout/draw.tcl, and every lane bench simulates all three blocks extracted. The SR latch's input inverters took pfet_01v8_lvt pull-ups of 0.84/0.35 um in the same change (note "SR latch inputs tripped by an unresolved decision"). Before: commit 633dac7, the SR latch and the buffer from their schematics with estimated wire loads (the decision bench run on that commit before any change, and the sign-off run named in the architecture's last section). After: the clean-clone CI run of commit f48fda3 (SIGNOFF PASS on all four configurations).

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - Figure, tt_025C_1v80 unless named
     - 633dac7
     - f48fda3
   * - power_typ (prbs bench, 50 uA, 250 Mb/s)
     - 192.96 uW
     - 197.49 uW
   * - core / SR latch / buffer / logic
     - 173.65 / 5.42 / 7.30 / 6.59 uW
     - 174.71 / 8.21 / 7.98 / 6.59 uW
   * - bench's clock driver supply, which charges CLK
     - not printed
     - 36.79 uW
   * - decision, 10 mV, ss_n40C_1v62 / ss_105C_1v62
     - 1.207 / 1.304 ns
     - 1.262 / 1.360 ns
   * - decision, 10 uV, ss_n40C_1v62 / ss_105C_1v62
     - 1.920 / 1.816 ns
     - unresolved / 1.908 ns
   * - dead zone at Q, ss_n40C_1v62 / ss_105C_1v62
     - no bench
     - 0.015 / 0.095 mV
   * - trimmed offset, 20 samples a corner
     - -3.16 to 3.55 mV
     - -3.17 to 3.41 mV
   * - least trim up / down, ss_n40C_1v62
     - 44.39 / 59.25 mV
     - 43.93 / 58.37 mV

The clock driver's supply is the bench's and stays out of power_typ. It draws 28.70 uW at ss_n40C_1v62, 29.95 uW at ss_105C_1v62 and 44.48 uW at ff_n40C_1v98 in the same run.

The SR latch's new inverters load each latch output with more gate, and the 10 mV decision at the slow corners is about 55 ps slower. A decision of 10 uV at ss_n40C_1v62 no longer ends within the high phase at 250 Mb/s, but Q takes every input from 15 uV above the balance point after a low bit, and the dead-zone row holds. At ss_105C_1v62 the two thresholds cross: after a low bit Q goes high from 85 uV below the balance point, and after a high bit it goes low up to the balance point, so Q takes the other bit over that band, which the row counts as a width of 0.095 mV. A pull-up of 0.42/0.35 um, run in a copy of commit 0ad1ef2 by the decision bench at both slow corners, decided 10 mV in 1.230 ns at ss_n40C_1v62 and 1.327 ns at ss_105C_1v62, with switching margins of 75 and 74 mV from the 10 uV waveform, which reads the level lower than the balance point itself. The wider pull-up was kept for its margin.

The decision bench gives the level at which both latch outputs sit at the balance point and the extracted SR latch's switching point, run at every corner as the row srlatch_switch_margin in the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19

   * - Corner
     - Level at balance
     - Switching point
     - Margin
   * - tt_025C_1v80
     - 850.8 mV
     - 951.3 mV
     - 100.4 mV
   * - ss_105C_1v62
     - 806.3 mV
     - 921.9 mV
     - 115.6 mV
   * - ss_n40C_1v62
     - 819.8 mV
     - 904.1 mV
     - 84.2 mV
   * - ff_n40C_1v98
     - 880.0 mV
     - 986.1 mV
     - 106.0 mV

The floor plan places the SR latch over the core's outputs, mirrored so that SETP faces OUTP, and the buffer beside it (``make floorplan``, which fails when a route meets other metal of the blocks). Its routes set the lane's wire loads.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Net
     - Layer
     - Length
     - Wire load
   * - OUTP
     - metal3
     - 4.15 um
     - 0.36 fF
   * - OUTN
     - metal3
     - 4.16 um
     - 0.36 fF
   * - Q
     - metal4
     - 6.96 um
     - 0.53 fF
   * - DOUT
     - metal4
     - 4.21 um
     - 0.32 fF

``make output-load`` sums the extracted wiring on each latch output at the lane level: 4.734 fF on OUTP and 4.721 fF on OUTN in the core, 0.576 fF on SETP and 0.578 fF on RSTP in the SR latch, and 0.36 fF of route on each, 5.669 fF against 5.658 fF. The difference of 0.011 fF is about 1 mV of offset at 100 mV a femtofarad, which the trim takes up. Device gate capacitance is not in these sums, and the two inverters that load the outputs are drawn as mirror images.

The SR latch is 8.44 by 4.255 um (35.9 um2, 9.69 fF of wiring) and the buffer 4.35 by 7.055 um (30.7 um2, 6.96 fF), both free of DRC errors and matched by LVS in their own configurations. A first SR latch with its nets in routing channels was 63.9 um2 and took 0.50 ns from an input edge to Q, so it was redrawn with short metal1 routes. The buffer's output nfet stays one device of 1.26 um, because two fingers of 0.63 um made its falling edge about 10 % slower.

Latch power re-budget
---------------------

The lane drew 197.49 uW at tt_025C_1v80 with every block extracted, against the plan's 175 uW. The wiring of the nets that swing every cycle, the input pair's channel charge and the kickback cancellers' channels on CLKB were the levers. Each move below was measured whole by ``make latch-figures`` (decision and dead zone at both slow corners, trim ranges and steps at ss_n40C_1v62 and ff_n40C_1v98 on the nominal sample, kickback residue at the four corners, power by block and of the bench's clock supply, and the extracted wiring of the six nets that swing every cycle) and ``make offset-spread`` (80 samples at tt_025C_1v80 and ss_105C_1v62), each on the commit that heads its column.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Figure
     - Before, a502dc2
     - Floor plan, 3cfc6fd
     - Pair and cancellers, 431d7de
     - Kept, 9e61b18
   * - wiring of INTS / INTR
     - 9.63 / 9.72 fF
     - 6.79 / 6.82 fF
     - 6.51 / 6.55 fF
     - 6.49 / 6.51 fF
   * - wiring of CLKB / TAIL
     - 11.31 / 6.24 fF
     - 8.52 / 5.35 fF
     - 7.87 / 5.01 fF
     - 8.03 / 5.01 fF
   * - wiring of OUTP / OUTN
     - 4.73 / 4.72 fF
     - 3.85 / 3.87 fF
     - 3.82 / 3.84 fF
     - 3.83 / 3.85 fF
   * - power_typ (prbs bench, tt_025C_1v80)
     - 197.49 uW
     - 190.89 uW
     - 169.99 uW
     - 172.51 uW
   * - core / SR latch / buffer / logic
     - 174.71 / 8.21 / 7.98 / 6.59 uW
     - 168.15 / 8.16 / 7.98 / 6.59 uW
     - 147.37 / 8.05 / 7.98 / 6.59 uW
     - 149.88 / 8.06 / 7.98 / 6.59 uW
   * - bench's clock supply, which charges CLK
     - 36.79 uW
     - 36.67 uW
     - 36.66 uW
     - 36.67 uW
   * - trim up / down, ss_n40C_1v62
     - 45.03 / 59.50 mV
     - 47.11 / 63.12 mV
     - 45.52 / 60.12 mV
     - 43.73 / 56.87 mV
   * - trim up / down, ff_n40C_1v98
     - 76.31 / 103.12 mV
     - 80.99 / 109.12 mV
     - 80.16 / 108.37 mV
     - 77.32 / 102.50 mV
   * - mid-scale step dark / lit, ss_n40C_1v62
     - 3.48 / 3.33 mV
     - 3.69 / 3.53 mV
     - 3.53 / 3.41 mV
     - 3.37 / 3.25 mV
   * - mid-scale step dark / lit, ff_n40C_1v98
     - 5.78 / 5.72 mV
     - 6.11 / 6.08 mV
     - 6.16 / 6.06 mV
     - 5.84 / 5.75 mV
   * - decision, 10 mV, ss_n40C_1v62 / ss_105C_1v62
     - 1.262 / 1.360 ns
     - 1.213 / 1.305 ns
     - 1.146 / 1.213 ns
     - 1.152 / 1.223 ns
   * - decision, 1 mV
     - 1.602 / 1.571 ns
     - 1.536 / 1.504 ns
     - 1.444 / 1.397 ns
     - 1.450 / 1.408 ns
   * - decision, 100 uV
     - 1.832 / 1.758 ns
     - 1.755 / 1.717 ns
     - 1.649 / 1.571 ns
     - 1.656 / 1.583 ns
   * - decision, 10 uV
     - unresolved / 1.908 ns
     - 1.944 / 1.832 ns
     - 1.831 / 1.727 ns
     - 1.838 / 1.734 ns
   * - dead zone at Q, ss_n40C_1v62 / ss_105C_1v62
     - 0.015 / 0.095 mV
     - 0.020 / 0.045 mV
     - 0.025 / 0.020 mV
     - 0.020 / 0.015 mV
   * - kickback residue, tt / ss_105C / ss_n40C / ff_n40C
     - -4.67 / -16.45 / -1.94 / -0.12 mV
     - -4.56 / -17.00 / -1.93 / -0.08 mV
     - -2.58 / -12.82 / -1.00 / 0.07 mV
     - -2.70 / -12.75 / -1.09 / 0.09 mV
   * - untrimmed offset, 80 samples, tt_025C_1v80
     - -21.64 to 18.27 mV
     - -12.60 to 26.62 mV
     - -15.17 to 18.22 mV
     - -19.39 to 18.20 mV
   * - untrimmed offset, 80 samples, ss_105C_1v62
     - -13.91 to 26.06 mV
     - -6.17 to 34.03 mV
     - -9.97 to 23.90 mV
     - -14.28 to 23.28 mV
   * - trimmed offset, 80 samples, tt_025C_1v80
     - -3.89 to 3.14 mV
     - -4.17 to 2.53 mV
     - -3.64 to 2.55 mV
     - -3.22 to 3.50 mV
   * - trimmed offset, 80 samples, ss_105C_1v62
     - -3.79 to 3.59 mV
     - -3.77 to 3.22 mV
     - -2.88 to 4.08 mV
     - -2.48 to 3.97 mV

The redrawn floor plan puts each trim array in two rows on either side of its node's wire beside the cross-coupled pfets, the cancellers beside the clock inverter with CLKB on the centre line in metal3, and the drivers of the bit lines outward of the quad. It took 11.2 fF off the six nets and 6.6 uW off the lane, and made the latch faster. The couplings from SIG to the switching nets changed (SIG to INTS from 0.48 to 0.80 fF), and since SIG has twice the impedance of REF the systematic offset rose by about 6 mV at every corner, which pushed the 80 samples at ss_105C_1v62 to 34.03 mV. The second column is therefore no design on its own.

The third column shrank the input pair from 8/0.8 to 7/0.7 um (6.4 to 4.9 um2, w/l kept), the cancellers to 1.2 um and the trim units to l = 0.22 um. Cancellers of 2.0, 1.5, 1.2 and 1.0 um with that pair, in copies of commit 3cfc6fd (units of l = 0.24 um with the first two and 0.22 um with the others), run by the offset bench with the dark trip on the nominal sample, put the untrimmed offset at ss_105C_1v62 at 11.19, 6.95, 4.53 and 2.92 mV and moved the lit-minus-dark shift there from -0.90 to +0.74 mV. The independent review of that column (design review, section "Latch power re-budget") found the half unit at 0.64 of a unit and the step at ff_n40C_1v98 over 6 mV.

Two further attempts led to the kept design. The half step became the difference of two devices (commit a497e01, units l = 0.22 um), and then the units went to l = 0.21 um with the long half-step device at l = 0.24 um (commit 0d91303). Both still had cancellers of 1.2 um, and the offset bench with the dark trips over 80 samples at ss_105C_1v62 gave trimmed offsets up to 4.81 and 4.47 mV. On the second, the lit-minus-dark shift at the held code averaged 0.65 mV with a spread of 0.88 mV, against 0.30 and 0.86 mV over 20 samples of commit a502dc2, and the residual that the search leaves in the dark ran from -2.30 to +2.56 mV. The kept design takes the cancellers back to 1.5 um, the ratio of area to the pair that they had before. The same 80-sample run at ss_105C_1v62 and ff_n40C_1v98 on commit 9e61b18 gave trimmed offsets from -3.62 to 3.97 mV. The sign-off's own 20 samples read -1.98 to 3.22 mV at ss_105C_1v62 and -2.17 to 2.76 mV at ff_n40C_1v98 in that run. The review's failing case for the half unit, the offset bench at ff_n40C_1v98 over 40 samples of the second draw (``--seed 2``), reads -3.47 to 2.48 mV on commit 9e61b18, where three of those samples were past -4 mV on commit 431d7de.

The offset over 80 samples stays within the plan's 30 mV at both corners on the kept design, with its mean at 1.29 mV at tt_025C_1v80 and 6.95 mV at ss_105C_1v62. The residual that the change of trim gain leaves, the lit-minus-dark shift at the held code less that at code 16, is -0.62 mV on the worst sample at tt_025C_1v80 and 1.37 mV on the worst at ss_105C_1v62 (1.50 mV at most over those 80 samples), against the plan's 1 mV. input_pair_mismatch therefore stays on the pending list. The trimmed offset of 80 samples reaches 3.50 mV at tt_025C_1v80 and 3.97 mV at ss_105C_1v62, within the specification's 4 mV but past the plan's 3.5 mV in the tail. The plan's 3.5 mV is judged on the sign-off's 20 samples, on the row offset_trimmed.

Fast mode at 250 Mb/s
---------------------

The 400 Mb/s setting (commit f6b5683) raised the lane's power at tt_025C_1v80 and 250 Mb/s from 172.51 to 179.55 uW, against the plan's 175 uW, although nothing of the fast leg switches with FAST low. Three changes were measured in turn, each on top of the one before. The first redrew the core only: the clock inverter became two halves sharing one output stripe on the axis, the NAND's FAST half became the mirror image of its CLK half with a CLKF riser of its own in place of the stub, and the tail gate lines step outward above the pair instead of beside its source stripes. The second narrowed the fast tail from 3.5 to 2 um, and the third took the equaliser to the kit's minimum width of 0.42 um. Power and errors come from ``make typical``, the dead zone from the deadzone bench at 400 Mb/s, the trim range from the offset bench on the nominal sample, and the wiring from ``layout/core_nets.py``. Every design passed DRC and LVS, and the last one the whole sign-off of ``signoff/gaylux_core.toml``. The dead zone and trim range of commit f6b5683 are those of the runs that reported the rise.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - Before, f6b5683
     - Core redrawn, 2022b14
     - Fast tail 2 um, bcd0dca
     - Equaliser 0.42 um, ad0fd21
     - Fast tail 3.5 um again, 71863d4
   * - wiring of INTS / INTR
     - 7.12 / 7.08 fF
     - 7.10 / 7.08 fF
     - 7.11 / 7.09 fF
     - 7.09 / 7.06 fF
     - 7.08 / 7.06 fF
   * - wiring of CLKB / TAIL
     - 10.47 / 6.11 fF
     - 10.15 / 5.87 fF
     - 10.15 / 5.66 fF
     - 10.15 / 5.66 fF
     - 10.15 / 5.87 fF
   * - wiring of OUTP / OUTN
     - 4.24 / 4.27 fF
     - 4.15 / 4.14 fF
     - 4.15 / 4.14 fF
     - 4.15 / 4.14 fF
     - 4.15 / 4.14 fF
   * - wiring of CLKF
     - 6.84 fF
     - 6.71 fF
     - 6.55 fF
     - 6.55 fF
     - 6.71 fF
   * - power_typ, lane / core
     - 179.55 / 156.90 uW
     - 177.95 / 155.32 uW
     - 177.48 / 154.85 uW
     - 177.16 / 154.53 uW
     - 177.63 / 155.00 uW
   * - errors, tt_025C_1v80
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dead zone at Q, 400 Mb/s, ss_n40C_1v62 / ss_105C_1v62
     - 0.105 / 0.045 mV
     - 0.110 / 0.050 mV
     - 0.365 / 0.205 mV
     - 0.360 / 0.185 mV
     - 0.105 / 0.020 mV
   * - trim up, ss_n40C_1v62
     - 42.48 mV
     - 42.30 mV
     - 42.43 mV
     - 42.62 mV
     - 42.37 mV

The narrower fast tail saved 0.5 uW but left the dead zone at ss_n40C_1v62 and 400 Mb/s at nine tenths of its limit, so the last column has the fast tail at the main tail's size again and keeps the redrawn core and the narrower equaliser. The calibrated bench then showed the narrower equaliser widening the lit dead zone at ss_105C_1v62 and 400 Mb/s to 1.76 mV (note "Equaliser at the kit's minimum width widened the lit dead zone"), so the kept design has the equaliser at 0.5 um again. It draws 177.96 uW (prbs bench in the clean-clone CI run of commit 543f602), 2.96 uW over the plan, and the budget stands on the pending list. Most of what remains is the equaliser: its gate on CLKB, its poly strap from the tail gates and the stripes that reach both integrating tracks. Without it (a copy of commit f6b5683 with XMEQ removed from the netlist and the layout) the dead zone at 400 Mb/s read 3.2 mV at ss_105C_1v62 and 0.135 mV at ss_n40C_1v62, so it stays. A gate driven by an inverter of CLK on a FAST-switched supply would stand still at 250 Mb/s, but it could not be routed to the equaliser across the axis of the quad. The last column's power comes from the prbs bench at tt_025C_1v80 and 250 Mb/s on commit 71863d4, its dead zones from the deadzone bench at 400 Mb/s and its trim range from the offset bench on the nominal sample, on the same commit.

400 Mb/s mode
-------------

The figures below come from the clean-clone CI run of commit 543f602, each lane figure on the nominal sample with FAST high at 400 Mb/s and FAST low at 250 Mb/s. The prbs bench calibrates in the dark at the row's rate and then runs 127 bits of PRBS7 at 50 uA. Power is the IP supply's during those bits. The clock driver's supply, which charges the CLK pin, is counted apart. The dead zone comes from the deadzone bench, which drives the core from stiff sources, and the lit dead zone and the calibrated offset from the calibrated bench, which forces the lane's own code and reads both trips at Q with the bench photodiodes.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v62
     - ss_n40C_1v62
     - ff_n40C_1v98
   * - errors, 400 Mb/s
     - 0
     - 0
     - 0
     - 0
   * - dark code, 250 / 400 Mb/s
     - 16 / 17
     - 17 / 20
     - 16 / 16
     - 16 / 15
   * - power, 250 / 400 Mb/s
     - 177.96 / 303.87 uW
     - 142.86 / 241.05 uW
     - 129.65 / 221.92 uW
     - 215.13 / 366.10 uW
   * - clock driver, 250 / 400 Mb/s
     - 40.37 / 67.00 uW
     - 32.85 / 54.43 uW
     - 31.46 / 52.12 uW
     - 48.73 / 80.98 uW
   * - dead zone at Q, stiff sources, 400 Mb/s
     - 0.020 mV
     - 0.050 mV
     - 0.110 mV
     - 0.060 mV
   * - trips at Q from a low / high bit, lit, 400 Mb/s
     - -1.42 / -1.40 mV
     - -4.40 / -4.32 mV
     - 1.16 / 1.16 mV
     - 3.10 / 2.94 mV

The power at 400 Mb/s has no limit, since the specification's power row is at 250 Mb/s.

The dark trip tells an offset that moves with the rate from a search that reads stale bits (design review, V4). ``make rate-trips`` on commit adb2c2e ran the offset bench at code 16 with HALF low, with its dark trip, at both rates:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Trip at code 16
     - tt_025C_1v80
     - ss_105C_1v62
   * - dark, 250 / 400 Mb/s
     - 2.13 / 7.03 mV
     - 7.62 / 19.52 mV
   * - lit, 250 / 400 Mb/s
     - 1.76 / 6.91 mV
     - 7.36 / 15.40 mV

The dark trip itself moves by 4.9 mV at tt_025C_1v80 and 11.9 mV at ss_105C_1v62, so the dark code that moves with the rate follows the offset, and with FAST high the search's decisions near the trip are taken. The rate and FAST both move it. With FAST held low, the review's offset runs at ss_105C_1v62 saw the lit trimmed offset move by about -3.5 mV from 250 to 400 Mb/s (design review, M1). At ss_105C_1v62 the lit trip at 400 Mb/s also lies 4.1 mV below the dark one, against 0.3 mV at 250 Mb/s, and the code that the lane's own search holds there leaves the lit trip at -4.40 mV, past the 4 mV that the specification allows the trimmed offset (note "Calibrated offset at 400 Mb/s beyond 4 mV at the hot slow corner").

The design review of the mode (commit f6b5683) ran figures that these runs do not repeat: the kickback residue at 400 Mb/s with FAST high of -17.17, -23.23, -9.91 and -4.05 mV at tt_025C_1v80, ss_105C_1v62, ss_n40C_1v62 and ff_n40C_1v98, and the trim step at ff_n40C_1v98 and 400 Mb/s over 20 samples, 6.7 mV on average against 5.6 mV at 250 Mb/s.
