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

The budget is out of reach in this topology and stays on the pending list. It serves the trim range and the trimmed offset, and both are met at every corner over 20 samples: trim up at least 42.2 mV, trim down at least 56.4 mV, trimmed offset within -3.0 to 3.2 mV.
