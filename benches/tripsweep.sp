* tripsweep: lit trip point at each of the 32 codes with the half unit on, and the dark and lit lsb

.param vdd=1.8 vpd=1.8 iph=50u rate=250e6 warmup=1 bracket=0.3m

* supplies
vdd vdd 0 {vdd}
vpd vpd 0 {vpd}

* photodiodes, stepped by the search below
isig vpd sig dc 0
csig vpd sig 100f
rsig vpd sig 10meg
iref vpd ref dc 0
cref vpd ref 100f
rref vpd ref 10meg

* clock at the row's rate through a real source impedance
vclk clkd 0 pulse(0 {vdd} 1n 50p 50p {0.5/rate-50p} {1/rate})
rclk clkd clk 200

* FAST high only in the 400 Mb/s mode, above 300 Mb/s
vfast fast 0 {rate > 300e6 ? vdd : 0}

* trim code through gate resistance
vt4 t4d 0 {vdd}
vt3 t3d 0 0
vt2 t2d 0 0
vt1 t1d 0 0
vt0 t0d 0 0
vh thd 0 {vdd}
rt4 t4d t4 1k
rt3 t3d t3 1k
rt2 t2d t2 1k
rt1 t1d t1 1k
rt0 t0d t0 1k
rh thd th 1k
vq tq 0 0

xcore sig ref clk outp outn t4 t3 t2 t1 t0 th tq fast vdd 0 gaylux_core
xsr outp outn q vdd 0 gaylux_srlatch

* the default truncation tolerance moves the code 0 and code 31 trips by 0.3 mV at
* tt_025C_1v80 against a 10 ps step
.option trtol=1

.csparam vsupply={vdd}
.csparam ione={iph}
.csparam period={1/rate}
.csparam warmup={warmup}
.csparam bracket={bracket}

.control
set noaskquit
setplot const
define bitof(value, weight) floor(value/weight) - 2*floor(value/(2*weight))

* detector curves with the clock held in reset
let curvestep = ione/16
let curvetop = 4*ione
dc isig 0 $&curvetop $&curvestep
set curveplot = $curplot
setplot const
let sigcurve = {$curveplot}.v(sig)
dc iref 0 $&curvetop $&curvestep
set curveplot = $curplot
setplot const
let refcurve = {$curveplot}.v(ref)
destroy all
setplot const

* the sweeps leave their last value as the circuit's time, which would hide the first stop
reset

* input of a decision from the search variable x
* side 0 moves the signal current about base and below zero signal current raises the
* reference current by twice the shortfall, since a large offset at the fast corner trips
* there; side 1 holds the signal current at base and sets the reference current to -x
define sigvolts(current) sigcurve[floor(current/curvestep)] + (current/curvestep - floor(current/curvestep))*(sigcurve[floor(current/curvestep)+1] - sigcurve[floor(current/curvestep)])
define refvolts(current) refcurve[floor(current/curvestep)] + (current/curvestep - floor(current/curvestep))*(refcurve[floor(current/curvestep)+1] - refcurve[floor(current/curvestep)])
define sigcurrent(x, s, b) (1-s)*((b+x) gt 0)*(b+x) + s*b
define refcurrent(x, s, b, r) (1-s)*(r - 2*((b+x) lt 0)*(b+x)) - s*x
define input(x, s, b, r) sigvolts(sigcurrent(x, s, b)) - refvolts(refcurrent(x, s, b, r))

* clock edge n rises at 1 ns + n periods and its decision is read just before the fall
let delay = 1e-9
let lastedge = -1
let decisions = 0
let failed = 0
let started = 0
let maxedges = 34*40*(warmup + 2)
let tstop = delay + maxedges*period
save v(outp) v(outn) v(sig) v(ref)

* trip searches
* 1 code 16, 2 to 17 codes 15 down to 0, 18 to 32 codes 17 up to 31, all lit,
* then 33 and 34 codes 12 and 20 dark; each lit search starts from the trend of
* the two codes before it
* near the trip the decisions can alternate from edge to edge, so a step judges two
* edges and the trip is the centre of that range, from a bracket on its lower edge
* (both low below) and one on its upper edge (both high above)
let trips = vector(35)*0
let codes = vector(35)*0
let sides = vector(35)*0
let bases = vector(35)*0
let references = vector(35)*0
let ends = vector(140)*0
let splits = vector(35)*0
let codes[1] = 16
let job = 2
while job le 17
  let codes[job] = 17 - job
  let job = job + 1
