Calibrated offset at 400 Mb/s beyond 4 mV at the hot slow corner
=================================================================

The calibrated-offset bench runs the lane's own dark search at 400 Mb/s with FAST high, forces the code that it found through the test mode, lights both detectors and reads the trip at Q from a low bit and from a high bit. At ss_105C_1v62 the search holds code 20 and the two trips sit at -4.40 and -4.32 mV, past the 4 mV that the specification allows the trimmed offset. The other corners read -1.42 mV (tt_025C_1v80), 1.16 mV (ss_n40C_1v62) and 3.10 mV (ff_n40C_1v98), all in the clean-clone CI run of commit 543f602.

Cause: the offset moves between dark calibration and lit use far more at 400 Mb/s than at 250 Mb/s. At code 16 with HALF low, the offset bench at ss_105C_1v62 reads a dark trip of 7.62 mV against a lit one of 7.36 mV at 250 Mb/s, and 19.52 mV against 15.40 mV at 400 Mb/s with FAST high (``make rate-trips`` on commit adb2c2e). The detector nodes carry the kick of each evaluation into the next. Their time constant, about 0.5 ns with the bench photodiode's 100 fF at the hot slow corner, is a fifth of the 2.5 ns period, so the residue at the next aperture is several times that at 250 Mb/s. The residue differs between dark and lit, because the load's triode resistance rises with its current, and it differs between SIG and REF, because REF has two loads. The dead-zone bench drives the core from stiff sources, so it sees none of this.

Attempts, each a run of the calibrated-offset bench at ss_105C_1v62 and ss_n40C_1v62 on the extracted core of commit 1cff799, edited in a copy:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Change
     - ss_105C_1v62
     - ss_n40C_1v62
   * - none
     - code 20, -5.30 mV
     - code 16, 0.44 mV
   * - a second pair of kickback cancellers (1.5/0.8 um) driven by CLKF, so that the fast tail's edge is cancelled as the main tail's is
     - code 21, -4.70 mV
     - code 19, -2.24 mV
   * - half the fast tail (1.75 um)
     - code 20, -5.28 mV
     - code 16, 0.84 mV

The second is the best figure at the hot corner, but it moved the systematic offset by three codes at the cold one and was not kept. Before FAST was driven in the lane benches (it floated low until commit 1cff799), the same bench read -4.56 mV at ss_105C_1v62 with 6.1 mV between the two trips, since the latch then left small inputs to the reset.

The half-unit search with its quarter step (note "Trimmed offset beyond 4 mV at the hot fast corners") halved the window that the held setting leaves, and the nominal sample now reads -2.78 mV at ss_105C_1v62 (calibrated bench on commit dfb1ff5), so the row offset_calibrated_400mbps is met. The cause above is not removed. Over the sign-off's 20 samples at ss_105C_1v62, 400 Mb/s and FAST high, the offset bench reads -6.79 to 0.48 mV, three samples past 4 mV (commit eede5ab), against -8.33 to 0.67 mV and six samples before. That stands on the pending list as offset_400mbps_samples. Closing it needs the residue that the detector nodes carry into the next decision to fall, for example a canceller of the charge that the integrating nodes' swing puts on SIG and REF through the pair's gate-drain capacitance, which is a change of the latch with a review of its own.
