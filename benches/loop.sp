IMARC averaging loop, trim searched by the deck, DC input, loop broken between the OTA and zgen
.include searched.spice

.param fraction=0.3 avg_v=0 avg_i=0

* INPUT
* A DC input of the given share of the full-scale RMS
vplus inp_source 0 {0.9 + 0.5 * fraction * 0.141421}
vminus inn_source 0 {0.9 - 0.5 * fraction * 0.141421}
rplus inp_source inp 100
rminus inn_source inn 100

.control
* The ac runs take their operating point at the chop source's dc level, so the chopper is held
* high and each pin drives its own follower for both probe runs.
alterparam chop_level = 1
alterparam avg_v = 1
alterparam avg_i = 0
reset
ac dec 20 10 1g
wrdata loop_voltage.txt v(xdut.vavg_avg)
alterparam avg_v = 0
alterparam avg_i = 1
reset
ac dec 20 10 1g
wrdata loop_current.txt -i(v.xdut.vavg)
.endc
.end