end
while job le 32
  let codes[job] = job - 1
  let job = job + 1
end
let codes[33] = 12
let codes[34] = 20
let tripcode = vector(32)*0

let job = 1
while job le 34 and failed eq 0
  let jcode = codes[job]
  let side = 0
  let base = ione/2
  let iref0 = ione
  let spread = 1e-3
  if job eq 1
    let guess = -20e-3
    let spread = 8e-3
  end
  if job ge 2 and job le 32
    let nearer = jcode + 1
    let farther = jcode + 2
    if jcode gt 16
      let nearer = jcode - 1
      let farther = jcode - 2
    end
    if job eq 2 or job eq 18
      let guess = tripcode[nearer] + 3e-3*(nearer - jcode)
    else
      let guess = 2*tripcode[nearer] - tripcode[farther]
    end
  end
  if job ge 33
    let base = 0
    let iref0 = 0
    let guess = tripcode[jcode]
    let spread = 4e-3
  end

  * codes above 16 hold the signal at the code 16 trip and raise the reference
  if jcode gt 16 and job le 32
    let side = 1
    let base = sigcurrent((ends[4] + ends[7])/2, 0, ione/2)
    let iref0 = 0
  end
  let sides[job] = side
  let bases[job] = base
  let references[job] = iref0
  if side eq 0
    let xmin = -base - (curvetop - iref0)/2 + 4*curvestep
    let xmax = curvetop - base - 4*curvestep
  else
    let xmin = -curvetop + 4*curvestep
    let xmax = -4*curvestep
  end
  let vmin = input(xmin, side, base, iref0)
  let vmax = input(xmax, side, base, iref0)
  let x = (xmin + xmax)/2

  alter vt4 dc = bitof(jcode, 16)*vsupply
  alter vt3 dc = bitof(jcode, 8)*vsupply
  alter vt2 dc = bitof(jcode, 4)*vsupply
  alter vt1 dc = bitof(jcode, 2)*vsupply
  alter vt0 dc = bitof(jcode, 1)*vsupply

  let spreadup = spread
  let spreaddown = spread
  let nearlow = 0.5e-3
  let nearhigh = 0.5e-3
  let haslow = 0
  let hashigh = 0
  let hassplit = 0
  let vlow = 0
  let xlow = 0
  let vhigh = 0
  let xhigh = 0
  let vsplitlow = 0
  let xsplitlow = 0
  let vsplithigh = 0
  let xsplithigh = 0
  let steps = 0
  while steps lt 40
    let vlowtop = vhigh
    let xlowtop = xhigh
    let vhighbottom = vlow
    let xhighbottom = xlow
    if hassplit
      let vlowtop = vsplitlow
      let xlowtop = xsplitlow
      let vhighbottom = vsplithigh
      let xhighbottom = xsplithigh
    end
    if haslow and hashigh
      let lowerwidth = vlowtop - vlow
      let upperwidth = vhigh - vhighbottom
      if lowerwidth + upperwidth le 1.96*bracket
        break
      end
      * from a split, step out by a doubling near spread rather than halve a wide bracket
      if lowerwidth ge upperwidth
        let target = (vlow + vlowtop)/2
        if hassplit and lowerwidth gt 2*nearlow
          let target = vlowtop - nearlow
          let nearlow = 2*nearlow
        end
      else
        let target = (vhighbottom + vhigh)/2
        if hassplit and upperwidth gt 2*nearhigh
          let target = vhighbottom + nearhigh
          let nearhigh = 2*nearhigh
        end
      end
    else
      if steps eq 0
        let target = guess
      else
        if haslow
          let target = vhighbottom + spreadup
          let spreadup = 2*spreadup
          if vhighbottom ge vmax
            break
          end
        else
          let target = vlowtop - spreaddown
          let spreaddown = 2*spreaddown
          if vlowtop le vmin
            break
          end
        end
      end
    end
    let target = target*(target ge vmin)*(target le vmax) + vmin*(target lt vmin) + vmax*(target gt vmax)

    * signal current for the target input, newton on the detector curves
    let iteration = 0
    while iteration lt 4
      let slope = (input(x + curvestep, side, base, iref0) - input(x - curvestep, side, base, iref0))/(2*curvestep)
      let x = x + (target - input(x, side, base, iref0))/slope
      let x = x*(x ge xmin)*(x le xmax) + xmin*(x lt xmin) + xmax*(x gt xmax)
      let iteration = iteration + 1
    end
    let vnow = input(x, side, base, iref0)

    alter isig dc = sigcurrent(x, side, base)
    alter iref dc = refcurrent(x, side, base, iref0)
    * warmup cycles at the new setting, then two judged edges
    let lastedge = lastedge + warmup
    let highs = 0
    let judged = 0
    while judged lt 2
      let lastedge = lastedge + 1
      let readtime = delay + lastedge*period + period/2 - 100e-12
      delete all
      stop when time > $&readtime
      if started eq 0
        tran 50p $&tstop
        set runplot = $curplot
        setplot const
        let started = 1
      else
        resume
      end
      setplot $runplot
      let difference = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
      set result = "$&difference"
      setplot const
      let decisions = decisions + 1
      if $result gt 0
        let highs = highs + 1
      end
      let judged = judged + 1
    end

    if highs eq 0
      let haslow = 1
      let vlow = vnow
      let xlow = x
    end
    if highs eq 2
      let hashigh = 1
      let vhigh = vnow
      let xhigh = x
    end
    if highs eq 1
      if hassplit eq 0 or vnow lt vsplitlow
        let vsplitlow = vnow
        let xsplitlow = x
      end
      if hassplit eq 0 or vnow gt vsplithigh
        let vsplithigh = vnow
        let xsplithigh = x
      end
      let hassplit = 1
    end
    let steps = steps + 1
  end
  if haslow and hashigh
    let ends[4*job] = xlow
    let ends[4*job + 1] = xlowtop
    let ends[4*job + 2] = xhighbottom
    let ends[4*job + 3] = xhigh
    let splits[job] = hassplit
    let trips[job] = (vlow + vlowtop + vhighbottom + vhigh)/4
    if job le 32
      let tripcode[jcode] = trips[job]
    end
  else
    echo "Error: the decisions never went both ways over the search range at code $&jcode"
    let failed = 1
  end
  let job = job + 1
