gaylux optical receiver lane
============================

gaylux takes the current of an on-chip photodiode to a retimed bit. It is built in SKY130 for 1.62 to 1.98 V and -40 to 105 C, and is error-free at 250 Mb/s for a 50 uA one level. The detector is loaded by a low-impedance nfet_01v8 whose gate sits at VDD, so the load works in triode and the detector node swings only a few hundred millivolts. The load is sized through the maximum-current parameter m, the photocurrent over the load's saturation current, so that the node's rise and fall times are nearly equal at every corner. A replica of two loads, lit at the one level by a reference detector, sets the threshold near mid-swing. A PMOS-input StrongARM latch compares the two detector nodes once a bit, at a clock edge that the system places at the centre of the eye. A NAND SR latch holds the decision for the rest of the cycle, and an output buffer drives DOUT.

The latch offset is trimmed by a 5-bit array of switched nfet_01v8 gate-capacitance units on one integrating node, against a fixed half-scale bank on the other. With both detectors dark, the calibration logic gaylux_cal runs a successive-approximation search on the trim code and a half-unit step, and holds the result with a quarter-unit step added.

Block diagram
-------------

::

    vpd ──┬─────────────┐                vpd ──┬─────────────┐
      Iph(t) 100f 10M   │                  Iref 100f 10M     │
          └──── SIG ────┤                      └──── REF ────┤
             load x1    │                         load x2    │
                        ▼                                    ▼
                 ┌─────────── StrongARM latch ─────────────┐
      CLK ──────►│ clock inverter, lvt pmos pair, trim     │
                 │ array on INTS, half-scale bank on INTR  │
                 └──────────┬───────────────┬──────────────┘
                          OUTP            OUTN
                   inverters + NAND SR latch ──► buffer ──► DOUT
      TRIM[4:0], HALF, QUARTER ◄── gaylux_cal (SAR, kit clock gate) ◄── DOUT, CAL_START

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - IP supply, 1.62 to 1.98 V
   * - SIG
     - analog in
     - anode of the signal photodiode, whose cathode is at the detector bias vpd
   * - REF
     - analog in
     - anode of the reference photodiode, lit at the one-level current
   * - CLK
     - in
     - sample clock, rising edge at the centre of the eye; high evaluates, low resets
   * - TRIM4..TRIM0
     - in
     - offset-binary trim code from gaylux_cal; a high bit adds gate capacitance on INTS
   * - HALF
     - in
     - the half step, the search's sixth bit; it turns on a long device on INTS and a short one on INTR, whose difference is half a unit
   * - QUARTER
     - in
     - the quarter step, low during the search and high once the setting is held; it turns on a device on INTS and a shortest one on INTR, a quarter unit apart
   * - FAST
     - in
     - speed setting, high in the 400 Mb/s mode, where it turns on a second tail leg; static, with cal_start after any change
   * - DOUT
     - out
     - retimed bit, high for light

The calibration logic has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - the lane's CLK
   * - rst_n
     - in
     - asynchronous reset, active low; sets the code to 10000, half and quarter low and cal_done low
   * - cal_start
     - in
     - a rise starts one search; must be asserted with both detectors dark
   * - dout
     - in
     - the lane's DOUT, through a two-flop synchroniser
   * - force_code
     - in
     - test mode, asynchronous to clk like cal_start; while high, trim, half and quarter show the forced setting
   * - forced_trim[4:0], forced_half, forced_quarter
     - in
     - the forced setting, passed to trim, half and quarter with no clock edge while the synchronised force is high
   * - trim[4:0], half, quarter
     - out
     - the trim code and the half and quarter units, to TRIM4..TRIM0, HALF and QUARTER
   * - cal_done
     - out
     - high while a searched code is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - IP supply VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 25 C
     - 105 C
   * - One-level photocurrent
     - 20 uA (stretch), 30 uA at typical
     - 50 uA
     -
   * - Bit rate
     -
     - 250 Mb/s, FAST low
     - 400 Mb/s, FAST high

