.subckt core vdd vss ctl_p ctl_n gate_p gate_n ib vcp vref pa1 pa2 c1 c2 sum
+ pb1 pb2 sp sq1 sq2 sa1 sb1 sa2 sb2 smp smn

* PRECISE ARRAY
* One unit is 8 uA. Positions take four units as m copies, so each keeps the unit's own
* width and the corner shift of V_T cannot bend the ratio.
XPR ur ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=10 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2 $ diode unit, 640 um^2 for the master's lever, 0.3 V overdrive for headroom
XKP ib vcp ur vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ cascode at 1 uA/um like every array cascode
XPA1 ua1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=10 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2 m=4 mult=4 $ I_P = 32 uA into position A1
XPB1 ub1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=10 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2 m=4 mult=4 $ I_P into B1
XPA2 ua2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=10 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2 m=4 mult=4 $ I_P into A2
XPB2 ub2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=10 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2 m=4 mult=4 $ I_P into B2
XPM um ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=10 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2 m=2 mult=2 $ I_P/2 into the master cell
XKA1 pa1 vcp ua1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ position cascode
XKB1 pb1 vcp ub1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ position cascode
XKA2 pa2 vcp ua2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ position cascode
XKB2 pb2 vcp ub2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ position cascode
XKM mast vcp um vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ as XKR

* POSITION SINKS
* Each position carries I_P - I_b +- I_x = I_o +- I_x. The sinks hang on the fast shunt gates
* and are the only copies in the signal path.
XSa1 sa1 ctl_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ eight shunt fingers, copies I_b - I_x
XFa1 pa1 gate_p sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ follower replica, holds the copy at the shunt's V_DS
XSb1 sb1 ctl_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ eight shunt fingers, copies I_b + I_x
XFb1 pb1 gate_n sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ follower replica, holds the copy at the shunt's V_DS
XSa2 sa2 ctl_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ eight shunt fingers, copies I_b + I_x
XFa2 pa2 gate_n sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ follower replica, holds the copy at the shunt's V_DS
XSb2 sb2 ctl_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ eight shunt fingers, copies I_b - I_x
XFb2 pb2 gate_p sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ follower replica, holds the copy at the shunt's V_DS

* MASTER CELL
* Two fingers of each shunt take (I_b - I_x)/4 + (I_b + I_x)/4, so I_x cancels as a current and
* the master carries I_o/2 with no signal. Its ratio to the positions reaches the zero with a
* lever of 4 I_o, which is why it is not smaller. Its cascodes must be follower replicas: on the
* input common mode, the two sides' V_DS errors left a term in mean(I_x^2) that cost 3.9 % of gain.
XSMP smp ctl_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two shunt fingers
XKMP mast gate_p smp smp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two follower fingers
XSMN smn ctl_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two shunt fingers
XKMN mast gate_n smn smn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two follower fingers

* MASTER MIRROR
* Slow and large, because every I_o of C and the reference hangs on it. vref holds the NMOS
* cascodes so the diode and its copy see the same V_DS, and the wide cascodes leave the pair room.
XMD md mast vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5 $ 10 uA, 800 um^2 at W/L = 2, which lifts mast over the master cascodes at fast_hot
XKMD mast vref md vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ cascode
XMC mc mast vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5 $ as XMD
XKMC cg vref mc vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ as XKMD
* Regular units at the array's overdrive, so vcp holds them at the array's V_SD. Each is 484 um^2,
* so R holds to C1 + C2 within about 0.2 %.
XPD ud cg vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=11 nf=11 ad=6.38 as=7.54 pd=47.2 ps=55.8 m=2 mult=2 $ two diode units, 5 uA each
XKD cg vcp ud vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ cascode
XPC1 uc1 cg vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=11 nf=11 ad=6.38 as=7.54 pd=47.2 ps=55.8 m=4 mult=4 $ I_o into C1
XPC2 uc2 cg vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=11 nf=11 ad=6.38 as=7.54 pd=47.2 ps=55.8 m=4 mult=4 $ I_o into C2
XPS us cg vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=11 nf=11 ad=6.38 as=7.54 pd=47.2 ps=55.8 m=8 mult=8 $ 2 I_o into sum
XKC1 c1 vcp uc1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ cascode
XKC2 c2 vcp uc2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ cascode
XKS sum vcp us vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ cascode

* PAIR P, COMMON SOURCE SP
XA1 da1 pa1 sp sp sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching
XA2 da2 pa2 sp sp sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching
XC1 dc1 c1 sp sp sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching
XC2 dc2 c2 sp sp sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching

* PAIR Q, HALF 1
XB1 db1 c1 sq1 sq1 sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching
XD1 dd1 pa1 sq1 sq1 sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching

* PAIR Q, HALF 2
XB2 db2 c2 sq2 sq2 sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching
XD2 dd2 pa2 sq2 sq2 sky130_fd_pr__nfet_01v8 w=150 l=0.25 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ W/L 600 for weak inversion, 37.5 um^2 for matching

* LOOP CASCODES
* All eight loop devices, the diodes included, sit under cascodes from one gate line, so each one's
* drain voltage depends only on its own current. Drain-induced barrier lowering then cancels around
* the loop; cascoding B and D alone doubles the diodes' slope error instead of removing it.
XLA1 pa1 vcas da1 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ small for a fast drain node, L 0.25 for gain
XLA2 pa2 vcas da2 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLC1 c1 vcas dc1 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLC2 c2 vcas dc2 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLB1 pb1 vcas db1 sq1 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLD1 sum vcas dd1 sq1 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLB2 pb2 vcas db2 sq2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLD2 sum vcas dd2 sq2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1

* CASCODE GATE LINE
* The drop across XRBOT is a fixed fraction of vdd minus vcas, 0.15 to 0.23 V over the corners, and
* sets the loop devices' drain-source voltage; the replica keeps it independent of the cascodes' V_GS.
XRTOP vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=426 $ 425 kohm, 1.3 to 2.5 uA
XKR vcas vcas vr sp sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ tenth of a cascode, same density at 20 uA
XRBOT vr sp vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, ratio to XRTOP sets V_DS

* REGULATING TAILS
XT1 sq1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.6 ps=11.2 $ density of the vref replica, keeps pb near sum
XT2 sq2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.6 ps=11.2 $ as XT1

* TAIL LOOP COMPENSATION
* The pole at pb has to sit well below the one at S_Q, whose capacitance is mostly the loop devices'
* C_gs. The series resistor adds a zero near 330 MHz, which buys about 10 degrees at B = 30 uA.
XRZ1 pb1 zb1 vss sky130_fd_pr__res_high_po w=1 l=4.5 $ 1.85 kohm
XCZ1 zb1 vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 260 fF, 63 deg at fast_hot
XRZ2 pb2 zb2 vss sky130_fd_pr__res_high_po w=1 l=4.5 $ 1.85 kohm
XCZ2 zb2 vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 260 fF

* PAIR P SINK
XRSP sp vss vss sky130_fd_pr__res_high_po_2p85 l=21 $ 2.7 kohm, 0.22 to 0.25 V at 80 to 95 uA

.ends core
