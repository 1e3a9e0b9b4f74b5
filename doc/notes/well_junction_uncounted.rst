Well junctions missing from the extracted core
==============================================

The sign-off of commit 81dcdf4 passed with trim_range_up at ss_n40C_1v62 at least 42.18 mV over 20 samples and power_typ at 188.9 uW. With the kit's sidewall junction of each cross-coupled well attached to its integrating node, and every kit cell of the benches taken from its layout, the same lane read 39.22 to 40.82 mV of trim up at ss_n40C_1v62 (four samples under the specification's 40 mV) and 199.14 uW at tt_025C_1v80 (``make wells-baseline``).

Cause: the cross-coupled pfets had their bodies on their sources, so each sat in a well of its own on an integrating node. Magic's sky130A tech gives nwell an area capacitance to the substrate (0.12 fF/um2, about 0.6 fF a well) and no perimeter term, so the extraction left out about 4.6 fF of sidewall junction on each integrating node at 0.5 V (sky130_fd_pr__model__parasitic__diode_ps2nw, 9.28 um of perimeter). The pending list carried the gap as an item that the sign-off tool could not judge, with an estimate of about 1 mV and 5 uW in place of a run. Simulated, the junction cost 3.0 mV of trim up and 5.0 mV of trim down at ss_n40C_1v62 on the nominal sample, 6.8 uW at tt_025C_1v80, and left the 10 uV decision at ss_n40C_1v62 unresolved within the high phase.

Fix: the cross-coupled pfets have their bodies on VDD and share one well with the clock inverter's pfet, so every well of the lane sits on VDD and none on a signal node. Body effect raises their threshold, so integration at ss_n40C_1v62 now ends near 1.04 V (0.88 V before), where the trim units have lost most of their channel, but the junction cost more than the late ramp does: trim up on the nominal sample at ss_n40C_1v62 is 45.4 mV (43.2 mV without the junction and 40.2 mV with it before the change). Bodies on TAIL were tried as well and gave the same ranges, but they leave a well junction on a switching node and a larger step at ff_n40C_1v98 (6.0 mV against 5.75 mV). The records give both options. Over 20 samples a corner the sign-off run of commit 4a90962 gives trim up of at least 44.39 mV at ss_n40C_1v62 and 192.96 uW at tt_025C_1v80. With no well junction left on a signal node, the item left the pending list. An item that the tool cannot judge now has a simulation standing in for it, never an estimate.