The bench's photodiode is a current source with 50 ps edges, 100 fF and 10 Mohm from the detector bias vpd to its node. vpd is a supply apart from VDD, so photocurrent never flows in the IP supply, and the corners tie it to VDD. The clock comes from a kit sky130_fd_sc_hd__inv_2 followed by a sky130_fd_sc_hd__inv_8, on a supply of their own, through the lane's CLK pin, with its rising edge at the centre of the eye. A weaker last stage slows the edge at CLK and moves the calibrated offset.

400 Mb/s mode
-------------

With FAST high, a NAND of CLK and FAST drives a second tail leg of the main tail's size, so the latch decides small inputs within the 1.20 ns high phase at 400 Mb/s at the slow corners. With FAST low the NAND's output stays at VDD and nothing of the leg switches. An nfet equaliser joins the two integrating nodes while CLK is low in both modes, because the short reset at 400 Mb/s leaves part of the last decision on them.

The offset moves with FAST and with the rate, so the lane must be calibrated in the mode and at the rate it runs at, and cal_start must follow any change of either. Raising FAST after a calibration at 250 Mb/s moved the offset by -3.06 mV at ss_105C_1v62 (the design review's offset runs on commit f6b5683, finding M4). The logic does not see such a change, so cal_done stays high through it.

Calibration
-----------

After reset the code is 10000, HALF and QUARTER are low and cal_done is low. A rise of cal_start, with both detectors dark, starts one search. The search sets the five code bits from the MSB down and then HALF, drops the first decision after each change, and keeps or clears the bit on a majority of the next three decisions (a high majority means the setting is too high). The search ends on the last setting, in half units, before the dark decision turns. QUARTER then goes high, which moves the held setting a quarter of an LSB toward the dark trip, and cal_done rises with it. The residue therefore lies within a quarter of an LSB either side of the dark trip. cal_done rises 45 clock cycles after cal_start rises, 180 ns at 250 MHz. The code is held until the next rise of cal_start or reset. The held code meets the trimmed-offset limit only at the temperature and supply of its search, so cal_start must be repeated after a change of either.

The logic's flops are clocked through the kit clock gate sky130_fd_sc_hd__dlclkp_1. The gate opens when cal_start rises and stays open while a search runs or cal_start is high, so cal_start must fall for the gate to close. The gated clock has no edge from three cycles after cal_done is high and cal_start is low until the next rise of cal_start. The least cal_start pulse is one clock period. A shorter pulse starts one whole search or none. The detectors must stay dark until cal_done has risen.

A code can be forced for test. force_code passes a two-flop synchroniser on the gated clock, and the gate opens while force_code differs from the synchroniser's second stage. Once the synchronised force is high, trim, half and quarter are forced_trim, forced_half and forced_quarter through a mux after the search registers, so a new forced code reaches the outputs with no clock edge. The outputs follow the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Outputs
   * - rst_n low, whatever force_code is
     - trim 10000, half, quarter and cal_done low, with the synchroniser cleared
   * - force_code rises while idle
     - the forced code from the second edge of the gated clock, with cal_done unchanged
   * - force_code rises during a search
     - the forced code from the second edge. At the third the search is abandoned and its registers return to 10000 with half and quarter low. cal_done stays low
   * - cal_start rises while forced
     - no change. The rise is consumed, and a new rise is needed once the force has fallen
   * - force_code falls
     - the search registers again from the second edge, which hold the searched code with cal_done high if a search had finished before the force, and otherwise 10000 with half, quarter and cal_done low
   * - rst_n released with force_code high
     - the gate opens, and the forced code is back after two edges of the gated clock

With cal_start low and no search running, the gated clock has no edge from three cycles after the last change of force_code, forced or not. A search that the force abandoned does not resume when the force falls. forced_trim, forced_half and forced_quarter are not synchronised, so a change while forced reaches the outputs at once, with any glitch it carries. CLK must run for a force to take effect, since the synchroniser and the output mux's select wait for edges of the gated clock. The trim lines change at a rising edge, inside the decision that follows, so the two decisions after a change of force_code or of the forced code are to be dropped.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/gaylux.toml`` in the clean-clone CI run of commit 543f602, which ended SIGNOFF OPEN with two project rows of the 400 Mb/s mode on the pending list, unless its row names another run. The half-unit search and the quarter step came after that run. Rows whose figures they move name a run of the present design, and the rest were not rerun for this table. Lane figures are simulated with the drawn core, SR latch and output buffer extracted by Magic (capacitance only), and every kit cell (the logic's clock gate and buffers, the bench's clock driver and capture flop) from the kit's layout. The logic runs in Icarus through d_cosim, with its clock gate as the kit cell in transistors. Mismatch rows use the sign-off tool's fixed seeds, 20 samples at each corner (5 for the calibration code). The four corners are tt_025C_1v80, ss_105C_1v62, ss_n40C_1v62 and ff_n40C_1v98.

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 10 10 8 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Bit errors, 127 bits of PRBS7 after calibration
     - 250 Mb/s, 50 uA, every corner
     -
     - 0
     - 0
     - bits
     - 0
   * - Bit errors, same pattern
     - 250 Mb/s, 30 uA, typical
     -
     - 0
     -
     - bits
     - 0
   * - Bit errors, same pattern (stretch)
     - 250 Mb/s, 20 uA, every corner
     -
     - 0
     - 0
     - bits
     - 0
   * - Bit errors, same pattern (stretch)
     - 400 Mb/s, 50 uA, typical
     -
     - 0
     -
     - bits
     - 0
   * - Bit errors, same pattern, FAST high
     - 400 Mb/s, 50 uA, every corner
     -
     - 0
     - 0
     - bits
     - 0
   * - Dead zone read at Q, stiff sources, FAST high
     - 400 Mb/s, every corner
     - 0.020
     - 0.020
     - 0.110
     - mV
     - 0.4
   * - Width between the trips at Q from a low and a high bit, lit, FAST high
     - 400 Mb/s, every corner, CI run of commit 15ec831
     - 0.04
     - 0.06
     - 0.16
     - mV
     - 0.4
   * - Offset at Q after the lane's own search, its code forced, lit, FAST high
     - 400 Mb/s, every corner, calibrated bench on commit dfb1ff5
     - -2.78
     - 0.28
     - 1.10
     - mV
     - within 4
   * - IP supply power, FAST high (reported)
     - 400 Mb/s, 50 uA, every corner
     - 221.92
     - 303.87
     - 366.10
     - uW
     -
   * - Power of the bench's clock driver, FAST high (reported)
     - 400 Mb/s, every corner
     - 52.12
     - 67.00
     - 80.98
     - uW
     -
   * - Eye opening at the clock's phase, worst case over the pattern
     - 250 Mb/s, 50 uA
     - 43.8
     - 69.4
     - 115.2
     - mV
     -
   * - Eye width within 90 % of the opening
     - 250 Mb/s, 50 uA
     - 2.20
     - 2.90
     - 3.30
     - ns
     -
   * - IP supply power, code held, detector current excluded
     - 250 Mb/s, 50 uA, typical, prbs bench on commit eede5ab
     -
     - 178.85
     -
     - uW
     - 200
   * - IP supply power, same conditions, other corners (reported)
     - ss_n40C_1v62 to ff_n40C_1v98, prbs bench on commit eede5ab
     - 130.41
     -
     - 216.11
     - uW
     -
   * - Power of the core (loads, latch, trim arrays)
     - same conditions
     - 113.11
     - 156.21
     - 188.40
     - uW
     -
   * - Power of the SR latch, of the output buffer, of the logic's kit cells
     - same conditions, typical
     -
     - 8.09, 7.98, 6.57
     -
     - uW
     -
   * - Power of the bench's clock driver, which charges CLK, on its own supply (reported, not in the IP's power)
     - same conditions
     - 31.46
     - 40.37
     - 48.73
     - uW
     -
   * - Detector-node rise time, 0 to 90 %
     - 50 uA pulse, clock held
     - 0.551
     - 0.911
     - 1.683
     - ns
     -
   * - Detector-node fall-to-rise ratio
     - 50 uA pulse, clock held
     - 0.810
     - 0.901
     - 0.943
     -
     - 0.75 to 1.33
   * - Detector-node high level
     - 50 uA
     - 90.5
     - 146.0
     - 254.1
     - mV
     -
   * - Input-referred offset before trim (reported)
     - 80 samples, offset bench on commit eede5ab
     - -19.0
     -
     - 24.4
     - mV
     -
   * - Input-referred offset after trim
     - 80 samples, offset bench on commit eede5ab
     - -1.87
     -
     - 3.28
     - mV
     - within 4
   * - Input-referred offset after trim, hot fast corners
     - ff_105C_1v62 and ff_105C_1v98, 40 samples, offset bench on commit 0bddbf0
     - -1.52
     -
     - 2.21
     - mV
     - within 4
   * - Trim range, code 16 to code 31
     - 80 samples, offset bench on commit eede5ab
     - 40.9
     - 66.8
     - 74.4
     - mV
     - at least 40
   * - Trim range, code 16 to code 0
     - 80 samples, offset bench on commit eede5ab
     - 53.6
     - 87.0
     - 99.1
     - mV
     - at least 40
   * - Calibration code against an exhaustive 32-code sweep
     - 20 samples, cal bench on commit eede5ab
     - 0
     -
     - 0
     - LSB
     - 1
   * - Sampling instant after the rising edge at CLK (aperture)
     - model bench, commit be1ed84
     - 0.190
     - 0.254
     - 0.370
     - ns
     -
   * - DOUT delay after the rising edge at CLK, 20 fF load
     - model bench, 0.1 of 50 uA step, commit be1ed84
     - 0.86
     - 1.19
     - 1.71
     - ns
     -
   * - Input-referred noise sigma, estimate from .noise
     - model bench, commit be1ed84
     - 0.33
     - 0.42
     - 0.51
     - mV
     -
   * - One-level photocurrent at a BER estimate of 1e-12
     - model, PRBS7 repeated 8 times
     - 2.19
     - 2.64
     - 4.90
     - uA
     -
   * - Dead zone read at Q about the balance point
     - 250 Mb/s, ss_n40C_1v62 and ss_105C_1v62
     - 0.020
     -
     - 0.025
     - mV
     - 0.4
   * - SR latch switching point above the latch outputs' level at balance
     - every corner
     - 80.5
     - 100.5
     - 112.8
     - mV
     - at least 75
   * - Model's detector-node rise against the extracted core
     - every corner
     - -0.33
     - -0.16
     - 0.02
     - %
     - within 15

