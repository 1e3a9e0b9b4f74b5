Clock edges stopped by the kit cells' small nodes
================================================

Once every kit cell of the lane benches came from the kit's layout, the prbs bench (50 uA and 20 uA) and four of the five cal samples at ss_105C_1v62 stopped with "timestep too small" at a rising or falling clock edge, 131 to 151 ns into the run. The other corners ran.

Cause: the extracted kit cells (the clock driver's inverters, the clock gate, the buffers and the capture flop) hold internal nodes of a few hundred aF. At the default charge tolerance of ngspice (chgtol = 1e-14 C) the step control at the clock source's breakpoint collapsed on those nodes at the slow, hot corner. The same cal run with the kit cells from their schematics finished, while the landed latch with the kit cells from their layouts stopped as well, so the latch change did not cause it.

Fix: the lane benches set chgtol = 1e-15, which tightens the step control instead of loosening a tolerance. With it the cal bench at ss_105C_1v62 gave a code error of 0 over its five samples and the prbs bench ran at 50 uA and 20 uA. A looser abstol (1e-10 A), a larger gmin (1e-11 S) and a shunt on every node (rshunt = 1e12 ohm) left the run stopped at the same edge.
