Offset from unequal clock coupling on the latch outputs
=======================================================

The first extraction of the re-budgeted core moved the lit trip at code 16 from -5 to -8 mV on the schematic to +15 to +34 mV, and calibration ended on code 22 to 25 at every corner. The trimmed offset at ss_105C_1v62 read -4.6 mV on the nominal sample.

Cause: in the routing channel above the cross-coupled pairs the CLKB track ran beside the OUTP track, so OUTP carried 0.99 fF of coupling to CLKB against 0.56 fF on OUTN. CLKB falls by the full supply as evaluation starts, and the extra 0.43 fF kicks OUTP about 100 mV below OUTN just as the cross-coupled pfets begin to conduct. The latch then favours OUTN, which reads as about 45 mV of input offset, roughly 100 mV a femtofarad of imbalance.

Fix: the channel's tracks are ordered OUTP, CLKB, OUTN, so the clock track lies between the two outputs. The imbalance fell to 0.15 fF (OUTN 1.08 fF, OUTP 0.94 fF) and the lit trip at code 16 to -5 to -16 mV on the extracted nominal sample. Any later change to the routing of OUTP, OUTN or CLKB must keep their coupling equal to within a few hundredths of a femtofarad, because the trim spends one code for every 6 mV of it at ff_n40C_1v98.
