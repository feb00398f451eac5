IMARC bandwidth, trim searched by the deck, a 50% FS sine stepping from 1 to 80 MHz in one transient
.include searched.spice

.param fs=0.2

* INPUT
* 1 MHz until 44.25 us, then 10 to 80 MHz in 10 MHz steps of 12 us each, with the phase kept
* continuous. The chop flips fall on the zero crossings of the 1 MHz reference. The quarter
* microsecond on the first step puts every later flip on a peak, where a flip costs the most.
.param t1=44.25u t2=56.25u t3=68.25u t4=80.25u t5=92.25u t6=104.25u t7=116.25u t8=128.25u
.func span(t, start, stop) {max(0, min(t, stop) - start)}
.func cycles(t) {1meg * min(t, t1) + 10meg * span(t, t1, t2) + 20meg * span(t, t2, t3) + 30meg * span(t, t3, t4)
+ + 40meg * span(t, t4, t5) + 50meg * span(t, t5, t6) + 60meg * span(t, t6, t7) + 70meg * span(t, t7, t8)
+ + 80meg * max(0, t - t8)}
bplus inp_source 0 v = 0.9 + 0.25 * fs * sin(6.283185307 * cycles(time))
bminus inn_source 0 v = 0.9 - 0.25 * fs * sin(6.283185307 * cycles(time))
rplus inp_source inp 100
rminus inn_source inn 100

.control
* The maximum step is a tenth of the 80 MHz period. At typical, against a 0.625 ns step, it read
* 0.02 % higher at 50 MHz and 0.19 % higher at 80 MHz, for half the CPU time. Each step is read
* over two chop periods after 8 us of settling, the reference over four.
save i(vmeter)
tran 1n 140u 0 1.25n
meas tran iout_1 avg i(vmeter) from=36u to=44u
meas tran iout_10 avg i(vmeter) from=52u to=56u
meas tran iout_20 avg i(vmeter) from=64u to=68u
meas tran iout_30 avg i(vmeter) from=76u to=80u
meas tran iout_40 avg i(vmeter) from=88u to=92u
meas tran iout_50 avg i(vmeter) from=100u to=104u
meas tran iout_60 avg i(vmeter) from=112u to=116u
meas tran iout_70 avg i(vmeter) from=124u to=128u
meas tran iout_80 avg i(vmeter) from=136u to=140u
.endc
.end
