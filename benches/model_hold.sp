IMARC hold currents of zgen, analog part held in calibration with the integrator reset
.include ../spice/blocks.spice
.include ../spice/imarc.spice

.param h1_on=0 h2_on=0 h4_on=0

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
ibias vdd ibias 10u

* DEVICE UNDER TEST
* Ideal control levels are enough for operating points. Code 128 and chop high.
xdut vdd vss inp inn iout ibias cal cal_b rst rst_b strobe chop chop_b h4 h2 h1
+ t7 t6 t5 t4 t3 t2 t1 t0 dec imarc_analog
cdec dec vss 5f
vinp inp 0 0.9
vinn inn 0 0.9
vcal cal 0 {vdd}
vcal_b cal_b 0 0
vrst rst 0 {vdd}
vrst_b rst_b 0 0
vstrobe strobe 0 0
vchop chop 0 {vdd}
vchop_b chop_b 0 0
vh4 h4 0 {vdd * h4_on}
vh2 h2 0 {vdd * h2_on}
vh1 h1 0 {vdd * h1_on}
vt7 t7 0 {vdd}
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* OUTPUT LOAD
vmeter iout iout_load 0
rload iout_load vss 50k

.control
op
let hold_none = i(vmeter)
print hold_none
alterparam h1_on = 1
reset
op
let hold_1 = i(vmeter)
print hold_1
alterparam h1_on = 0
alterparam h2_on = 1
reset
op
let hold_2 = i(vmeter)
print hold_2
alterparam h2_on = 0
alterparam h4_on = 1
reset
op
let hold_4 = i(vmeter)
print hold_4
.endc
.end
