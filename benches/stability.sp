IMARC local loops and the OTA's own loop, trim searched by the deck, DC input
.include searched.spice

.param vdiff=0

* INPUT
* The ac runs take their operating point at the chop source's dc level, so the chopper is held
* high and each pin drives its own follower.
vplus inp_source 0 {0.9 + vdiff / 2}
vminus inn_source 0 {0.9 - vdiff / 2}
rplus inp_source inp 100
rminus inn_source inn 100
.end
