IMARC DC transfer with the chopper running for 300 us, against the two chop states' operating points
.include searched.spice

.param vdiff=0 vstart=0

* INPUT
vplus inp_source 0 dc {0.9 + vdiff / 2} pwl(0 {0.9 + vstart / 2} 10n {0.9 + vdiff / 2})
vminus inn_source 0 dc {0.9 - vdiff / 2} pwl(0 {0.9 - vstart / 2} 10n {0.9 - vdiff / 2})
rplus inp_source inp 100
rminus inn_source inn 100

* LONG WINDOWS
* The same transients as the mismatch bench's, read over 100 us windows from 100 us, which show
* whether its short windows had settled.
.control
set dc_tag = ""
set dc_stop = 300u
set dc_window = 100u
.endc
.include two_states.control
.end
