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
