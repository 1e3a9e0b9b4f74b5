Half unit larger than half a step
=================================

The search ends on the last code before the trip, and the half unit then moves the held setting toward zero, so the residual should lie within half a step either side. A single half unit of minimum length (nfet_01v8, w = 0.42 um, l = 0.15 um) switches 0.58 of a unit of l = 0.24 um and 0.64 of a unit of l = 0.22 um at 0 V on the node (trimunit bench at ff_n40C_1v98), because the overlap shortens both channels by the same length.

Cause: the power re-budget shortened the units to hold the step while the integrating nodes lost wiring, and the half unit could not follow below minimum length. The residual window moved to -0.64 to +0.36 of a step, and at ff_n40C_1v98, where the step is 6.1 mV, four of 20 samples trimmed to -3.50 to -3.54 mV (offset bench on commit 431d7de, 20 samples). Before the re-budget the same effect, at 0.58 of a step, had set the trimmed offset's negative limit at that corner.

Fix: HALF now drives two devices, a longer one on INTS and one of minimum length on INTR, so the held setting moves by their difference. With units of l = 0.21 um the two are l = 0.24 um and l = 0.15 um, whose difference is 0.44 to 0.48 of a unit at 0 V and 0.50 to 0.53 at 0.6 V over the four corners (trimunit bench). Each node gains one more small device, and the INTR side's half-unit driver takes HALF instead of VSS.
