.subckt trimdac vdd vss t7 t6 t5 t4 t3 t2 t1 t0 ib pa1 pa2

* BIAS INPUT
XPI ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=0.605 as=0.605 pd=4.48 ps=4.48 m=23 mult=23 $ 10 uA as 23 copies of XPC, low V_T keeps ib near 0.8 V at slow_cold
XPC vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 units, 32 um^2 for about 4 % sigma on the LSB

* NMOS REFERENCE
* XNV lifts the cascode gates above vbn by less than a cascode's V_GS, so the units keep about
* 0.3 V of V_DS and XKD just enough drain voltage to saturate in weak inversion.
XNV vcn vcn vbn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ level shift, wide so its V_GS stays below the cascodes'
XKD vbn vcn xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.076 pd=0.71 ps=0.89 m=8 mult=8 $ one copy per four units, as in the array
XND xd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.154 pd=1.29 ps=1.37 m=32 mult=32 $ 32 units, the reference of every bit

* PMOS REFERENCE
XNC xc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.154 pd=1.29 ps=1.37 m=32 mult=32 $ 32 units into XPD
XKC vbp vcn xc vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.076 pd=0.71 ps=0.89 m=8 mult=8 $ one copy per four units, as in the array
XPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=2.32 as=4.64 pd=16.29 ps=32.58 m=2 mult=2 $ 32 units as 2 copies of the source unit

* FIXED SOURCES
XPS1 pa1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=2.32 as=2.9 pd=16.29 ps=20.36 m=8 mult=8 $ 128 units, 512 um^2 for 0.7 % between the outputs
XPS2 pa2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=2.32 as=2.9 pd=16.29 ps=20.36 m=8 mult=8 $ 128 units, 512 um^2 for 0.7 % between the outputs

* BIT COMPLEMENTS
XIP7 t7_b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN7 t7_b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIP6 t6_b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN6 t6_b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIP5 t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN5 t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIP4 t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN4 t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIP3 t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN3 t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIP2 t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN2 t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIP1 t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN1 t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIP0 t0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XIN0 t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates

* SINK ARRAY, PA1
* A bit is one instance of m identical copies, with mult equal to m so that its mismatch draw
* shrinks with the copies. The kit's corner shift of V_T depends on each device's own w, so
* bits scaled by w or nf would lose their binary ratio at ss and ff.
XN1_7 s1_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.147 pd=1.29 ps=1.31 m=128 mult=128 $ 128 units of 1 x 12 um, 2.4 % sigma each
XK1_7 c1_7 vcn s1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.065 pd=0.71 ps=0.75 m=32 mult=32 $ one copy per four units
XS1_7 pa1 t7_b c1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN1_6 s1_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.15 pd=1.29 ps=1.33 m=64 mult=64 $ 64 units
XK1_6 c1_6 vcn s1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.069 pd=0.71 ps=0.8 m=16 mult=16 $ one copy per four units
XS1_6 pa1 t6_b c1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN1_5 s1_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.154 pd=1.29 ps=1.37 m=32 mult=32 $ 32 units
XK1_5 c1_5 vcn s1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.076 pd=0.71 ps=0.89 m=8 mult=8 $ one copy per four units
XS1_5 pa1 t5_b c1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN1_4 s1_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.163 pd=1.29 ps=1.45 m=16 mult=16 $ 16 units
XK1_4 c1_4 vcn s1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.091 pd=0.71 ps=1.06 m=4 mult=4 $ one copy per four units
XS1_4 pa1 t4_b c1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN1_3 s1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.181 pd=1.29 ps=1.61 m=8 mult=8 $ 8 units
XK1_3 c1_3 vcn s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2 $ one copy per four units
XS1_3 pa1 t3_b c1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN1_2 s1_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.217 pd=1.29 ps=1.94 m=4 mult=4 $ 4 units
XK1_2 c1_2 vcn s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one copy per four units
XS1_2 pa1 t2_b c1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN1_1 s1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58 m=2 mult=2 $ 2 units
XK1_1 c1_1 vcn s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one copy, low weight
XS1_1 pa1 t1_b c1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN1_0 s1_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
XK1_0 c1_0 vcn s1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one copy, low weight
XS1_0 pa1 t0_b c1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
* HALF UNIT, PA1
XH1_0 h1_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit as two units in series
XH1_1 s1_h vbn h1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper unit of the stack
XK1_h pa1 vcn s1_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cascode for the half unit

