.subckt bias vdd vss ibias vref vcp ib_vtoi ib_ota ib_zgen ib_dac ib_core

* INPUT DIODE AND SINKS
XN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2 $ 10 uA at 0.2 V overdrive, long for output resistance
XN1 ib_vtoi ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 5 uA copy, half a unit
XN2 ib_ota ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 5 uA copy, half a unit
XN3 ib_zgen ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2 $ 10 uA copy, 32 um^2
XN4 ib_dac ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2 $ 10 uA copy, 32 um^2
XN5 ib_core ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5.15 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2 $ 8 uA into the core's precise array
XN6 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2.5 uA for the cascode level

* CASCODE LEVEL
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA at high overdrive, leaves 0.35 V across the array

* VREF
* A replica of the core's regulating tail sets vref, so that sum tracks pb and the B and D devices keep equal drain bias over the corners.
XPV vref vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA, copy of XPB
XNV vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ current density of the core tail

* WIRE LOADS
* Estimated routing capacitance.
Cwvcp vcp vss 10f
Cwvref vref vss 10f
Cwcore ib_core vss 10f
.ends bias