Typ is tt_025C_1v80, and Min and Max are the extremes over the four corners, or over the samples where the row says so. The eye and power rows come from the prbs bench, the detector node from the rise bench, the offsets and ranges from the offset bench, the photocurrent at 1e-12 from ``make model-runs`` (model bench of commit 291d43f, before the cross-coupled wells moved to VDD, long-run script of commit 872c3de), and the other model rows from the model bench. Typ of a sampled trim range is the least of the 20 samples at tt_025C_1v80. The power of the core and of the other blocks comes from a zero-volt source in each block's supply in the prbs bench. Power at ff_n40C_1v98 is above 200 uW, and the specification judges power at typical alone.

Every well of the lane sits on VDD, so no well junction loads a signal node. Magic's extraction gives a well an area capacitance and no sidewall, which therefore changes only the supply's own capacitance.

Detector node and load
----------------------

The load is an nfet_01v8 of W/L = 1.49/1 um with its gate at VDD, sized by ``make sizing`` from the kit's tables for m = 0.45 at ss_105C_1v62 and 50 uA, where the load is weakest. The m-below-one closed forms of the optimised-receiver paper (Huang, "Optimised integrated CMOS optical receiver for optical interconnects", Section 3.2.1 and Appendix 8.2.1) give a fall-to-rise ratio of 0.83 there, and the ratio rises toward 1 as m falls at the stronger corners. The paper's optimum m (its equation 14) lies above one for a full swing, so the load sits well below it at every corner, which trades swing for equal edges. The rise bench measures each corner on the extracted core with a 30 ns pulse and the clock held in reset. Rise runs from the midpoint of the current edge to 90 % of the settled swing, and fall to 10 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - m
     - m over the optimum
     - VT/VDD
     - Rise (ns)
     - Fall (ns)
     - Fall/rise
     - High level (mV)
   * - tt_025C_1v80
     - 0.258
     - 0.151
     - 0.464
     - 0.948
     - 0.854
     - 0.901
     - 146.0
   * - ss_105C_1v62
     - 0.450
     - 0.265
     - 0.454
     - 1.751
     - 1.418
     - 0.810
     - 254.1
   * - ss_n40C_1v62
     - 0.289
     - 0.164
     - 0.531
     - 0.858
     - 0.760
     - 0.886
     - 130.2
   * - ff_n40C_1v98
     - 0.157
     - 0.092
     - 0.475
     - 0.573
     - 0.540
     - 0.943
     - 90.5

