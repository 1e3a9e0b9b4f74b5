Trimmed offset beyond 4 mV at the hot fast corners
==================================================

The offset bench's 20 samples at ff_105C_1v62 and ff_105C_1v98, which the four sign-off corners leave out, read a trimmed offset of -1.01 to 4.41 mV and -2.79 to 4.14 mV (sign-off run of signoff/gaylux_hot.toml on the design of commit 781a07c). Both worst cases were sample 20, held at code 14 with HALF high.

Cause: the search ended on the last code before the dark decision turned, and HALF then moved the held setting half a unit, so the residue could lie anywhere within half a trim step of the dark input. The step is widest at these corners, 5.5 mV at ff_105C_1v62 and 7.3 to 7.5 mV at ff_105C_1v98 below code 16, where removing units moves the trip more than adding them. Two smaller terms move the window off zero. With both detectors dark, the shunts feed equal currents into one load on SIG and two on REF, so the search nulls about +0.3 mV, and lighting the reference moves the trip a further +0.6 to +1.6 mV on these samples. Half a step alone reached 3.75 mV at ff_105C_1v98. A smaller step everywhere was no way out, because the trim range from code 16 to code 31 at ss_n40C_1v62 was 41.6 mV against the 40 mV allowed, and the step's spread over the corners comes from the pair's I/gm (note "Trim step spread above its budget").

Fix: the search resolves half a unit. HALF is now its sixth successive-approximation bit, with the same votes as the code bits, and a new line QUARTER then switches on a quarter-unit pair (nfet_01v8 of l = 0.195 um on INTS against l = 0.15 um on INTR, 0.24 to 0.28 of a unit over the swing at three corners in the trimunit bench), so the residue lies within a quarter step either side of the dark input. The five code bits are found exactly as before, so the calibration-code row still compares them with the 32-code sweep. The search takes 45 clock cycles instead of 38. The core grew from 1498.7 to 1584.9 um2, and the logic from 192 to 206 cells.

Result: the same two corners read -0.83 to 2.21 mV and -1.52 to 2.09 mV over 20 samples (offset bench on commit 0bddbf0), on a new draw, since the added devices reshuffle the mismatch samples. The four sign-off corners read -1.87 to 3.28 mV, and the trim range from code 16 to code 31 at ss_n40C_1v62 is at least 40.92 mV (offset bench on commit eede5ab). The lane's own search, read at Q through the forced code with the kit inv_2 and inv_8 clock driver, holds 0.78 mV at ff_105C_1v98 (calibrated bench on commit 628e193), and the same search at 400 Mb/s now meets 4 mV at every sign-off corner. Lighting the reference still moves the trip by an amount that falls with the held code, which the design review's finding Q1 keeps open.
