Offset moved by the clock's own kick at slow and hot
====================================================

Once the offset bench decided on a running clock, the untrimmed offset at ss_105C_1v62 read -9.7 mV instead of the -22.0 mV of a single edge from the operating point, and the decision alternated from edge to edge over about 2 mV of input. The other corners moved by 0.5 to 2.5 mV.

Cause: the falling clock edge turns the input pair off and kicks both detector nodes down through its gate capacitance, by about 104 mV on SIG and 62 mV on REF at ss_105C_1v62. SIG has one load and REF two, so SIG recovers with about twice the time constant (0.69 ns against 0.37 ns), and the load is weakest at this corner. At the next rising edge SIG is still 25 mV low and REF 4.5 mV low. The same residue is -4.3 mV at tt_025C_1v80, -1.7 mV at ss_n40C_1v62 and -0.3 mV at ff_n40C_1v98. Running the offset bench at 125 MHz and 62.5 MHz, where the nodes have time to settle, took the untrimmed offset back to -20.9 and -21.9 mV. The residue left after a high decision differs from the one after a low decision, which is why decisions alternate near the trip.

Fix: the offset bench runs every decision on the clock at the row's rate, so the residue is part of what calibration trims, and each search step judges two consecutive edges, taking the trip at the centre of the range where they disagree. The input of a decision is V(SIG) minus V(REF) as the photocurrents alone set it, so the residue counts as offset and is not hidden in the input.