m is the photocurrent of 50 uA over the load's current with its drain at VDD, and VT/VDD comes from a square-law fit of the load's triode curve. The rise bench prints both in the sign-off run of commit 4a90962.

Real-number model
-----------------

The real-number model, model/gaylux_lane_model.sv, runs in Icarus. Each detector node follows C dV/dt = Iph + (vpd - V)/Rsh - I_load(V), stepped by Heun's method, with the load's triode law I_load = beta (Vov V - V^2/2) / (1 + V/Vc) (one load on SIG, two on REF). The latch decides at the sampling instant, an aperture after the rising clock edge: DOUT goes high when V(SIG) - V(REF) plus a Gaussian noise draw exceeds the trip of the code in force. The trip is the offset at code 16 with HALF low, moving from its dark to its lit value with the reference level, less the trim law's shift S x u / (2 + x (u + 32)), where u is the code plus half a unit when HALF is high and a quarter when QUARTER is high, less 16. DOUT changes a DOUT delay after the edge and holds until the next decision, as the SR latch does.

The model bench (bench model) takes every parameter from block simulations at the same corner on the extracted core: the load law from a DC sweep of each photocurrent with the clock held in reset, the node capacitance from the AC admittance at six biases over the swing, the trips from the offset bench's own deck on the nominal sample (lit trips at codes 0, 16 and 31 with HALF high and at code 16 with HALF low, and the dark code), the aperture from the time at which a 5 mV step of the input turns the decision on a running clock, and the DOUT delay. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise sigma is an estimate: the .noise spectrum of the latch held mid-integration (clock high, inputs at the lit reference level, integrating nodes held at 0.3 V) and of the detector nodes, each seen through an integration window from the sampling instant until an output reaches 10 % of VDD. The model runs its PRBS7 check with the noise off, and the long runs use the estimate.

