IMARC calibration by its logic after a 1 us supply ramp, or from a settled start
.include ../spice/blocks.spice
.include ../spice/imarc.spice

* ramp=1: the supply rises from 0 to vdd in 1 us and the run starts from no initial condition.
* ramp=0: the supply is at vdd from the start and the run starts from the operating point.
* tools/powerup.py runs both, side by side.
.param ramp=1
.csparam ramp={ramp}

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
* iout into 0.5 V
vload iout 0 0.5

* SUPPLY AND BIAS
vsupply vdd_source 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
rsupply vdd_source vdd 0.5
vground vss 0 0
ibias vdd ibias 10u

* CLOCK, RESET AND PINS
* rst_n rises at 21 us, 20 us after the supply is up, the datasheet's minimum. The clock's rising
* edges at 0.5 us + k us open the first integration at 22.5 us and strobe it at 36.5 us.
vclock clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock clk_source clk 50
vreset rst_source 0 pwl(0 0 21u 0 21.01u {vdd})
rreset rst_source rst_n 50
rzref1 zref1 vss 1k
rzref0 zref0 vss 1k

* INPUT
* Both inputs at the common mode through 100 ohm a leg.
vplus inp_source 0 0.9
vminus inn_source 0 0.9
rplus inp_source inp 100
rminus inn_source inn 100

* C_AVG REPLICA
* C_avg at the corner from a copy of the integrator's capacitors, charged with 1 uA from 1 us to
* 5 us. The 1 Gohm gives the node a DC path and costs 1e-4 of the slope.
xreplica0 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xreplica1 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xreplica2 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xreplica3 replica vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
ireplica 0 replica pulse(0 1u 1u 1n 1n 4u 1)
rreplica replica vss 1g

.control
save v(rst_n) v(cal_done) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.xanalog.vavg) v(xdut.xanalog.sum) v(replica) v(xdut.xanalog.xtrim.vbn) v(xdut.xanalog.xtrim.vbp)
if ramp > 0.5
  tran 40n 154u 0 40n uic
else
  tran 40n 154u 0 40n
end
meas tran reset_release when v(rst_n) = 0.9 rise=1
meas tran done_at when v(cal_done) = 0.9 rise=1
meas tran trim7_end find v(trim7) at=153u
meas tran trim6_end find v(trim6) at=153u
meas tran trim5_end find v(trim5) at=153u
meas tran trim4_end find v(trim4) at=153u
meas tran trim3_end find v(trim3) at=153u
meas tran trim2_end find v(trim2) at=153u
meas tran trim1_end find v(trim1) at=153u
meas tran trim0_end find v(trim0) at=153u
* FIRST DECISION
* The integrator's reset opens at 22.5 us and the latch is strobed at 36.5 us, both at code 128.
* The mean residual into sum over that window is C_avg times the change of vavg less sum.
let gap = v(xdut.xanalog.vavg) - v(xdut.xanalog.sum)
meas tran gap_start find gap at=22.75u
meas tran gap_end find gap at=36.25u
meas tran vavg_low min v(xdut.xanalog.vavg) from=22.75u to=36.25u
meas tran vavg_high max v(xdut.xanalog.vavg) from=22.75u to=36.25u
meas tran charge_start find v(replica) at=1.75u
meas tran charge_end find v(replica) at=3.75u
let cavg = 1u * 2u / (charge_end - charge_start)
let window_residual_na = -cavg * (gap_end - gap_start) / 13.5u * 1e9
echo "window_residual_na = $&window_residual_na"
* The second window, at code 64 or 192, gives the LSB: its first 2 us, as in the deck's own search,
* before 64 LSB can take vavg out of range.
meas tran second_start find gap at=38.75u
meas tran second_end find gap at=40.75u
let second_residual_na = -cavg * (second_end - second_start) / 2u * 1e9
echo "second_residual_na = $&second_residual_na"
* TRIM DAC BIAS
meas tran vbn_at_release find v(xdut.xanalog.xtrim.vbn) at=21u
meas tran vbn_end find v(xdut.xanalog.xtrim.vbn) at=153u
meas tran vbp_at_release find v(xdut.xanalog.xtrim.vbp) at=21u
meas tran vbp_end find v(xdut.xanalog.xtrim.vbp) at=153u
.endc
.end
