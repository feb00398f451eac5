IMARC DC transfer, trim searched by the deck, DC inputs at 100% and 30% of the full-scale RMS
.include searched.spice

.param vdiff=0 vstart=0 cm=0.9

* INPUT
vplus inp_source 0 dc {cm + vdiff / 2} pwl(0 {cm + vstart / 2} 10n {cm + vdiff / 2})
vminus inn_source 0 dc {cm - vdiff / 2} pwl(0 {cm - vstart / 2} 10n {cm - vdiff / 2})
rplus inp_source inp 100
rminus inn_source inn 100

* READING WINDOWS
* 12 to 18 us and 18 to 24 us. At 30% FS and slow_cold the loop settles with a time constant near
* 8.5 us, so two 6 us windows that agree also bound what is left to settle.
.control
set dc_tag = ""
set dc_stop = 24u
set dc_window = 6u
.endc
.include two_states.control
.end
