.subckt loop vdd vss pa1 pb1 pa2 pb2 c1 c2 sum sp sq1 sq2
* The wells' junctions to the deep n-well (CDWP, CDWQ1 and CDWQ2 of core.spice) stay one level
* above, on sp, sq1 and sq2: Magic extracts no such junction, and LVS takes no ideal capacitor.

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
XLA1 pa1 vcas da1 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ small for a fast drain node, L 0.25 for gain
XLA2 pa2 vcas da2 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLC1 c1 vcas dc1 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLC2 c2 vcas dc2 sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLB1 pb1 vcas db1 sq1 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLD1 sum vcas dd1 sq1 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLB2 pb2 vcas db2 sq2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1
XLD2 sum vcas dd2 sq2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4 $ as XLA1

* CASCODE GATE LINE
XRTOP vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=426 $ 425 kohm, 1.3 to 2.5 uA
XKR vcas vcas vr sp sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ tenth of a cascode, same density at 20 uA
XRBOT vr sp vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, ratio to XRTOP sets V_DS

* REGULATING TAILS
XT1 sq1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.6 ps=11.2 $ density of the vref replica, keeps pb near sum
XT2 sq2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.6 ps=11.2 $ as XT1

* TAIL LOOP COMPENSATION
XRZ1 pb1 zb1 vss sky130_fd_pr__res_high_po w=1 l=4.5 $ 1.85 kohm
XCZ1 zb1 vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 260 fF, 63 deg at fast_hot
XRZ2 pb2 zb2 vss sky130_fd_pr__res_high_po w=1 l=4.5 $ 1.85 kohm
XCZ2 zb2 vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 260 fF

* PAIR P SINK
XRSP sp vss vss sky130_fd_pr__res_high_po_2p85 l=21 $ 2.7 kohm, 0.22 to 0.25 V at 80 to 95 uA

* DUMMIES
* Off devices at both ends of each row, one finger of a loop device each, drawn for matching.
XDP sp sp sp sp sky130_fd_pr__nfet_01v8 w=15 l=0.25 nf=1 m=2 mult=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDQ1 sq1 sq1 sq1 sq1 sky130_fd_pr__nfet_01v8 w=15 l=0.25 nf=1 m=2 mult=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDQ2 sq2 sq2 sq2 sq2 sky130_fd_pr__nfet_01v8 w=15 l=0.25 nf=1 m=2 mult=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends loop
