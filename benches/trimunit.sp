* trimunit: switched capacitance of one trim unit against the voltage of its integrating node

.param vdd=1.8

* a unit sized as the trim array's, with its bit line high, and one with it low; the node runs
* up to vdd, where the channel is gone, so the half point is always found
vgon gon 0 {vdd}
vgoff goff 0 0
von non 0 dc 0 ac 1
voff noff 0 dc 0 ac 1
xon non gon non 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff noff goff noff 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the half unit, on and off, for its share of a unit at 0 V
vhon nhon 0 dc 0 ac 1
vhoff nhoff 0 dc 0 ac 1
xhon nhon gon nhon 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhoff nhoff goff nhoff 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
  ac lin 1 1meg 1meg
  let value = 1e15*(imag(i(voff)) - imag(i(von)))/omega
  let halfvalue = 1e15*(imag(i(vhoff)) - imag(i(vhon)))/omega
  set result = "$&value"
  set halfresult = "$&halfvalue"
  setplot const
  destroy all
  let switched = $result
  if node eq 0
    let full = switched
    let halfunit = $halfresult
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
      echo "switched_ff_$&millivolts = $&switched"
    end
  end
  let node = node + 0.05
end
echo "switched_ff_0 = $&full"
let half_ratio = halfunit/full
echo "half_unit_ratio = $&half_ratio"
if half_mv ge 0
  echo "half_channel_mv = $&half_mv"
end
.endc

.end
