IMARC bandwidth, trim searched by the deck, a 50% FS sine stepping from 1 to 50 MHz in one transient
.include searched.spice

.param fs=0.2

* INPUT
* Every segment is sin(2 pi f t - pi/4) in absolute time at a whole number of MHz, and every
* frequency changes at a whole microsecond, so the phase runs on without a jump and the chop
* flips (0.5 us + k us) always fall on the input's 45 degree points. The level changes only at
* the 1 MHz zero crossings (0.125 us + k us). The input is off at the operating point, so the
* reference is first reached from below. A 4 us stretch at FS then brings it back from above.
.func level(t) {0.5 * u(t - 0.125u) + 0.5 * u(t - 70.125u) - 0.5 * u(t - 74.125u)}
.func frequency(t) {1meg + 3meg * u(t - 110u) + 4meg * u(t - 128u) + 4meg * u(t - 146u) + 8meg * u(t - 164u)
+ + 10meg * u(t - 182u) + 10meg * u(t - 200u) + 10meg * u(t - 218u)}
bplus inp_source 0 v = 0.9 + 0.5 * fs * level(time) * sin(6.283185307 * frequency(time) * time - 0.785398163)
bminus inn_source 0 v = 0.9 - 0.5 * fs * level(time) * sin(6.283185307 * frequency(time) * time - 0.785398163)
rplus inp_source inp 100
rminus inn_source inn 100

.control
* Figures below are from signoff sim of this bench with the extracted core. At slow_cold a run at
* half the maximum step (2.5 ns, with 14 us steps) moved no step by more than 0.07 % (50 MHz)
* and the 1 % point from 39.10 to 39.25 MHz, for 670 s of CPU.
save i(vmeter)
tran 5n 236u 0 5n

* REFERENCE AT 1 MHZ
* Read over two successive chop periods from each side. At slow_cold the loop leaves the
* zero-input clamp after about 20 us and then settles with a time constant near 4.5 us. There
* two windows first agree within 0.1 % at 58 us, while still 0.16 % low, and at 66 to 70 us they
* agree within 0.006 %. After the FS stretch they agree within 0.015 % at 106 to 110 us and read
* 0.035 % above the windows from below. fast_hot settles faster.
meas tran reference_below_1 avg i(vmeter) from=66u to=68u
meas tran reference_below_2 avg i(vmeter) from=68u to=70u
meas tran reference_above_1 avg i(vmeter) from=106u to=108u
meas tran reference_above_2 avg i(vmeter) from=108u to=110u

* STEPS
* Each step lasts 18 us and is read over its last chop period. The loop follows a change of
* frequency with the same 3 to 4.5 us time constant, and with 14 us steps the readings still
* lacked about 5 % of the change since the previous step, which lifted typical past 10 MHz.
meas tran iout_4 avg i(vmeter) from=126u to=128u
meas tran iout_8 avg i(vmeter) from=144u to=146u
meas tran iout_12 avg i(vmeter) from=162u to=164u
meas tran iout_20 avg i(vmeter) from=180u to=182u
meas tran iout_30 avg i(vmeter) from=198u to=200u
meas tran iout_40 avg i(vmeter) from=216u to=218u
meas tran iout_50 avg i(vmeter) from=234u to=236u
.endc
.end
