Systematic offset from unequal detector impedances
==================================================

The offset bench reads an untrimmed offset of -10 to -27 mV over corners and samples, with a random part of only 4 to 6 mV of sigma. Dark calibration lands near code 10 instead of 16.

Cause: the reference node carries two loads and the signal node one, so the signal node has about twice the impedance. Charge kicked back by the input pair when the tail turns on therefore moves V(SIG) more than V(REF) during evaluation.

Fix: the latch carries a kickback canceller on each input, a pfet_01v8_lvt of w = 2 um and l = 0.8 um with its gate on the input and its source and drain on CLKB. As the clock rises, CLKB falls and the canceller's channel vanishes, pulling the input down while the input pair's forming channel pushes it up. A first width of 1.5 um left the extracted core with a lit trip at code 16 of -5 to -16 mV on the nominal sample, and calibration of the largest negative samples at ss_105C_1v62 then ended near code 10, where the step is widest, with a trimmed offset of 4.6 mV. At 2 um the untrimmed offset over 20 samples a corner has means of -6.7 to 1.5 mV, and the lane draws 5 uW more at tt_025C_1v80.