The table lists the fitted parameters and the model against the transistors, from the model bench in the sign-off run of commit 4a90962.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_025C_1v80
     - ss_105C_1v62
     - ss_n40C_1v62
     - ff_n40C_1v98
   * - C_SIG, C_REF (fF)
     - 132.9, 140.6
     - 132.9, 140.8
     - 133.3, 140.9
     - 132.9, 140.2
   * - signal load beta (uA/V2), Vov (V), Vc (V)
     - 323, 1.155, 8.0
     - 223, 1.043, 7.7
     - 480, 0.884, 6.7
     - 460, 1.265, 8.2
   * - lit and dark offset at code 16, HALF low (mV)
     - -3.63, -3.62
     - 4.33, 4.34
     - -3.34, -3.45
     - -3.29, -2.91
   * - trim law S (mV), x
     - 730, 0.0188
     - 654, 0.0176
     - 478, 0.0182
     - 767, 0.0195
   * - aperture (ps), DOUT delay (ns)
     - 295, 1.17
     - 425, 1.68
     - 416, 1.64
     - 218, 0.85
   * - noise sigma estimate, latch and detector nodes (uV)
     - 321, 223
     - 377, 296
     - 245, 186
     - 278, 178
   * - rise, model against transistors (ns)
     - 0.943, 0.948
     - 1.739, 1.751
     - 0.851, 0.858
     - 0.571, 0.573
   * - high level, model against transistors (mV)
     - 146.0, 146.0
     - 254.1, 254.1
     - 130.2, 130.2
     - 90.5, 90.5
   * - held code, model against the transistors' dark search
     - 15, 15
     - 16, 16
     - 14, 14
     - 15, 15
   * - errors in 127 bits through the model
     - 0
     - 0
     - 0
     - 0

