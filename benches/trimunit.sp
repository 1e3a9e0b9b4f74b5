* trimunit: switched capacitance of one trim unit against the voltage of its integrating node

.param vdd=1.8

* a unit sized as the trim array's, with its bit line high, and one with it low; the node runs
* up to vdd, where the channel is gone, so the half point is always found
vgon gon 0 {vdd}
vgoff goff 0 0
von non 0 dc 0 ac 1
voff noff 0 dc 0 ac 1
xon non gon non 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff noff goff noff 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the two half-step devices, on and off, for their difference as a share of a unit
vlon nlon 0 dc 0 ac 1
vloff nloff 0 dc 0 ac 1
vson nson 0 dc 0 ac 1
vsoff nsoff 0 dc 0 ac 1
xlon nlon gon nlon 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xloff nloff goff nloff 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xson nson gon nson 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsoff nsoff goff nsoff 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the quarter-step device on INTS, against the same shortest one on INTR
vqon nqon 0 dc 0 ac 1
vqoff nqoff 0 dc 0 ac 1
xqon nqon gon nqon 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqoff nqoff goff nqoff 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.csparam vsupply={vdd}

.control
set noaskquit
let omega = 2*pi*1e6
let node = 0
let full = 0
let previous = 0
let half_mv = -1
while node le vsupply + 0.001
  alter von dc = node
  alter voff dc = node
  alter vlon dc = node
  alter vloff dc = node
  alter vson dc = node
  alter vsoff dc = node
  alter vqon dc = node
  alter vqoff dc = node
  ac lin 1 1meg 1meg
  let value = 1e15*(imag(i(voff)) - imag(i(von)))/omega
  let halfvalue = 1e15*(imag(i(vloff)) - imag(i(vlon)) - imag(i(vsoff)) + imag(i(vson)))/omega
  set result = "$&value"
  let quartervalue = 1e15*(imag(i(vqoff)) - imag(i(vqon)) - imag(i(vsoff)) + imag(i(vson)))/omega
  set halfresult = "$&halfvalue"
  set quarterresult = "$&quartervalue"
  setplot const
  destroy all
  let switched = $result
  let halfstep = $halfresult
  let quarterstep = $quarterresult
  if node eq 0
    let full = switched
  end

  * the node voltage at which the unit keeps half of its switched capacitance
  if half_mv lt 0
    if switched lt full/2
      let half_mv = 1000*(node - 0.05*(full/2 - switched)/(previous - switched))
    end
  end
  let previous = switched
  if node ge 0.595
    if node le 1.005
      let millivolts = floor(1000*node + 0.5)
      let ratio = halfstep/switched
      echo "switched_ff_$&millivolts = $&switched"
      echo "half_ratio_$&millivolts = $&ratio"
      let ratio = quarterstep/switched
      echo "quarter_ratio_$&millivolts = $&ratio"
    end
  end
  if node eq 0
    let half_ratio = halfstep/switched
    let quarter_ratio = quarterstep/switched
  end
  let node = node + 0.05
end
echo "switched_ff_0 = $&full"
echo "half_ratio_0 = $&half_ratio"
echo "quarter_ratio_0 = $&quarter_ratio"
if half_mv ge 0
  echo "half_channel_mv = $&half_mv"
end
.endc

.end
