Systematic offset from unequal detector impedances
==================================================

The offset bench reads an untrimmed offset of -10 to -27 mV over corners and samples, with a random part of only 4 to 6 mV of sigma. Dark calibration lands near code 10 instead of 16.

Cause: the reference node carries two loads and the signal node one, so the signal node has about twice the impedance. Charge kicked back by the input pair when the tail turns on therefore moves V(SIG) more than V(REF) during evaluation.

Fix: the latch carries a kickback canceller on each input, a pfet_01v8_lvt of w = 1.5 um and l = 0.8 um with its gate on the input and its source and drain on CLKB. As the clock rises, CLKB falls and the canceller's channel vanishes, pulling the input down while the input pair's forming channel pushes it up. With the re-budgeted latch, the lit trip at code 16 on the clocked bench and the schematic moved from -11 to -29 mV to -7.8 to +1.1 mV over the four corners, and calibration ends on code 15 or 16. Full cancellation would take twice the width and 12 uW more.