The paper's m-below-one closed forms for a square-law triode load, with m from the load's saturation current and VT/VDD from the fitted Vov, read 1.03 ns rise and 160 mV high level at tt_025C_1v80, beside 0.95 ns and 146 mV on the extracted core. The closed forms ignore the node's shunt and the velocity saturation that the fitted law carries.

Calibration logic implementation
--------------------------------

The calibration logic goes through the kit's stock OpenROAD flow (platform sky130hd) by ``make flow`` or the flow bench, with flow/config.mk and flow/constraint.sdc. The flow repairs at 2.5 ns on clk, the clock of the 400 Mb/s mode, with 0.1 ns of uncertainty. Inputs and outputs carry a fifth of the period outside, and a 5 % derate applies early and late. The flow repairs at ss_n40C_1v60 and ff_n40C_1v95. The bench then times the routed design at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, each Liberty alone, once with the flow's 2.5 ns constraints and once with the same constraints at 4 ns, and reports each corner's worse figures. The outputs are left without port buffers, because the lane's kit buffers follow them. The hold repair runs a second time after clock tree synthesis with setup violations allowed (flow/cts_hold.tcl). The flow's make lvs target fails as installed and is not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - routing and DRC violations
     - 0
     - 0
   * - setup slack, slow, 4 ns (ss_n40C_1v60; ss_100C_1v60 reads 0.419)
     - 0.176 ns
     - at least 0
   * - hold slack, slow (ss_n40C_1v60; ss_100C_1v60 reads 0.252)
     - 0.144 ns
     - at least 0
   * - setup slack, fast, 4 ns (ff_100C_1v95; ff_n40C_1v95 reads 1.981)
     - 1.976 ns
     - at least 0
   * - hold slack, fast (ff_n40C_1v95; ff_100C_1v95 reads 0.153)
     - 0.139 ns
     - at least 0
   * - setup slack, slow, 2.5 ns (ss_n40C_1v60; ss_100C_1v60 reads -0.781)
     - -1.024 ns
     - at least 0, not met
   * - setup slack, fast, 2.5 ns (ff_100C_1v95; ff_n40C_1v95 reads 1.011)
     - 0.976 ns
     - at least 0
   * - standard-cell area, with tap cells
     - 1924.3 um2
     -
   * - standard cells, with tap cells
     - 206
     -

The figures come from the flow bench on commit eede5ab. Hold does not depend on the clock period under these constraints, so one hold figure serves both clocks. At 2.5 ns the slow corner misses setup on the clock gate's enable and on the trim outputs, which the note "Logic setup at 2.5 ns out of reach at the cold slow corner" explains.

Layout
------

The lane is three drawn blocks, each made by ``make layout`` from its own script with Magic's device generators, and placed as the floor plan shows (``make floorplan``). Every well is tied to VDD and the substrate to VSS inside each block.

