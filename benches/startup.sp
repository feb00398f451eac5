IMARC start-up, trim searched by the deck and moved one LSB either way, 50 us at zero input then 10% FS DC
.include searched.spice

* INPUT
* Zero until 50 us, then a DC input of 10% of the full-scale RMS. Each run starts from the
* operating point at zero input and its own code, which is already the wound-up state, so the
* zero stretch stays short. Over 100 us at zero input the output moved by less than 0.1 nA at
* codes 80 and 82 at typical.
vplus inp_source 0 pwl(0 0.9 50u 0.9 50.1u 0.907071)
vminus inn_source 0 pwl(0 0.9 50u 0.9 50.1u 0.892929)
rplus inp_source inp 100
rminus inn_source inn 100

.control
* The chop clock runs throughout, and each flip costs the solver nearly 50 time steps, so the
* record ends 1050 us after the step, just long enough to show a settling time of 1000 us.
save i(vmeter)
setplot const
let searched = code
setplot const
let trial = searched - 1
alterparam code = $&trial
alterparam previous = $&trial
reset
tran 100n 1100u 0 200n
wrdata startup_below.txt i(vmeter)
setplot const
let trial = searched + 0
alterparam code = $&trial
alterparam previous = $&trial
reset
tran 100n 1100u 0 200n
wrdata startup_searched.txt i(vmeter)
setplot const
let trial = searched + 1
alterparam code = $&trial
alterparam previous = $&trial
reset
tran 100n 1100u 0 200n
wrdata startup_above.txt i(vmeter)
.endc
.end
