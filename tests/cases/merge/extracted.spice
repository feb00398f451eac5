* a small extraction in Magic's form, written for the merge tests
.subckt pair vdd vss a b g y
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=8 w=4 l=1
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=10 as=1 ps=6 w=4 l=1
X2 b g vss vss sky130_fd_pr__nfet_01v8
+ ad=1 pd=6 as=2 ps=8 w=4 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0 ps=0 w=4 l=1
X5 a g y vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=6 w=4 l=1
X6 y g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=3 ps=10 w=4 l=1
X4 a net_r vdd sky130_fd_pr__res_high_po_0p35 l=12.5
Cw0 a vss 1.5e-15
.ends pair
