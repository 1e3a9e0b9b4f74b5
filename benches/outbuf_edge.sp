* outbuf_edge: dout edge and buffer delay into 20 fF and a kit flop, driven as the sr latch drives q

.param vdd=1.8 tedge=100p

vdd vdd 0 {vdd}

* q from the kit nand2, the same gate as the latch's set nand, so that the edge on q follows the
* corner. The pulse drives the input next to ground, as qb does, and the other input is held high,
* as setb is while q holds.
vsw sw 0 pulse(0 {vdd} 1n {tedge} {tedge} 4n 10n)
xnand vdd sw 0 0 vdd vdd q sky130_fd_sc_hd__nand2_1

* gates of the reset nand and the route from the latch
cq q 0 3f

xbuf q dout vdd 0 gaylux_outbuf

* the processor's capture flop, clock held low
cdout dout 0 20f
xcapture 0 dout 0 0 vdd vdd capture sky130_fd_sc_hd__dfxtp_1

.csparam vsupply={vdd}

.control
set noaskquit
save v(q) v(dout)
tran 1p 10n
let lo = 0.1*vsupply
let hi = 0.9*vsupply
let mid = 0.5*vsupply

* q falls first, then rises
meas tran fall_s trig v(dout) val=$&hi fall=1 targ v(dout) val=$&lo fall=1
meas tran rise_s trig v(dout) val=$&lo rise=1 targ v(dout) val=$&hi rise=1
meas tran delay_fall_s trig v(q) val=$&mid fall=1 targ v(dout) val=$&mid fall=1
meas tran delay_rise_s trig v(q) val=$&mid rise=1 targ v(dout) val=$&mid rise=1

let edge_fall_ns = 1e9*fall_s
let edge_rise_ns = 1e9*rise_s
let delay_fall_ns = 1e9*delay_fall_s
let delay_rise_ns = 1e9*delay_rise_s
let edge_ns = max(edge_fall_ns, edge_rise_ns)
let delay_ns = max(delay_fall_ns, delay_rise_ns)
echo "edge_fall_ns = $&edge_fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "edge_ns = $&edge_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
