* srlatch_delay: SR latch delay from an input edge to Q, set and reset, loaded by the output buffer

.include $ROOT/cells/gaylux_outbuf.spice
.param vdd=1.8
.param trise=1n tfall=0.6n rsource=3k

vdd vdd 0 {vdd}

* inputs as the StrongARM drives them: both low in reset, one rising to VDD on a decision.
* The ramps match its slowest extracted outputs, at ss_105C_1v62 with 10 mV in (20 to 80 % in
* 0.6 ns on a decision, 90 to 10 % in 0.48 ns at reset), and are used at every corner.
* The losing output's bump of up to 0.5 V moved the delay by under 2 ps, so it is left out.
* A reset at 1 ns sets the state, then a set at 5 ns and a reset at 9 ns are timed.
vsetd setd 0 pulse(0 {vdd} 5n {trise} {tfall} 1.5n 8n)
vrstd rstd 0 pulse(0 {vdd} 1n {trise} {tfall} 1.5n 8n)
rset setd setp {rsource}
rrst rstd rstp {rsource}

xsr setp rstp q vdd 0 gaylux_srlatch

* the output buffer, driving the sampling flop and its wire
xbuf q dout vdd 0 gaylux_outbuf
cdout dout 0 20f

.csparam vsupply={vdd}

.control
set noaskquit
save v(setp) v(rstp) v(q) v(dout)
tran 1p 12.5n
let half = vsupply/2

* a failed measure keeps the old value, so each starts from a value that no run can give
let set_delay = -1
let reset_delay = -1
meas tran set_delay trig v(setp) val=$&half td=4n rise=1 targ v(q) val=$&half td=4n rise=1
meas tran reset_delay trig v(rstp) val=$&half td=8n rise=1 targ v(q) val=$&half td=8n fall=1
if set_delay le 0 or reset_delay le 0
  echo "error: an input edge did not reach q"
else
  let set_ns = set_delay*1e9
  let reset_ns = reset_delay*1e9
  let delay_ns = set_ns
  if reset_ns gt set_ns
    let delay_ns = reset_ns
  end
  echo "set_ns = $&set_ns"
  echo "reset_ns = $&reset_ns"
  echo "delay_ns = $&delay_ns"
end
.endc

.end
