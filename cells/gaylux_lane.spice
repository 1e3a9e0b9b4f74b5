.subckt gaylux_lane SIG REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF QUARTER FAST DOUT VDD VSS

xcore SIG REF CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF QUARTER FAST VDD VSS gaylux_core
xsr OUTP OUTN Q VDD VSS gaylux_srlatch
xbuf Q DOUT VDD VSS gaylux_outbuf

* wire loads
* routes of the floor plan (make floorplan): OUTP and OUTN on metal3 as mirror images, Q and DOUT on metal4
cw_outp OUTP VSS 0.32f
cw_outn OUTN VSS 0.32f
cw_q Q VSS 0.53f
cw_dout DOUT VSS 0.32f

.ends
