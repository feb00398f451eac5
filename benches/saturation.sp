IMARC saturation margins in operation, trim code fixed, DC inputs at the common-mode extremes
.include searched.spice

.param cm=0.9 vdiff=0

* INPUT
vplus inp_source 0 {cm + vdiff / 2}
vminus inn_source 0 {cm - vdiff / 2}
rplus inp_source inp 100
rminus inn_source inn 100
.end
