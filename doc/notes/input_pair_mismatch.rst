Input pair above its mismatch budget
====================================

The plan sizes the latch's input devices for a threshold sigma of at most 4 mV each. They are pfet_01v8_lvt, w = 8 um and l = 0.8 um (6.4 um2), which gives 4.3 mV a device from the kit's 10.89 mV um, 6.1 mV between the two sides.

Cause: in this latch every um2 of the pair is charged from the tail and discharged by the reset once a cycle, about 10 uW an um2 at tt_025C_1v80, and the lane counted whole (every block and kit cell extracted, no well junction on a signal node) draws 193.0 uW against 200 uW. The pair's I/gm also sets the trim step, so a larger pair at the same length shortens the up range at ss_n40C_1v62.

Attempts:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - 6.4 um2 pair with w/l kept, from the first cut's smaller pair (note "Power over budget")
     - power within budget, 4.3 mV a device, kept
   * - 7.4 um2 pair (4.0 mV a device) with a 7 um tail, commit 0b6e03f
     - 198.2 uW on the schematic of that commit, and trim_range_down at ss_n40C_1v62 fell to 40.2 mV over two samples; not kept
   * - 7.4 um2 pair (w = 9.25 um, l = 0.8 um) with the re-budgeted tail, on the schematic, commit 585da6e with only the pair changed
     - power_typ from 156.8 to 165.2 uW (prbs bench, tt_025C_1v80), and on the nominal sample at ss_n40C_1v62 trim up from 51.9 to 49.0 mV and trim down from 70.9 to 66.9 mV (offset bench); not kept
   * - 7.4 um2 pair (w = 9.25 um, l = 0.8 um) on the lane counted whole, with the cross-coupled pfets in the VDD well, a copy of commit 8c8310a with only the pair changed and the core redrawn
     - power_typ from 193.0 to 202.3 uW (prbs bench, tt_025C_1v80, every kit cell from its layout); not kept

The fourth attempt draws 202.3 uW on the lane as signed off, over the specification's 200 uW, so the budget is out of reach in this topology and stays on the pending list.

The budget exists to hold offset_trimmed within 4 mV with the change of trim gain between dark and lit at most 1 mV. offset_trimmed is met at every corner over 20 samples, from -3.16 to 3.55 mV on the extracted core (sign-off run of commit 4a90962).
