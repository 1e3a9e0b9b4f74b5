* core_rise: detector-node rise and fall of the drawn core alone, clock held in reset

.include ../cells/gaylux_load.spice
.param vdd=1.8 vpd=1.8 iph=50u
.param ton=5n toff=35n tedge=50p

* supplies
vdd vdd 0 {vdd}
vpd vpd 0 {vpd}

* signal photodiode: 30 ns pulse
vpdsig vpd pdsig 0
isig pdsig sig pulse(0 {iph} {ton-tedge/2} {tedge} {tedge} {toff-ton-tedge} 100n)
csig vpd sig 100f
rsig vpd sig 10meg

* reference photodiode, lit
iref vpd ref dc {iph}
cref vpd ref 100f
rref vpd ref 10meg

* clock and FAST held low, code 10000 with half and quarter off
vclk clk 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vh th 0 0
vq tq 0 0

xcore sig ref clk outp outn t4 t3 t2 t1 t0 th tq 0 vdd 0 gaylux_core

* latch outputs loaded by the sr latch's input inverters, as in the lane
xmsetn setb outp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsetp setb outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrstn rstb outn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrstp rstb outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* copy of the load with its drain at vdd gives idsat for m; it stays a schematic
* device, since idsat has no wiring in it
vdsat dsat 0 {vdd}
xsat dsat vdd 0 gaylux_load

.control
set wr_singlescale
set wr_vecnames
tran 5p 70n
wrdata rise_wave.txt v(sig) i(vpdsig)
dc vdsat 0 0.5 0.01
wrdata rise_triode.txt -i(vdsat)
op
let idsat = -i(vdsat)*1e6
let iphua = @isig[pulse][1]*1e6
echo "idsat_ua = $&idsat"
echo "iph_ua = $&iphua"
.endc
.end