* SINK ARRAY, PA2
XN2_7 s2_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.147 pd=1.29 ps=1.31 m=128 mult=128 $ 128 units of 1 x 12 um, 2.4 % sigma each
XK2_7 c2_7 vcn s2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.065 pd=0.71 ps=0.75 m=32 mult=32 $ one copy per four units
XS2_7 pa2 t7_b c2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN2_6 s2_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.15 pd=1.29 ps=1.33 m=64 mult=64 $ 64 units
XK2_6 c2_6 vcn s2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.069 pd=0.71 ps=0.8 m=16 mult=16 $ one copy per four units
XS2_6 pa2 t6_b c2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN2_5 s2_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.154 pd=1.29 ps=1.37 m=32 mult=32 $ 32 units
XK2_5 c2_5 vcn s2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.076 pd=0.71 ps=0.89 m=8 mult=8 $ one copy per four units
XS2_5 pa2 t5_b c2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN2_4 s2_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.163 pd=1.29 ps=1.45 m=16 mult=16 $ 16 units
XK2_4 c2_4 vcn s2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.091 pd=0.71 ps=1.06 m=4 mult=4 $ one copy per four units
XS2_4 pa2 t4_b c2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN2_3 s2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.181 pd=1.29 ps=1.61 m=8 mult=8 $ 8 units
XK2_3 c2_3 vcn s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2 $ one copy per four units
XS2_3 pa2 t3_b c2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN2_2 s2_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.217 pd=1.29 ps=1.94 m=4 mult=4 $ 4 units
XK2_2 c2_2 vcn s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one copy per four units
XS2_2 pa2 t2_b c2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN2_1 s2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58 m=2 mult=2 $ 2 units
XK2_1 c2_1 vcn s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one copy, low weight
XS2_1 pa2 t1_b c2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
XN2_0 s2_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
XK2_0 c2_0 vcn s2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one copy, low weight
XS2_0 pa2 t0_b c2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, long for low leakage
* HALF UNIT, PA2
XH2_0 h2_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit as two units in series
XH2_1 s2_h vbn h2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper unit of the stack
XK2_h pa2 vcn s2_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cascode for the half unit

* START-UP
* After a fast supply ramp, ib/23 alone would take some 35 us to charge the array's gates on vbn,
* and vbp would then lag it. Until vbn is near its level, XSA draws less than XSP gives, so st is
* high: XSS feeds XSC's current into vbn and XSL pulls vbp down to where XPD conducts. Once vbn
* is within n U_T ln 1.25 (about 7 mV) of its level, XSA sinks more than XSP and st falls to some
* 50 mV, where XSS and XSL are off by half a volt; the last millivolts settle on I_ref.
XSP st ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XPC, I_ref into st
XSA st vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1 ad=0.145 as=0.154 pd=1.29 ps=1.37 m=40 mult=40 $ 40 units against XSP's 32: the 25 % is some nine sigma of the XSP-XPC pair in moderate inversion
XSC sc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ 8 I_ref, 3.5 uA charges vbn in about 3 us
XSS sc st vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, off with st low
XSL vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: 3 to 6 uA with st high, so XPS1 and XPS2 give four times that only while vbn charges

* WIRE LOADS
Cwst st vss 5f $ estimate
Cwvbn vbn vss 20f $ estimate
Cwvcn vcn vss 20f $ estimate
Cwvbp vbp vss 10f $ estimate
Cwt7 t7_b vss 5f $ estimate
Cwt6 t6_b vss 5f $ estimate
Cwt5 t5_b vss 5f $ estimate
Cwt4 t4_b vss 5f $ estimate
Cwt3 t3_b vss 5f $ estimate
Cwt2 t2_b vss 5f $ estimate
Cwt1 t1_b vss 5f $ estimate
Cwt0 t0_b vss 5f $ estimate
.ends trimdac
