IMARC trim code searched by the deck, input at its common mode
.include searched.spice

* INPUT
vplus inp_source 0 0.9
vminus inn_source 0 0.9
rplus inp_source inp 100
rminus inn_source inn 100
.end