.. list-table::
   :header-rows: 1
   :widths: 18 18 14 50

   * - Block
     - Size
     - Area
     - Drawing
   * - gaylux_core
     - 63.03 by 25.15 um
     - 1584.9 um2
     - the three load units in one row with dummies (dummy, REF, SIG, REF, dummy), the input pair as a common-centroid quad in one well with the tail between its upper halves, the cross-coupled pfets mirrored in one well on VDD with the clock inverter's pfet, the kickback cancellers beside the clock inverter with CLKB on the centre line, each trim array in two rows about its node's wire beside the cross-coupled pfets and mirrored about the latch's axis, and the bit-line drivers outward of the quad
   * - gaylux_srlatch
     - 8.44 by 4.26 um
     - 35.9 um2
     - the set and reset halves mirror images about the block's axis, so that OUTP and OUTN see one load (0.576 and 0.578 fF of wiring on SETP and RSTP)
   * - gaylux_outbuf
     - 4.35 by 7.06 um
     - 30.7 um2
     - the output nfet as one device and its pfet as two halves sharing their drain

In the floor plan the SR latch sits over the core's outputs, mirrored so that SETP faces OUTP, with the buffer beside it, in an outline of 63.03 by 32.70 um. OUTP and OUTN reach the SR latch on metal3, and Q and DOUT run on metal4. The core's CLK pin lies under the SR latch, so the clock must arrive on metal4 or above.

.. image:: gaylux_lane_floorplan.png
   :alt: floor plan of the lane

.. image:: gaylux_core_layout.png
   :alt: gaylux_core layout

Each block signs off alone in its own configuration (signoff/gaylux_core.toml, gaylux_srlatch.toml and gaylux_outbuf.toml, commit be1ed84, each SIGNOFF PASS): no DRC error in the kit's KLayout deck or Magic's full rules, an LVS match, a LEF that the tool finds true of the layout, and one row on the block alone. The core's row is the detector node's fall-to-rise ratio (0.81 to 0.94). The SR latch's delay from an input edge to Q, loaded by the buffer, is at most 0.446 ns (ss_n40C_1v62, limit 0.48 ns), and the buffer's DOUT edge into 20 fF and a kit flop at most 0.146 ns (ss_105C_1v62, limit 0.18 ns).

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - View
     - Files
   * - SPICE
     - cells/gaylux_core.spice (with the load, latch and trim files it includes), cells/gaylux_srlatch.spice, cells/gaylux_outbuf.spice, and cells/gaylux_lane.spice with the floor plan's wire loads
   * - GDS
     - build/gds/BLOCK.gds, written by ``make layout``
   * - LEF
     - build/lef/BLOCK.lef, written by the same scripts, with each pin on its own metal and every other shape under an obstruction
   * - Logic
     - rtl/gaylux_cal.sv and rtl/gaylux_cal_search.sv
   * - Model
     - model/gaylux_lane_model.sv

Plots
-----

The plots are drawn by ``make plots`` (doc/plots.py) from the runs named under each. The model's long runs come from ``make model-runs``, with the noise sigma estimated from .noise.

.. image:: plot_detector.png
   :alt: detector node at the four corners

The detector node's response to a 50 uA pulse with the clock held, extracted core (solid) and model (dashed), from the model bench run by ``make model-runs``.

.. image:: plot_eye.png
   :alt: eye of the model's long run

V(SIG) minus V(REF) of the model's PRBS7 run, repeated 8 times, at tt_025C_1v80 and 50 uA, folded over two bits.

.. image:: plot_offset.png
   :alt: offset before and after trim

The input-referred offset of the 80 mismatch samples before and after calibration, from the offset bench in the sign-off run of commit 291d43f, before the cross-coupled wells moved to VDD.

.. image:: plot_trim.png
   :alt: trim transfer

The lit trip against the trim code with HALF high at three corners, no mismatch, from ``make trim-sweep``.

.. image:: plot_ber.png
   :alt: BER estimate against photocurrent

The model's BER against the one-level photocurrent, an estimate from the margins of the model's decisions and the noise sigma from .noise (``make model-runs``). Open markers are the 95 % bounds of noisy runs with no error, stars are runs that counted errors, and filled triangles on the lower edge are estimates below 1e-40.
