.subckt ota vdd vss vref sum vavg ib

* BIAS MIRROR
* Low-V_T keeps ib at 0.84 V at slow_cold; a regular diode left the bias block's sink
* only 0.4 V.
xmb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 5 uA reference, one finger of xmb2
xmb1 tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 5 uA tail, half of xmb0
xmb2 vavg ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 10 uA pull-up, as xmb0

* INPUT PAIR
* Low-V_T devices keep 0.19 V across the tail at 1.62 V and -20 C with the inputs at 0.8 V.
* sum drives the diode side, which makes it the inverting input.
xm1 mir sum tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ 2.5 uA near weak inversion, 24 um^2
xm2 out1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ as xm1

* MIRROR LOAD
xm3 mir mir vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, long for gain
xm4 out1 mir vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm3

* OUTPUT STAGE
xm5 vavg out1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ 4x xm3 at 4x the current, no systematic offset

* MILLER COMPENSATION
xcc comp out1 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ 1.4 pF, 4 MHz unity gain around C_avg
xrz vavg comp vss sky130_fd_pr__res_high_po w=1 l=22 $ 7.5 kohm, moves the zero past the output pole

* WIRE LOADS
cw_tail tail vss 10f $ estimate
cw_out1 out1 vss 15f $ estimate
cw_mir mir vss 5f $ estimate
cw_comp comp vss 5f $ estimate
cw_vavg vavg vss 30f $ estimate

.ends ota
