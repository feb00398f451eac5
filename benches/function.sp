IMARC from power-up, calibrated by its logic, then 100% and 50% FS sines at 1 MHz
.include ../spice/blocks.spice
.include ../spice/imarc.spice

.param fs=0.2 fin=1meg

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
ibias vdd ibias 10u

* CLOCK, RESET AND PINS
* rst_n rises 20 us after power-up. The precise mirrors start from an operating point with the
* logic's outputs unknown, and a release after 2 us moved the first decision by 2 LSB at slow_cold.
vclock clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock clk_source clk 50
vreset rst_source 0 pwl(0 0 20.2u 0 20.21u {vdd})
rreset rst_source rst_n 50
rzref1 zref1 vss 1k
rzref0 zref0 vss 1k

* INPUT
* Full scale, then half scale from a zero crossing at 200.125 us, around a 0.9 V common mode through
* 100 ohm a side. The sine lags by 45 degrees so that the chop flips at 0.5 us + k us fall where sin^2
* equals its mean, because the squared current lost at a flip grows with the input there.
bplus inp_source 0 v = 0.9 + 0.5 * fs * (time < 200.125e-6 ? 1 : 0.5) * sin(6.283185307 * fin * time - 0.785398163)
bminus inn_source 0 v = 0.9 - 0.5 * fs * (time < 200.125e-6 ? 1 : 0.5) * sin(6.283185307 * fin * time - 0.785398163)
rplus inp_source inp 100
rminus inn_source inn 100

* DEVICE UNDER TEST
xdut vdd vss inp inn iout ibias clk rst_n zref1 zref0 cal_done
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 imarc
ctrim7 trim7 vss 2p
ctrim6 trim6 vss 2p
ctrim5 trim5 vss 2p
ctrim4 trim4 vss 2p
ctrim3 trim3 vss 2p
ctrim2 trim2 vss 2p
ctrim1 trim1 vss 2p
ctrim0 trim0 vss 2p
cdone cal_done vss 2p

* OUTPUT LOAD
vmeter iout iout_load 0
rload iout_load vss 50k

.control
save i(vmeter) v(cal_done)
* Steps up to 20 ns, core extracted: at slow_cold FS read 6.3179 uA and the half-scale error 0.300% FS,
* and 6.3182 uA and 0.291% FS at 10 ns (code 124 at both). At typical they read 6.9708 uA and 0.279%
* FS, and 6.9708 uA and 0.289% FS at 10 ns (code 128). A 40 ns cap read 6.3104 uA and 0.329% FS at
* slow_cold and saved no time.
tran 20n 260u 0 20n
meas tran done_at when v(cal_done) = 0.9 rise=1

* READINGS
* FS is read from 31 us after cal_done and half scale from 40 us after the step. At slow_cold, the
* slowest loop, successive 8 us windows of a 368 us run (40 ns cap, core extracted) agreed within
* 0.001% FS from 24 us after cal_done, and within 0.005% FS from 36 us after the step.
meas tran iout_full avg i(vmeter) from=180u to=200u
meas tran iout_half avg i(vmeter) from=240u to=260u
.endc
.end
