IMARC model parameters, trim searched by the deck, residual at a second code and the clamp
.include searched.spice

.param vdiff=0

* INPUT
* The ac sources move both pins, so v(inp) - v(inn) is 1 V in an ac run.
vplus inp_source 0 dc {0.9 + vdiff / 2} ac 0.5
vminus inn_source 0 dc {0.9 - vdiff / 2} ac 0.5 180
rplus inp_source inp 100
rminus inn_source inn 100

.control
* RESIDUAL AT A SECOND CODE AND CLAMP
* 64 codes above the searched one, or below it near the top, so the DAC step is read over a wide span.
* Above the searched code the residual is negative, so vavg then runs up onto the clamp by the end of
* the run. An operating point cannot give the clamp, because sum leaves vref when the loop has no balance.
* The plot is set to const first so the codes outlive the runs, as the search's own vectors do.
setplot const
let second = code + 64
if second gt 255
  let second = code - 64
end
alterparam calmode = 1
alterparam previous = $&second
alterparam code = $&second
reset
tran 20n 16u
let gap = v(xdut.vavg) - v(xdut.sum)
meas tran second_start find gap at=1.75u
meas tran second_end find gap at=3.75u
let second_ua = -cavg * (second_end - second_start) / 2u * 1e6
echo "second_code = $&second"
echo "second_ua = $&second_ua"
meas tran clamp_early find v(xdut.vavg) at=13.5u
meas tran clamp_late find v(xdut.vavg) at=15.5u

* BACK TO THE SEARCHED CODE
alterparam calmode = 0
alterparam previous = $&code
alterparam code = $&code
.endc
.end
