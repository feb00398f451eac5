IMARC start-up at a given trim code, 50 us at zero input then 10% FS DC
.include trimmed.spice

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
* RECORD
* trial_code and record_file come from tools/startup.py, which searches the code first and then
* runs this deck at the searched code and one LSB either way, side by side.
* The chop clock runs throughout, and each flip costs the solver nearly 50 time steps, so the
* record pauses 350 us after the step. Where the output moved by less than 3.5 nA (a twentieth of
* the 1% FS band) over its last 200 us and lies above 100 nA, the record ends there. Otherwise it
* runs on to 1100 us, just long enough to show a settling time of 1000 us. The floor matters: one
* LSB above the searched code at typical, the loop sat on zgen's clamp at 0.02 nA until about
* 400 us, then climbed to 530 nA and settled at 704.5 us, while one LSB below, a full record moved
* by 0.6 pA from 400 us to 1100 us.
alterparam code = $trial_code
alterparam previous = $trial_code
alterparam calmode = 0
reset
save i(vmeter)
stop when time > 400u
tran 100n 1100u 0 200n
meas tran late_low min i(vmeter) from=200u to=400u
meas tran late_high max i(vmeter) from=200u to=400u
if late_high - late_low gt 3.5e-9 or late_low lt 1e-7
  delete all
  save i(vmeter)
  resume
end
wrdata $record_file i(vmeter)
.endc
.end
