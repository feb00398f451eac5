IMARC trim searched at the corner's temperature, then DC inputs at 100% and 30% FS RMS at 85 C
.include searched.spice

.param vdiff=0 vstart=0

* INPUT
vplus inp_source 0 dc {0.9 + vdiff / 2} pwl(0 {0.9 + vstart / 2} 10n {0.9 + vdiff / 2})
vminus inn_source 0 dc {0.9 - vdiff / 2} pwl(0 {0.9 - vstart / 2} 10n {0.9 - vdiff / 2})
rplus inp_source inp 100
rminus inn_source inn 100

* READING AT 85 C
* The search above ran at the corner's temperature. Every operating point and transient after it
* runs at 85 C, with the mismatch bench's windows.
.control
set dc_tag = ""
set dc_stop = 24u
set dc_window = 6u
set dc_temp = 85
.endc
.include two_states.control
.end
