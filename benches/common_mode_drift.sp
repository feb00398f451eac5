IMARC DC transfer after the input common mode drifts 50 mV down and up from its level at calibration
.include searched.spice

.param vdiff=0 vstart=0 drift=0

* INPUT
vplus inp_source 0 dc {0.9 + drift + vdiff / 2} pwl(0 {0.9 + drift + vstart / 2} 10n {0.9 + drift + vdiff / 2})
vminus inn_source 0 dc {0.9 + drift - vdiff / 2} pwl(0 {0.9 + drift - vstart / 2} 10n {0.9 + drift - vdiff / 2})
rplus inp_source inp 100
rminus inn_source inn 100

* DRIFTS AFTER THE SEARCH
* Both drifts are read after one search, as a baseband output's common mode may move after
* calibration. The windows are the mismatch bench's.
.control
set dc_stop = 24u
set dc_window = 6u
set dc_tag = "_down"
alterparam drift = -0.05
.endc
.include two_states.control
.control
set dc_tag = "_up"
alterparam drift = 0.05
.endc
.include two_states.control
.end
