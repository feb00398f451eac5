IMARC calibration by its logic with a full-scale sine present
.include ../spice/blocks.spice
.include ../spice/imarc.spice

.param fs=0.2 fin=1meg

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
vmeter iout iout_load 0
rload iout_load vss 50k

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0
ibias vdd ibias 10u

* CLOCK, RESET AND PINS
* rst_n rises 20 us after the start, the datasheet's minimum after power-up. The run starts from an
* operating point; the power-up bench ramps the supply.
vclock clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock clk_source clk 50
vreset rst_source 0 pwl(0 0 20.2u 0 20.21u {vdd})
rreset rst_source rst_n 50
rzref1 zref1 vss 1k
rzref0 zref0 vss 1k

* INPUT
* Lagging by 45 degrees puts the chop flips at 0.5 us + k us where sin^2 equals its mean, so each flip
* loses what it loses on average for an input with no phase to the clock.
bplus inp_source 0 v = 0.9 + 0.5 * fs * sin(6.283185307 * fin * time - 0.785398163)
bminus inn_source 0 v = 0.9 - 0.5 * fs * sin(6.283185307 * fin * time - 0.785398163)
rplus inp_source inp 100
rminus inn_source inn 100

.control
save v(rst_n) v(cal_done) v(xdut.chop) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* Steps up to 40 ns: at typical with the core extracted, code 128 and cal_done at 148.51 us came out
* the same at 20 ns.
tran 40n 158u 0 40n
meas tran reset_release when v(rst_n) = 0.9 rise=1
meas tran done_at when v(cal_done) = 0.9 rise=1
* The chopper toggles on every clock cycle from reset release on, so its 68th rise, at 154.5 us,
* comes after cal_done; a chop that stops fails these measures and so the run.
meas tran chop_first when v(xdut.chop) = 0.9 rise=1
meas tran chop_last when v(xdut.chop) = 0.9 rise=68
meas tran trim7_end find v(trim7) at=157u
meas tran trim6_end find v(trim6) at=157u
meas tran trim5_end find v(trim5) at=157u
meas tran trim4_end find v(trim4) at=157u
meas tran trim3_end find v(trim3) at=157u
meas tran trim2_end find v(trim2) at=157u
meas tran trim1_end find v(trim1) at=157u
meas tran trim0_end find v(trim0) at=157u
.endc
.end
