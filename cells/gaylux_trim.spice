.subckt gaylux_trim NODE B4 B3 B2 B1 B0 BH GBH BQ GBQ VDD VSS
* bit line drivers
* the last stage is scaled with the units it drives, so every line has the same rc and
* follows NODE's ramp by the same small fraction; a common driver lets the 16-unit line
* lag most, and code 16 then trips with code 15
XINB4 B4N B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPB4 B4N B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONB4 GB4 B4N VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=8 ad=0.974 as=0.974 pd=9.04 ps=9.04
XOPB4 GB4 B4N VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=8 ad=0.974 as=0.974 pd=9.04 ps=9.04
XINB3 B3N B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPB3 B3N B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONB3 GB3 B3N VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=4 ad=0.487 as=0.487 pd=4.52 ps=4.52
XOPB3 GB3 B3N VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.487 as=0.487 pd=4.52 ps=4.52
XINB2 B2N B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPB2 B2N B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONB2 GB2 B2N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOPB2 GB2 B2N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XINB1 B1N B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPB1 B1N B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONB1 GB1 B1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOPB1 GB1 B1N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XINB0 B0N B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPB0 B0N B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONB0 GB0 B0N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPB0 GB0 B0N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XINBH BHN BH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPBH BHN BH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONBH GBH BHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPBH GBH BHN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XINBQ BQN BQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPBQ BQN BQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONBQ GBQ BQN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPBQ GBQ BQN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* units: source and drain on NODE, so the channel forms while NODE sits below vdd - vt
* separate instances, so each unit draws its own mismatch
* minimum width and a longer channel, so overlap and junction (present in both states) stay
* small against the switched gate area; l sets the step, 5.8 mV at ff_n40C_1v98

* B4, 16 units
XU1 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU6 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU7 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU8 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU9 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU10 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU11 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU12 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU13 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU14 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU15 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU16 NODE GB4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* B3, 8 units
XU17 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU18 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU19 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU20 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU21 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU22 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU23 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU24 NODE GB3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* B2, 4 units
XU25 NODE GB2 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU26 NODE GB2 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU27 NODE GB2 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU28 NODE GB2 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* B1, 2 units
XU29 NODE GB1 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU30 NODE GB1 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* B0, 1 units
XU31 NODE GB0 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the half and quarter units' lines GBH and GBQ leave the cell, since the core puts a
* device of a different length on each node
.ends gaylux_trim
