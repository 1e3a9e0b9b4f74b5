Lane power over 200 uW at typical
=================================

With 10 um2 input devices (w = 10 um, l = 1 um), the prbs bench at tt_025C_1v80, 50 uA and 250 Mb/s read 215 uW, over the specification's 200 uW.

Cause: the tail supplies about 95 uA on average, of which the largest share is the channel charge of the input pair. The tail node rises to within 0.2 V of VDD on every evaluation, and in reset the pair empties its channel into the integrating nodes, which the reset switches take to VSS. The integrating nodes themselves, charged to VDD every cycle with their trim arrays, come next, and the clock inverter draws about 9 uA.

Fix: the input devices went to w = 8 um, l = 0.8 um (6.4 um2), keeping w/l and so the pair's I/gm, and the bench read 191.8 uW. Later the cross-coupled pmos wells were added to the schematic as 4 fF on each integrating node, the cross-coupled devices were narrowed and the clock inverter was made smaller, and the bench reads 195.2 uW on commit 1a564bf. A 7.4 um2 pair (4.0 mV per device) was tried with a 7 um tail on commit 0b6e03f and read 198.2 uW, but trim_range_down at ss_n40C_1v62 then fell to 40.2 mV over two samples, so it was not kept.

Once the drawn core was in sight, 195.2 uW left no room for its wiring. The latch re-budget took the tail to w = 3.5 um, l = 0.15 um, which removed four fifths of the tail gate that the clock inverter charges every cycle, and the trim units to w = 0.42 um, l = 0.24 um, which halved their overlap and junction. The extracted lane then reads 188.9 uW at tt_025C_1v80 with the kickback cancellers, which cost about 15 uW.
