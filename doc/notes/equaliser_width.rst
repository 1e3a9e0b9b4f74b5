Equaliser at the kit's minimum width widened the lit dead zone
==============================================================

With the equaliser XMEQ at 0.42 um, the calibrated-offset bench at ss_105C_1v62 and 400 Mb/s read its two trips at Q 1.76 mV apart (-2.30 mV from a low bit, -4.06 mV from a high bit), against the 0.4 mV allowed to the dead zone. The dead-zone bench, which drives the core from stiff sources, read 0.02 mV on the same design (commit 71863d4).

Cause: the equaliser was narrowed from 0.5 um to save 0.3 uW at 250 Mb/s, checked only with the dead-zone bench. With the detectors in place, what the short reset leaves of the last decision on INTS and INTR adds to the kick that the detector nodes carry into the next aperture, and the narrower switch left more of it.

Fix: the equaliser went back to 0.5 um. The same bench, on the extracted core of commit 71863d4 with only that device widened in a copy, read the two trips 0.08 mV apart. The calibrated bench's width is now the row dead_zone_lit_400mbps, so a change that checks the stiff dead zone alone cannot pass unseen.
