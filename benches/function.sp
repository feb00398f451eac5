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
* Full scale until 268 us, then half scale, around a 0.9 V common mode through 100 ohm a side
bplus inp_source 0 v = 0.9 + 0.5 * fs * (time < 268e-6 ? 1 : 0.5) * sin(6.283185307 * fin * time)
bminus inn_source 0 v = 0.9 - 0.5 * fs * (time < 268e-6 ? 1 : 0.5) * sin(6.283185307 * fin * time)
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
save i(vmeter) v(cal_done) v(rst_n) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n 368u 0 10n
meas tran reset_release when v(rst_n) = 0.9 rise=1
meas tran done_at when v(cal_done) = 0.9 rise=1
meas tran iout_full avg i(vmeter) from=228u to=268u
meas tran iout_half avg i(vmeter) from=328u to=368u
meas tran trim7_end find v(trim7) at=367u
meas tran trim6_end find v(trim6) at=367u
meas tran trim5_end find v(trim5) at=367u
meas tran trim4_end find v(trim4) at=367u
meas tran trim3_end find v(trim3) at=367u
meas tran trim2_end find v(trim2) at=367u
meas tran trim1_end find v(trim1) at=367u
meas tran trim0_end find v(trim0) at=367u
.endc
.end
