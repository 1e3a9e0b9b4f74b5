Trim range short at slow and cold
=================================

trim_range_up reads 34 to 36 mV at ss_n40C_1v62 against the specification's 40 mV, while it reads 55 to 76 mV at the other corners. trim_range_down holds 44 mV there.

Cause: the shift that a trim code gives is the pair's I/gm times a capacitance ratio. At ss_n40C_1v62 the lvt input pair runs with the least overdrive, so its I/gm is about half of that at ff_n40C_1v98. With 16 units fixed on INTR, the capacitance ratio that codes 16 to 31 can add saturates near a third of I/gm, so more unit area buys almost nothing. Kickback on the detector nodes costs a further fifth against an ideal input.

Attempts, each run in the offset bench or the latch's trip deck at ss_n40C_1v62:

.. list-table::
   :header-rows: 1

   * - Change
     - Result at ss_n40C_1v62
   * - trim units as nfet_01v8_lvt, so they keep their channel higher up the ramp
     - code 16 to 31 span from 45.8 mV to 47.6 mV in the trip deck with ideal inputs, about 4 %
   * - a weaker tail (w = 4 um, l = 0.35 um and 0.7 um), to saturate it and hold the pair's overdrive steadier over corners
     - no decision within the clock's high phase with 10 mV at the input
   * - unit width from 0.84 um to 1 um (19 % more area)
     - trim_up_mv from 34.1 to 35.2 mV up to 35.1 to 36.0 mV over 4 samples, while the LSB at ff_n40C_1v98 rose from 5.4 to 5.6 mV

None of the three was kept.

Fix, the fourth attempt: the latch re-budget. Most of a unit's capacitance was overlap and junction, present whether the unit is on or off, so the units went to the minimum width of 0.42 um with a 0.24 um channel, which raised the switched share at every corner. The tail went to minimum length, which cut the pair's I/gm at the fast corner more than at the slow one. On the extracted core trim_range_up now reads 42.2 to 43.9 mV at ss_n40C_1v62 over 20 samples, and the row is met at every corner. The margin is small, and the missing well junctions of the cross-coupled pfets, which the extraction carries only as area capacitance, would take about a millivolt of it.
