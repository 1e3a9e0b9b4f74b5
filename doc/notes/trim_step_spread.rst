Trim step spread above its budget
=================================

The plan holds the mid-scale trim step between 3.5 mV at the weakest corner and 6 mV at the strongest, a spread of at most 1.7 (the latch re-budget aimed at 1.6). On the extracted core with no mismatch the step is 3.22 mV at ss_n40C_1v62 and 5.55 mV at ff_n40C_1v98 (``make trim-sweep``), a spread of 1.72.

Cause: a code shifts the trip by the input pair's I/gm times a capacitance ratio. The pair's I/gm alone spreads 1.6 between those corners with any tail that still decides within the clock's high phase at ss_n40C_1v62 (a DC sweep of the pair with both integrating nodes held at 0.3 V). A regular-threshold trim unit also loses part of its channel at ss_n40C_1v62 late in the ramp, which adds the rest.

Attempts, each run with the trim sweep or the latch's trip deck at ss_n40C_1v62 and ff_n40C_1v98:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - first re-budget: units at minimum width, kickback cancellers, larger clock inverter
     - 3.46 and 6.17 mV on the schematic, a spread of 1.78
   * - tail at minimum length (3.5/0.15 from 8/0.35) and units with a 0.24 um channel
     - 3.22 and 5.55 mV on the extracted core, a spread of 1.72, kept
   * - a narrower pair of the same area, w = 4 um and l = 1.6 um
     - no decision within the high phase at ss_n40C_1v62
   * - a narrower pair of the same area, w = 2.83 um and l = 2.26 um
     - no decision within the high phase at ss_n40C_1v62
   * - cross-coupled pfets in the VDD well, so that no well junction sits on an integrating node (trim sweeps of commit 8c8310a, and of commit 4a90962 at ss_n40C_1v62 and ff_n40C_1v98 with the same figures)
     - dark and lit steps of 3.51 and 3.39 mV at ss_n40C_1v62, 4.77 and 4.54 mV at ss_105C_1v62, 5.47 and 5.31 mV at tt_025C_1v80, 5.75 and 5.72 mV at ff_n40C_1v98, a spread of 1.70, kept

The fifth attempt sits at the budget, 5.75 over 3.39 mV or 1.696, but a step from the sweep is good to about 0.04 mV (trips bracketed to 0.3 mV, eight codes apart), so the spread is known only to about 0.03, and the item stays on the pending list. It serves the trim range and the trimmed offset, and both are met at every corner over 20 samples in the sign-off run of commit 4a90962: trim up at least 44.4 mV, trim down at least 59.2 mV, trimmed offset within -3.16 to 3.55 mV.
