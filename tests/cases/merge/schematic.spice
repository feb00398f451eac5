* the schematic of the merge tests' small extraction
.subckt pair vdd vss a b g y
XMA a g vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
XMB b g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMC y g a vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
XR a vdd vss sky130_fd_pr__res_high_po_0p35 l=12.5
.ends pair
