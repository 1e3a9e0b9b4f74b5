SR latch inputs tripped by an unresolved decision
=================================================

During a decision the StrongARM's outputs climb together to a common level and split only as the latch regenerates. With 10 uV at the input that level is 0.818 V at tt_025C_1v80, 0.78 V at ss_105C_1v62, 0.796 V at ss_n40C_1v62 and 0.842 V at ff_n40C_1v98 (decision bench, the peak of the losing output). The SR latch's input inverters, with a pfet_01v8 of 0.84/0.15 um over an nfet_01v8 of 0.42/0.15 um, switch at 0.881, 0.860, 0.778 and 0.912 V (a DC sweep of one inverter, its output at VDD/2).

Cause: at ss_n40C_1v62 the switching point lay 18 mV below the common level, so a near-balance decision pulled both SETB and RSTB low and drove Q and QB high together. A decision still unresolved at the falling clock edge then released both inputs at once, and the state that Q kept was set by a race between the two NANDs rather than by the input or the previous bit.

Fix: each input inverter's pfet became a pfet_01v8_lvt of 0.84/0.35 um, which moves the switching point to 0.951, 0.922, 0.904 and 0.986 V, at least 108 mV above the common level at every corner. An unresolved decision now leaves both inverters unswitched and Q holds its bit, and the dead-zone row judges how wide that input range is. The decision bench prints the common level, the extracted SR latch's switching point and their difference at every corner, so that a later change to either is seen.
