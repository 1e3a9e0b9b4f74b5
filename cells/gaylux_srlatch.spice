.subckt gaylux_srlatch SETP RSTP Q VDD VSS

* input inverters
XMSETN SETB SETP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, light load on the latch output
XMSETP SETB SETP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt and long: trips 0.90 to 0.99 V, above the latch outputs' level at balance at every corner by the margin that srlatch_switch_margin holds, where a regular 0.84/0.15 pfet trips below it at ss_n40C_1v62
XMRSTN RSTB RSTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the set side, so both latch outputs see one load
XMRSTP RSTB RSTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the set side

* set nand, q
XMQN1 Q SETB NQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the inverter nfet
XMQN2 NQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the inverter nfet
XMQP1 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same strength as the inverter nfet pair in series
XMQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holding device, matched to the set pull-up

* reset nand, qb
XMQBN1 QB RSTB NQB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set nand
XMQBN2 NQB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set nand
XMQBP1 QB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set nand
XMQBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the set nand

.ends
