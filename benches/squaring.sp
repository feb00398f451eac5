IMARC core alone, copy currents of a 50% FS sine at rising frequency
.include ../spice/wells.spice

.param ix=5u iz=3.5355u on=0 f=1meg

* SUPPLY AND BIAS
* The cascode level and vref come from copies of the bias block's replicas, and the sinks'
* gates from one diode-connected shunt at its 12 uA, so the sinks carry I_b with no signal.
vsupply vdd 0 {vdd}
vground vss 0 0
iib ib vss 8u
icp vcp vss 2.5u
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPV vref vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNV vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ishunt vdd ctl 12u
XSH ctl ctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
vgate gate vss 0.9

* CORE
xdut vdd vss ctl ctl gate gate ib vcp vref pa1 pa2 c1 c2 sum pb1 pb2 sp sq1 sq2 sa1 sb1 sa2 sb2
+ smp smn core
xwells vdd vss sp sq1 sq2 sa1 sb1 sa2 sb2 smp smn core_wells

* COPY CURRENTS
* A1 and B2 carry I_o + I_x, B1 and A2 I_o - I_x, and C the matching I_z.
ia1 vss pa1 dc 0 sin(0 {on * ix} {f})
ib1 pb1 vss dc 0 sin(0 {on * ix} {f})
ia2 pa2 vss dc 0 sin(0 {on * ix} {f})
ib2 vss pb2 dc 0 sin(0 {on * ix} {f})
iz1 vss c1 {iz}
iz2 vss c2 {iz}

* OUTPUT
* sum is held at vref, as the integrator holds it, and its current is read.
ehold hold vss vref vss 1
vsum sum hold 0

.control
* Each frequency settles for 0.5 us and is read over a whole number of periods.
save i(vsum)
op
let isum_0 = i(vsum)
print isum_0
foreach frequency 1 5 10 20 40 80
  alterparam on = 1
  alterparam f = {$frequency}meg
  reset
  let stop = 0.5u + ceil($frequency) / ($frequency * 1e6)
  let step = 1 / ($frequency * 1e6) / 100
  set stop = "$&stop"
  set step = "$&step"
  tran $step $stop 0 $step
  meas tran isum_$frequency avg i(vsum) from=0.5u to=$stop
end
.endc
.end
