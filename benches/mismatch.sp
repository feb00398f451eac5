IMARC DC transfer, trim searched by the deck, DC inputs at 100% and 30% of the full-scale RMS
.include searched.spice

.param vdiff=0 cm=0.9 drift=0 applied=0

* INPUT
* The common mode moves by drift only after the search, as a baseband output may after calibration.
vplus inp_source 0 {cm + applied * drift + vdiff / 2}
vminus inn_source 0 {cm + applied * drift - vdiff / 2}
rplus inp_source inp 100
rminus inn_source inn 100

.control
* The common mode's drift applies from here on, after the search.
alterparam applied = 1
.endc
.include two_states.control
.end
