IMARC DC transfer, trim searched by the deck, DC inputs at 100% and 30% of the full-scale RMS
.include searched.spice

.param vdiff=0 cm=0.9 drift=0 applied=0

* INPUT
* The common mode moves by drift only after the search, as a baseband output may after calibration.
vplus inp_source 0 {cm + applied * drift + vdiff / 2}
vminus inn_source 0 {cm + applied * drift - vdiff / 2}
rplus inp_source inp 100
rminus inn_source inn 100

.control
* CHOP HELD HIGH
alterparam applied = 1
alterparam chop_level = 1
alterparam vdiff = 0.141421
reset
op
let iout_100_high = i(vmeter)
print iout_100_high
alterparam vdiff = 0.042426
reset
op
let iout_30_high = i(vmeter)
print iout_30_high

* CHOP HELD LOW
alterparam chop_level = 0
alterparam vdiff = 0.141421
reset
op
let iout_100_low = i(vmeter)
print iout_100_low
alterparam vdiff = 0.042426
reset
op
let iout_30_low = i(vmeter)
print iout_30_low
.endc
.end
