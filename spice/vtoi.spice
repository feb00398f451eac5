.subckt vtoi vdd vss inp inn cal cal_b chop chop_b ib ctl_p ctl_n gate_p gate_n

* INPUT SWITCHES
xsw_pn in_p cal_b inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low-VT so mid-rail passes at 1.62 V
xsw_pp in_p cal inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ twice the NMOS width for equal share
xsw_nn in_n cal_b inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of the p side
xsw_np in_n cal inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ copy of the p side
xcal_pn in_p cal mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same as the signal switch
xcal_pp in_p cal_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ same as the signal switch
xcal_nn in_n cal mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same as the signal switch
xcal_np in_n cal_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ same as the signal switch

* INPUT CHOPPER
* chop high passes in_p to gate_p; chop low crosses the two sides over.
xch_pn in_p chop gate_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the input switches
xch_pp in_p chop_b gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ as the input switches
xch_nn in_n chop gate_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xch_pn
xch_np in_n chop_b gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ as xch_pp
xcx_pn in_p chop_b gate_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ crossed, as xch_pn
xcx_pp in_p chop gate_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ crossed, as xch_pp
xcx_nn in_n chop_b gate_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ crossed, as xch_pn
xcx_np in_n chop gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ crossed, as xch_pp

* CALIBRATION DIVIDER
xdiv_p inp mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, loads the 100 ohm source by 0.1 %
xdiv_n inn mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, matched to xdiv_p

* BIAS
xref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ 5 uA, density shared by all bias sources
xsrc_p top_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 nf=8 ad=5.22 as=6.53 pd=38.3 ps=47.9 $ 18 uA, the follower's 12 uA plus the fold's 6 uA
xsrc_n top_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 nf=8 ad=5.22 as=6.53 pd=38.3 ps=47.9 $ matched to xsrc_p
xlsrc_p lift_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, only feeds a gate
xlsrc_n lift_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xlsrc_p
xnsrc nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA into the NMOS reference
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long so the sinks copy with low output conductance
xsink_p ctl_p nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 6.4 uA, three reference units
xsink_n ctl_n nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ same as xsink_p
xcsink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference unit, 2 uA
* A regular-VT diode sets pcas, so the diode-to-cascode headroom tracks the regular-VT mirror devices.
xcref pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ wide enough that the mirror cascodes keep 18 mV of margin at fast_hot

* FOLLOWERS
* Follower and cascode share one p-well tied to the follower source, so neither sees body effect.
xfol_p fdrain_p gate_p source_p source_p sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ 16 um^2, weak inversion for a low VGS at slow_cold
xfol_n fdrain_n gate_n source_n source_n sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ matched to xfol_p
xfcas_p top_p lift_p fdrain_p source_p sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ wide, so the follower keeps 0.1 V of VDS at fast_hot
xfcas_n top_n lift_n fdrain_n source_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ same as xfcas_p
* The lift sits in its own n-well tied to its source. With the well at vdd, body effect lets the follower VDS follow
* the input, and the follower's DIBL then shows up as gain error.
xlift_p vss source_p lift_p lift_p sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion at 1 uA for a large VSG
xlift_n vss source_n lift_n lift_n sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xlift_p
* Follower wells, 16 x 14 um over a deep n-well at vdd, as linear capacitors
* (the kit's pw2dn diode adds false current in ngspice)
Cdwell_p source_p vdd 56f $ estimate at 0.25 fF/um^2
Cdwell_n source_n vdd 56f $ estimate at 0.25 fF/um^2
Cdnw vdd vss 200f $ estimate, deep n-well to substrate at 0.1 fF/um^2, 50 x 40 um
xrc source_p source_n vss sky130_fd_pr__res_high_po w=1.41 l=85.6 $ R_c = 20 kohm, wide for absolute accuracy

* SHUNT LOOPS
* The follower current folds through a PMOS cascode into the shunt gate, which is then referenced to vss and never stacks under the bias source.
xfold_p ctl_p pcas top_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ short and wide for a fast top node
xfold_n ctl_n pcas top_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ same as xfold_p
* The core's position sinks and master sinks are copies of these shunts at the same finger, so
* the shunts stay short for a fast gate; a 2 uA shunt on a full-scale peak is still in the loop.
xsh_p source_p ctl_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ 12 uA at rest, 2 to 22 uA at full scale
xsh_n source_n ctl_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ matched to xsh_p
xcomp_p ctl_p zero_p vss sky130_fd_pr__res_high_po w=1 l=11 $ 3.9 kohm, zero under the top-node pole
xcomp_n ctl_n zero_n vss sky130_fd_pr__res_high_po w=1 l=11 $ same as xcomp_p
xcc_p zero_p vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 140 fF, 55 degrees of margin at 30 uA and fast_hot
xcc_n zero_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same as xcc_p

* N-WELL LOADS
* Estimated n-well to substrate capacitance of the lift wells.
cnw_lp lift_p vss 5f
cnw_ln lift_n vss 5f

* WIRE LOADS
* Estimated routing capacitance, to be replaced by extraction.
cw_ip in_p vss 5f
cw_in in_n vss 5f
cw_gp gate_p vss 10f
cw_gn gate_n vss 10f
cw_sp source_p vss 10f
cw_sn source_n vss 10f
cw_tp top_p vss 5f
cw_tn top_n vss 5f
cw_cp ctl_p vss 5f
cw_cn ctl_n vss 5f
.ends vtoi
