.subckt zgen vdd vss vavg cal cal_b h1 h2 h4 ib c1 c2 sum iout

* BIAS AND CLAMP LEVEL
xpb bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 10 uA into ib, weak inversion like xcl
xrk bp ib vss sky130_fd_pr__res_high_po w=1 l=64 $ 20 kohm, puts the clamp past the cut-off

* VAVG CLAMP
* The clamp's n-well rides on vavg, so it conducts one low-V_T drop above ib and tracks xpb.
xcl vss ib vavg vavg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ absorbs the OTA's 10 uA pull-up within 0.2 V

* TRANSCONDUCTOR
* xrs pulls the cut-off down by (1 - k) vdd, k = 0.86. With the resistor to vdd alone the
* cut-off sat above the OTA's reach at ff, 1.98 V and 85 C.
xrt vdd zs vss sky130_fd_pr__res_high_po w=1 l=146 $ 48 kohm, G_z of 15 to 20 uS with xrs
xrs zs vss vss sky130_fd_pr__res_high_po w=0.5 l=440 $ 294 kohm, sets k
xmt ng gt zs zs sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ W/L of 40 keeps the V_SG rise small up to 8 uA

* INPUT SWITCH
xtgn vavg cal_b gt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives a gate only
xtgp vavg cal gt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives a gate only
xoff gt cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parks xmt off

* HOLD CURRENTS
* Narrow-width effects make these copies run 1.7 to 2.3 times their W/L ratio, so the sizes
* come from simulation (within 8 % at typical, 14 % over the corners).
xh1 ha1 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.78 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.177 uA
xh2 ha2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.47 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.354 uA
xh4 ha4 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.707 uA
xs1 ha1 h1 hs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
xs2 ha2 h2 hs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
xs4 ha4 h4 hs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
xsc hs cal ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, I_h only in calibration

* OFF IN CALIBRATION WITHOUT A HOLD CURRENT
* With zref 00 no hold current reaches ng during calibration. Left alone, ng and pg would keep
* what they held before (in operation, or half on in an operating point with the logic unknown)
* and leak it away over hundreds of microseconds, feeding c1, c2 and sum through the search. So
* during calibration with no hold current selected, xsz pulls hs, and through xsc ng, to vss, and
* xpu lifts pg to vdd.
xnp1 hq1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, hn = NOR(h1, h2, h4)
xnp2 hq2 h2 hq1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnp4 hn h4 hq2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnn1 hn h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnn2 hn h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnn4 hn h4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xna1 hx cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, hx = NAND(cal, hn)
xna2 hx hn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xna3 hx cal hy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xna4 hy hn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsz hs hn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; hs is cut from ng by xsc in operation
xpu pg hx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a few kohm on the array's gate line

* NMOS COPY ARRAY
xnd ng ng nds vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.9 as=17.4 pd=98.3 ps=123 $ 384 um^2 units for 0.3 % copy ratio
xns1 ks1 ng ns1 vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.9 as=17.4 pd=98.3 ps=123 $ sum sink unit, as xnd
xns2 ks2 ng ns2 vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.9 as=17.4 pd=98.3 ps=123 $ sum sink unit, as xnd
xnf kf ng nfs vss sky130_fd_pr__nfet_01v8 w=96 l=4 nf=8 ad=13.9 as=17.4 pd=98.3 ps=123 $ feed unit, as xnd
xrnd nds vss vss sky130_fd_pr__res_high_po w=2 l=123 $ 20 kohm, 0.16 V at 8 uA
xrns1 ns1 vss vss sky130_fd_pr__res_high_po w=2 l=123 $ 20 kohm, 246 um^2 for matching
xrns2 ns2 vss vss sky130_fd_pr__res_high_po w=2 l=123 $ 20 kohm, 246 um^2 for matching
xrnf nfs vss vss sky130_fd_pr__res_high_po w=2 l=123 $ 20 kohm, 246 um^2 for matching

* NMOS CASCODES
* The cascode gates sit on sum, so the sink and feed units see the same drain voltage at any
* supply; the sink cascodes end up diode-connected.
xks1 sum sum ks1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ low V_T leaves 0.25 V under it at slow_cold
xks2 sum sum ks2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ as xks1
xkf pg sum kf vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ as xks1

* PMOS COPY ARRAY
xpd pk pg pds vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=16 nf=4 ad=6.96 as=10.4 pd=49.2 ps=73.7 $ 768 um^2 units, low-V_T matching is poor
xpc1 pk1 pg pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=16 nf=4 ad=6.96 as=10.4 pd=49.2 ps=73.7 $ c1 feed unit, as xpd
xpc2 pk2 pg pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=16 nf=4 ad=6.96 as=10.4 pd=49.2 ps=73.7 $ c2 feed unit, as xpd
xpo pko pg po vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=16 nf=4 ad=6.96 as=10.4 pd=49.2 ps=73.7 $ output unit, as xpd
xrpd vdd pds vss sky130_fd_pr__res_high_po w=2 l=154 $ 25 kohm, 0.2 V at 8 uA
xrpc1 vdd pc1 vss sky130_fd_pr__res_high_po w=2 l=154 $ 25 kohm, 308 um^2 for matching
xrpc2 vdd pc2 vss sky130_fd_pr__res_high_po w=2 l=154 $ 25 kohm, 308 um^2 for matching
xrpo vdd po vss sky130_fd_pr__res_high_po w=2 l=154 $ 25 kohm, 308 um^2 for matching

* PMOS CASCODES
* Without cascodes the c1 and c2 units sit 0.4 V further into saturation than xpd, a 0.8 %
* ratio error at 10 % FS. They share the units' gate line, and their lower V_SG leaves
* 0.15 to 0.35 V across the units.
xkd pg pg pk vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ short and wide for low V_SG
xk1 c1 pg pk1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ as xkd
xk2 c2 pg pk2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ as xkd
xko iout pg pko vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ as xkd

* WIRE LOADS
cw_gt gt vss 10f $ estimate
cw_zs zs vss 25f $ estimate, with the n-well of xmt
cw_ng ng vss 30f $ estimate
cw_pg pg vss 30f $ estimate
cw_hs hs vss 5f $ estimate
cw_vavg vavg vss 20f $ estimate, with the n-well of xcl

.ends zgen
