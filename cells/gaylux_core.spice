.include gaylux_load.spice
.include gaylux_latch.spice
.include gaylux_trim.spice

.subckt gaylux_core SIG REF CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF QUARTER FAST VDD VSS
* loads: one on the signal, two in parallel on the reference
XLS SIG VDD VSS gaylux_load
XLR1 REF VDD VSS gaylux_load
XLR2 REF VDD VSS gaylux_load

XL SIG REF CLK FAST INTS INTR OUTP OUTN VDD VSS gaylux_latch

* trim on INTS, fixed half-scale bank on INTR
XTS INTS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF GHS QUARTER GQS VDD VSS gaylux_trim
XTR INTR VDD VSS VSS VSS VSS HALF GHR QUARTER GQR VDD VSS gaylux_trim

* half step
* HALF turns on a longer device on INTS and a shortest one on INTR, so that their difference
* is half a unit; a single device of minimum length is 0.67 of a unit of l = 0.21 um.
* the search sets HALF as its sixth bit
XUHS INTS GHS INTS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUHR INTR GHR INTR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* quarter step
* the search ends with the dark trip less than half a unit above the setting, and QUARTER
* then moves the setting a quarter unit up, so the residue lies within a quarter unit either
* side. a single 0.5 step left 4.4 mV at ff_105C_1v62, where a unit is 5.5 to 7.5 mV
XUQS INTS GQS INTS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUQR INTR GQR INTR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends gaylux_core
