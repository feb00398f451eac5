* Analog part with the calibration controls driven by the deck, for decks that search the trim code
* themselves (searched.spice) or take it as given. code, previous, calmode and chop_level are
* changed by alterparam between runs.
.include ../spice/blocks.spice
.include ../spice/imarc.spice
.include controls.spice

.param code=128 previous=128 calmode=1 chop_level=1
.func trimbit(value, position) {floor(value / 2**position) - 2 * floor(value / 2**(position + 1))}
.func codebit(position) {vdd * trimbit(previous, position)}
.func trialbit(position) {vdd * trimbit(code, position)}

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
ibias vdd ibias 10u

* DEVICE UNDER TEST
xdut vdd vss inp inn iout ibias cal cal_b rst rst_b strobe chop chop_b h4 h2 h1
+ t7 t6 t5 t4 t3 t2 t1 t0 dec imarc_analog
cdec dec vss 5f

* CHOP CLOCK
* Edges at 0.5 us + k us as the logic's clock, so chop is low until 0.5 us as it is before each
* trial's reset cycle. An operating point of its own (op, ac) takes the static level chop_level.
vchop chop_in 0 dc {vdd * chop_level} pulse(0 {vdd} 0.5u 1n 1n 999n 2u)

* CALIBRATION CONTROLS
* Each search run starts from the previous trial's code. The trial code and the integrator reset
* come at the 0.5 us edge, and the latch is strobed at the 16th edge, 15.5 us.
vcal cal_in 0 {calmode * vdd}
vrst rst_in 0 pwl(0 0 0.5u 0 0.501u {calmode * vdd} 1.5u {calmode * vdd} 1.501u 0)
vstrobe strobe_in 0 pwl(0 0 15.5u 0 15.501u {calmode * vdd})
vt7 t7_in 0 pwl(0 {codebit(7)} 0.5u {codebit(7)} 0.501u {trialbit(7)})
vt6 t6_in 0 pwl(0 {codebit(6)} 0.5u {codebit(6)} 0.501u {trialbit(6)})
vt5 t5_in 0 pwl(0 {codebit(5)} 0.5u {codebit(5)} 0.501u {trialbit(5)})
vt4 t4_in 0 pwl(0 {codebit(4)} 0.5u {codebit(4)} 0.501u {trialbit(4)})
vt3 t3_in 0 pwl(0 {codebit(3)} 0.5u {codebit(3)} 0.501u {trialbit(3)})
vt2 t2_in 0 pwl(0 {codebit(2)} 0.5u {codebit(2)} 0.501u {trialbit(2)})
vt1 t1_in 0 pwl(0 {codebit(1)} 0.5u {codebit(1)} 0.501u {trialbit(1)})
vt0 t0_in 0 pwl(0 {codebit(0)} 0.5u {codebit(0)} 0.501u {trialbit(0)})
xcontrols vdd vss cal_in rst_in strobe_in chop_in t7_in t6_in t5_in t4_in t3_in t2_in t1_in t0_in
+ cal cal_b rst rst_b strobe chop chop_b h4 h2 h1 t7 t6 t5 t4 t3 t2 t1 t0 controls

* C_AVG REPLICA
* The search reads C_avg at the corner from this copy of the integrator's capacitors, charged
* with 1 uA from 1 us to 5 us. The 1 Gohm gives the node a DC path and costs 1e-4 of the slope.
xreplica0 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xreplica1 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xreplica2 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xreplica3 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
ireplica 0 replica pulse(0 1u 1u 1n 1n 4u 1)
rreplica replica vss 1g

* OUTPUT LOAD
* iout into 50 kohm, 0.35 V at full scale, through an ammeter
vmeter iout iout_load 0
rload iout_load vss 50k
