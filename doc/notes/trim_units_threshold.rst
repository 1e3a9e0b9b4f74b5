Trim units drawn in the wrong device
====================================

During the latch re-budget the trim units were first moved to nfet_01v8_lvt at w = 0.42 um and l = 0.25 um, because a regular unit weighed a third less at ss_n40C_1v62 than at ff_n40C_1v98 and the lvt unit narrowed the spread of the trim step from 1.92 to 1.75.

Cause: the specification names the trim units as switched nfet_01v8 gate-capacitance units, and the change was made against the measured spread without checking that wording. The independent review of the re-budget found it.

Fix: the units went back to nfet_01v8, at w = 0.42 um and l = 0.24 um, with the half unit at l = 0.15 um. The spread of the step then reads about 1.8 with the minimum-length tail, and the shorter channel holds the step at ff_n40C_1v98 near 6 mV.
