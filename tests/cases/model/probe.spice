.subckt core vdd vss ctl_p ctl_n ib sum
m1 sum ctl_p vss vss nmos
.ends core

.subckt imarc_analog vdd vss inp inn iout ibias
xbias vdd vss ibias ib_core bias
xcore vdd vss ctl_p ctl_n
+ ib_core sum core
.ends imarc_analog
