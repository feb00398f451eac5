IMARC DC transfer with the chopper running, against the two chop states' operating points
.include searched.spice

.param vdiff=0

* INPUT
vplus inp_source 0 {0.9 + vdiff / 2}
vminus inn_source 0 {0.9 - vdiff / 2}
rplus inp_source inp 100
rminus inn_source inn 100

.include two_states.control

.control
* CHOPPED TRANSIENTS
* Each starts from the operating point with chop high, and the chopper then runs at 1 MHz as in
* operation. The output is read over two stretches of 50 chop periods each, so that the second
* shows whether the first had settled.
alterparam chop_level = 1
alterparam vdiff = 0.141421
reset
save i(vmeter)
tran 20n 300u 0 20n
meas tran iout_100_early avg i(vmeter) from=100u to=200u
meas tran iout_100_late avg i(vmeter) from=200u to=300u
alterparam vdiff = 0.042426
reset
tran 20n 300u 0 20n
meas tran iout_30_early avg i(vmeter) from=100u to=200u
meas tran iout_30_late avg i(vmeter) from=200u to=300u
.endc
.end
