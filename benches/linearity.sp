IMARC linearity, trim searched by the deck, 1 MHz sines at 20, 40, 60, 80 and 100% FS
.include searched.spice

.param fs=0.2 fin=1meg

* INPUT
* The amplitude steps down every 50 us: 100, 80, 60, 40, 20% FS. Stepping down leaves the loop in
* its fast, high-I_z state at the start, where it would otherwise climb out of the zero-input clamp.
* The sine lags by 45 degrees so that the chop flips at 0.5 us + k us fall where sin^2 equals its
* mean, because the squared current lost at a flip grows with the input there. The steps come an
* eighth of a period late, at zero crossings.
bplus inp_source 0 v = 0.9 + 0.1 * fs * max(5 - floor(max(time - 0.125e-6, 0) / 50e-6), 1) * sin(6.283185307 * fin * time - 0.785398163)
bminus inn_source 0 v = 0.9 - 0.1 * fs * max(5 - floor(max(time - 0.125e-6, 0) / 50e-6), 1) * sin(6.283185307 * fin * time - 0.785398163)
rplus inp_source inp 100
rminus inn_source inn 100

.control
save i(vmeter)
* Steps up to 40 ns, core extracted, trim held at one code: the error read 0.4575% FS here and 0.4574%
* FS at 20 ns at typical (code 127), and 0.7565 and 0.7563% FS at slow_cold (code 124).
tran 40n 250u 0 40n
meas tran iout_100 avg i(vmeter) from=30u to=50u
meas tran iout_80 avg i(vmeter) from=80u to=100u
meas tran iout_60 avg i(vmeter) from=130u to=150u
meas tran iout_40 avg i(vmeter) from=180u to=200u
meas tran iout_20 avg i(vmeter) from=230u to=250u
.endc
.end
