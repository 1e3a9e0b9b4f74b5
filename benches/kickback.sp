* kickback: what the latch leaves on the detector nodes at each rising clock edge

.param vdd=1.8 vpd=1.8 iph=50u rate=250e6

* supplies
vdd vdd 0 {vdd}
vpd vpd 0 {vpd}

* both loads at half the one-level current each, so the nodes rest at the same level
isig vpd sig dc {iph/2}
csig vpd sig 100f
rsig vpd sig 10meg
iref vpd ref dc {iph}
cref vpd ref 100f
rref vpd ref 10meg

* clock held in reset for 20 ns, then running at the row's rate
vclk clkd 0 pulse(0 {vdd} 20n 50p 50p {0.5/rate-50p} {1/rate})
rclk clkd clk 200

* FAST high only in the 400 Mb/s mode, above 300 Mb/s
vfast fast 0 {rate > 300e6 ? vdd : 0}

* mid-code with the half unit on
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vh th 0 {vdd}
vq tq 0 0

xcore sig ref clk outp outn t4 t3 t2 t1 t0 th tq fast vdd 0 gaylux_core
xsr outp outn q vdd 0 gaylux_srlatch

.csparam vsupply={vdd}
.csparam period={1/rate}

.control
set noaskquit
save v(sig) v(ref) v(clk)
let stop = 20n + 13*period
tran 5p $&stop
let diff = v(sig) - v(ref)
meas tran rest_v find diff at=19.9n
meas tran rest_sig_v find v(sig) at=19.9n

* edges 9 to 12, after eight warm-up cycles
let half = vsupply/2
let total = 0
let low = 1
let high = -1
let k = 9
while k le 12
  meas tran edge when v(clk)=$&half rise=$&k
  meas tran atedge find diff at=$&edge
  let residue = atedge - rest_v
  let total = total + residue
  if residue lt low
    let low = residue
  end
  if residue gt high
    let high = residue
  end
  let k = k + 1
end

* the deepest kick on each node in the last cycle, against its rest level
let lastrise = edge
let lastfall = lastrise - period/2
meas tran sigmin min v(sig) from=$&lastfall to=$&lastrise
meas tran refmin min v(ref) from=$&lastfall to=$&lastrise
let residue_mv = 1000*total/4
let residue_spread_mv = 1000*(high - low)
let sig_kick_mv = 1000*(rest_sig_v - sigmin)
let ref_kick_mv = 1000*(rest_sig_v - rest_v - refmin)
echo "residue_mv = $&residue_mv"
echo "residue_spread_mv = $&residue_spread_mv"
echo "sig_kick_mv = $&sig_kick_mv"
echo "ref_kick_mv = $&ref_kick_mv"
.endc

.end
