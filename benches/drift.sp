IMARC trim searched at the corner's temperature, then DC inputs at 100% and 30% FS RMS at 85 C
.include searched.spice

* INPUT
vplus inp_source 0 0.9
vminus inn_source 0 0.9
rplus inp_source inp 100
rminus inn_source inn 100

.control
* A reset would bring back the corner's temperature, so the inputs and the chop level are changed
* with alter. The operating points take the chop source's dc value, which starts high.
option temp=85

* CHOP HELD HIGH
alter vplus dc = 0.970711
alter vminus dc = 0.829289
op
let iout_100_high = i(vmeter)
print iout_100_high
alter vplus dc = 0.921213
alter vminus dc = 0.878787
op
let iout_30_high = i(vmeter)
print iout_30_high

* CHOP HELD LOW
alter vchop dc = 0
alter vplus dc = 0.970711
alter vminus dc = 0.829289
op
let iout_100_low = i(vmeter)
print iout_100_low
alter vplus dc = 0.921213
alter vminus dc = 0.878787
op
let iout_30_low = i(vmeter)
print iout_30_low
.endc
.end
