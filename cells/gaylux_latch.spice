.subckt gaylux_latch INS INR CLK FAST INTS INTR OUTP OUTN VDD VSS
* clock inverter
* drives the tail gate, four reset gates, the kickback cancellers and the equaliser, about 30 fF.
* two fingers on one output stripe halve the drain junction on CLKB; the nfet's fingers are
* 0.63 um, the grid's nearest to the former 1.25 um device
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.362 as=0.725 pd=3.08 ps=6.16
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=2 ad=0.183 as=0.365 pd=1.84 ps=3.68

* tail
* minimum length: against 8/0.35 it puts a fifth of the gate area on CLKB, which cut the
* core's power by 13 uW, decided faster at ss_n40C_1v62 and narrowed the trim step's spread
XMT TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.507 as=1.015 pd=4.08 ps=8.16

* fast clock
* NAND of CLK and FAST. with FAST low CLKF stays at VDD and nothing behind it switches, so at
* 250 Mb/s the leg costs only its gate capacitance on CLK. CLKF carries about a third of
* CLKB's load, so the stacked 2 um nfets, about one 1 um device against the inverter's
* 1.25 um, still pull it down 50 ps ahead of CLKB at ss_n40C_1v62, and the CLK pfet alone
* lifts it with CLKB; the FAST pfet, the same size, holds it while FAST is low
XMFPC CLKF CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFPF CLKF FAST VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFNC CLKF CLK STACK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFNF STACK FAST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast tail
* a second leg on CLKF: at 400 Mb/s the added tail current decides small inputs within the
* 1.20 ns high phase at the slow corners; without it the dead zone at Q there was 4.59 mV at
* ss_n40C_1v62. the size of XMT: at 2 um it saved 0.5 uW at 250 Mb/s and left 0.36 mV there
* against the 0.4 mV allowed
XMTF TAIL CLKF VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.507 as=1.015 pd=4.08 ps=8.16

* input pair
* 4.9 um2 each, 4.9 mV of threshold sigma per device from the kit's 10.89 mV um, which keeps
* the untrimmed offset of 80 samples within 30 mV (make offset-spread). w/l of 10 sets i/gm,
* and with it the trim lsb; every um2 costs about 9 uW of tail charge
XMIS INTS INS TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
XMIR INTR INR TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16

* cross-coupled pmos
* lvt in the vdd well, so no well junction sits on an integrating node (it cost 3 mV of trim
* range at ss_n40C_1v62 and 7 uW). body effect ends integration near 1 V there, so the trim
* units lose most of their channel late in the ramp, which costs less than the junction did
XMXS OUTN OUTP INTS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXR OUTP OUTN INTR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled nmos
XMNS OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNR OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* kickback cancellers
* the pair's channel forms as TAIL rises and lifts SIG and REF; these channels vanish as CLKB
* falls and pull them down. SIG has twice the impedance of REF, so an uncancelled kick reads
* as -15 to -27 mV of offset. scaled with the pair's area; at 1.2 um the shift of the offset
* between dark calibration and lit use grew by 0.35 mV at ss_105C_1v62, and the trimmed offset
* of 80 samples there reached 4.5 mV
XMKS CLKB INS CLKB VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMKR CLKB INR CLKB VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset switches
* small, since their drains load the integrating nodes
XMRS INTS CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRR INTR CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equaliser
* the short reset at 400 Mb/s leaves a few mV of the last decision on INTS and INTR at
* ss_105C_1v62 (a dead zone at Q of 3.2 mV without it); this switch evens the two out while
* CLKB is high. its gate loads CLKB and its junctions both integrating nodes at every rate, but
* at the kit's minimum of 0.42 um the two trips at Q with the detectors lit lay 1.76 mV apart at
* ss_105C_1v62 and 400 Mb/s, against 0.08 mV at 0.5 um
XMEQ INTS CLKB INTR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gaylux_latch
