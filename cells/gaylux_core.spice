.include gaylux_load.spice
.include gaylux_latch.spice
.include gaylux_trim.spice

.subckt gaylux_core SIG REF CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD VSS
* loads: one on the signal, two in parallel on the reference
XLS SIG VDD VSS gaylux_load
XLR1 REF VDD VSS gaylux_load
XLR2 REF VDD VSS gaylux_load

XL SIG REF CLK INTS INTR OUTP OUTN VDD VSS gaylux_latch

* trim on INTS, fixed half-scale bank on INTR with its half unit off
XTS INTS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD VSS gaylux_trim
XTR INTR VDD VSS VSS VSS VSS VSS VDD VSS gaylux_trim
.ends gaylux_core
