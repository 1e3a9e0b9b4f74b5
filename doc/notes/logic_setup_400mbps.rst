Logic setup at 2.5 ns out of reach at the cold slow corner
==========================================================

The flow repairs the calibration logic at 2.5 ns, the clock of the 400 Mb/s mode, and the project rows hold setup slack at that clock to zero at both corners. The fast corner meets it with 0.965 ns to spare. The slow corner misses it by 1.093 ns at ss_n40C_1v60 and by 0.811 ns at ss_100C_1v60, while every figure at 4 ns is met (flow bench on commit 9048955).

Cause: every register of the logic sits behind the kit clock gate, and the gated clock reaches the flops 0.87 ns after CLK at ss_n40C_1v60 (the gate and two levels of clkbuf_16, which is the least tree that TritonCTS builds for 26 sinks). A dfrtp flop then takes 0.79 to 0.96 ns from clock to Q. That leaves at most 0.24 ns before an output must be valid (2.5 ns less 0.1 ns of uncertainty and 0.5 ns of output delay) and 0.33 ns before the clock gate's enable must settle (its setup is 0.41 ns). The forced-code mux alone takes 0.38 ns in its fastest kit form (mux2i_4 into the 10 fF output load), and even a two-input or2_4 takes 0.62 ns into the enable, where the logic needs the or of three terms with rst_n (OpenSTA on the kit's ss_n40C_1v60 Liberty with the 5 % derate). Only cal_done, which leaves a flop with no gate, meets 2.5 ns, by 0.07 ns.

The worst paths at ss_n40C_1v60 and 2.5 ns:

.. list-table::
   :header-rows: 1

   * - Path
     - Arrival
     - Required
     - Slack
   * - outputs_forced through the mux's select to trim[0]
     - 2.964 ns
     - 1.900 ns
     - -1.064 ns
   * - code_change[1] through the mux to trim[1]
     - 2.519 ns
     - 1.900 ns
     - -0.619 ns
   * - awake through the o31a to the clock gate's enable
     - 2.499 ns
     - 1.989 ns
     - -0.510 ns
   * - searching to code_change[2], inside the search
     - 3.496 ns
     - 2.908 ns
     - -0.588 ns

Attempts, each a run of the flow bench with the flow repairing at 2.5 ns unless the row says otherwise:

.. list-table::
   :header-rows: 1

   * - Change
     - Setup slack, slow corner
   * - forced-code mode added to the search as it stood
     - -1.423 ns at 2.5 ns and -0.005 ns at 4 ns, with hold at -0.993 ns
   * - start_rise, the last vote and the majority registered a cycle ahead, one-hot trial bit
     - -1.394 ns at 2.5 ns and -0.073 ns at 4 ns
   * - own copy of the force synchroniser's second stage for the mux and the gate, code register resetting low
     - -1.233 ns at 2.5 ns and -0.033 ns at 4 ns, with hold at -0.044 ns
   * - the copy on the free-running clock instead
     - -1.578 ns at 2.5 ns, because the clock then gets a tree of its own ahead of the gate
   * - outputs without port buffers, hold repair again after clock tree synthesis, kept
     - -1.093 ns at 2.5 ns, 0.136 ns at 4 ns, hold 0.071 ns
   * - the same design with the flow repairing at 4 ns
     - -1.066 ns at 2.5 ns and 0.229 ns at 4 ns

The gap cannot be closed by sizing or by moving logic between registers, because the clock latency and the clock-to-Q delay already exceed what a gated register may spend before an output or the enable. Meeting 2.5 ns at the cold slow corner needs the outputs and the enable's terms launched from flops on the free-running clock with their next state computed there. That takes the search off the gated clock or feeds it from the synchronisers' first stages, and either changes the behaviour that the logic bench holds. The row therefore stands on the pending list with its best figure.

Clock divided by two in the 400 Mb/s mode
-----------------------------------------

The sixth attempt takes the other answer that the plan allows. With fast high, a kit flop (dfrtp_1, its D from an inverter of its Q) divides clk by two, and a kit mux2_1 passes the divided clock to the gate in place of clk. The registers then have 5 ns, and the search takes 38 cycles of the divided clock. The flow repairs in that mode and repairs the 250 Mb/s mode after clock tree synthesis and after global routing.

On commit d0d5af5 the 400 Mb/s mode has setup slack of 0.443 ns at ss_n40C_1v60 and 1.046 ns at the fast corner, with hold at 0.147 and 0.144 ns, which meets the row. The cost falls on the 250 Mb/s mode, whose registers still have 4 ns and whose gated clock now passes the mux, about 0.25 ns at the slow corner. With the gate at dlclkp_1, the path from the force synchroniser's copy through the output mux to trim missed setup there by 0.034 ns. Eight further runs missed it by 0.034 to 0.060 ns, with the clock mux as mux2_2, mux2_4 or mux2i_1 and an inverter, clkbuf_8 in the gated clock's tree, a second copy of the force flop for the gate's xor, a repair of that mode after global routing (kept) and the gate as dlclkp_4. The gate as dlclkp_2 meets it with 0.006 ns, which leaves no margin for a change of the logic without a new run.

.. list-table::
   :header-rows: 1

   * - Change
     - Setup slack at ss_n40C_1v60
   * - clock divided by two at 400 Mb/s, gate dlclkp_2, taken out again
     - 0.443 ns in the 400 Mb/s mode and 0.006 ns in the 250 Mb/s mode, hold 0.144 ns or more

The divider was taken out again. With FAST low its mux passes clk to the gate at the full rate, and the divider's flop, held in reset, still takes every clock edge, so the logic drew 33.89 uW at tt_025C_1v80 and 250 Mb/s against 6.57 uW before, and the lane 205.28 uW, over the specification's 200 uW (prbs bench on commit bfe1552 with the divider merged). At 400 Mb/s it drew 41.7 uW at ss_n40C_1v62. The 2.5 ns row therefore stands on the pending list with the figure of the fifth attempt. A divider clocked only while FAST is high and the gate open would keep the 250 Mb/s power, but it puts the gate's enable back on the undivided clock, which is the path that missed.
