Clock gate enable late at the cold slow corner
==============================================

The stock flow repaired the calibration logic at ss_100C_1v60 and met setup there with 0.217 ns to spare. Timed at ss_n40C_1v60, where the kit's cells are slower at 1.60 V, the clock gate's enable missed setup by 0.172 ns with the 5 % derate.

Cause: the enable was the or of cal_start, the two synchroniser stages, the edge detector's flop and the search state. The path ran from a flop on the gated clock, after 0.86 ns of clock gate and tree, through an or4 of 1.46 ns and an o21a into GATE, which must settle 0.38 ns before the next rising edge of CLK.

Fix: the or of the four registered terms moved into one flop, awake, whose input is the or of their next values, so after every edge it holds what the or would give. GATE now sees cal_start or awake through one gate. The flow repairs at ss_n40C_1v60, and the flow bench times both temperatures of each corner and reports the worse. Setup slack at the slow corner is 0.244 ns, and logic_bench and logic_reset pass on the changed RTL (sign-off run of commit 291d43f).
