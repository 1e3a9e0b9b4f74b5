.subckt gaylux_outbuf A Y VDD VSS

* first stage
XMN1 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, light load on the sr latch
XMP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for mobility

* output stage
XMN2 Y MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper of 3, drawn as one device because two 0.63 um halves fall 10 % slower
XMP2 Y MID VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ three times the nfet, so dout rises about as fast as it falls (drawn as two halves)

.ends
