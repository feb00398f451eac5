.include logic.spice
.include wells.spice

* ANALOG PART
.subckt imarc_analog vdd vss inp inn iout ibias cal cal_b rst rst_b strobe chop chop_b h4 h2 h1
+ t7 t6 t5 t4 t3 t2 t1 t0 dec
xbias vdd vss ibias vref vcp ib_vtoi ib_ota ib_zgen ib_dac ib_core bias
xvtoi vdd vss inp inn cal cal_b chop chop_b ib_vtoi ctl_p ctl_n gate_p gate_n vtoi
xcore vdd vss ctl_p ctl_n gate_p gate_n ib_core vcp vref pa1 pa2 c1 c2 sum
+ pb1 pb2 sp sq1 sq2 sa1 sb1 sa2 sb2 smp smn core
xwells vdd vss sp sq1 sq2 sa1 sb1 sa2 sb2 smp smn core_wells
xota vdd vss vref sum vavg ib_ota ota
xinteg vdd vss vavg sum rst rst_b integ
xzgen vdd vss vavg cal cal_b h1 h2 h4 ib_zgen c1 c2 sum iout zgen
xtrim vdd vss t7 t6 t5 t4 t3 t2 t1 t0 ib_dac pa1 pa2 trimdac
xlatch vdd vss vavg sum strobe dec latch

* Wire loads between the blocks are estimates for a 300 x 200 um floor plan.
cw_pa1 pa1 vss 30f
cw_pa2 pa2 vss 30f
cw_ctl_p ctl_p vss 30f
cw_ctl_n ctl_n vss 30f
cw_gate_p gate_p vss 30f
cw_gate_n gate_n vss 30f
cw_c1 c1 vss 25f
cw_c2 c2 vss 25f
cw_sum sum vss 40f
cw_vcp vcp vss 20f
cw_vavg vavg vss 30f
cw_vref vref vss 20f
cw_iout iout vss 20f

.ends imarc_analog

* WHOLE IP
.subckt imarc vdd vss inp inn iout ibias clk rst_n zref1 zref0 cal_done
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
xanalog vdd vss inp inn iout ibias cal cal_b rst rst_b strobe chop chop_b h4 h2 h1
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dec imarc_analog
xlogic vdd vss clk rst_n dec zref1 zref0 cal cal_b rst rst_b strobe chop chop_b h4 h2 h1
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_done logic
.ends imarc