end

* bracket ends as inputs, each from an operating point with the clock held in reset
* without a split the lower and upper edges share their bracket
delete all
let widest = 0
let endvolts = vector(4)*0
let job = 1
while job le 34 and failed eq 0
  let point = 0
  while point lt 4
    if point eq 0 or point eq 3 or splits[job]
      alter isig dc = sigcurrent(ends[4*job + point], sides[job], bases[job])
      alter iref dc = refcurrent(ends[4*job + point], sides[job], bases[job], references[job])
      op
      let inputnow = v(sig) - v(ref)
      set inputv = "$&inputnow"
      destroy all
      setplot const
      let endvolts[point] = $inputv
    end
    let point = point + 1
  end
  if splits[job] eq 0
    let endvolts[1] = endvolts[3]
    let endvolts[2] = endvolts[0]
  end
  let trips[job] = 1000*mean(endvolts)
  let width = (endvolts[1] - endvolts[0] + endvolts[3] - endvolts[2])/2
  if width gt widest
    let widest = width
  end
  if job le 32
    let jcode = codes[job]
    let tripcode[jcode] = trips[job]
  end
  let job = job + 1
end
if widest gt bracket
  echo "Error: a final bracket is wider than the bracket limit"
  let failed = 1
end

if failed eq 0
  let jcode = 0
  while jcode le 31
    let tripmv = tripcode[jcode]
    echo "trip_mv_code$&jcode = $&tripmv"
    let jcode = jcode + 1
  end
  let lsb_dark_mv = (trips[33] - trips[34])/8
  let lsb_lit_mv = (tripcode[12] - tripcode[20])/8
  let bracket_mv = 1000*widest
  echo "lsb_dark_mv = $&lsb_dark_mv"
  echo "lsb_lit_mv = $&lsb_lit_mv"
  echo "bracket_mv = $&bracket_mv"
  echo "decisions = $&decisions"
end
.endc
.end
