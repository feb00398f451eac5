IMARC supply current in operation, trim searched by the deck, 1 MHz full-scale sine
.include searched.spice

.param fs=0.2 fin=1meg

* INPUT
* Lagging by 45 degrees puts the chop flips at 0.5 us + k us where sin^2 equals its mean, because
* the squared current lost at a flip grows with the input there.
bplus inp_source 0 v = 0.9 + 0.5 * fs * sin(6.283185307 * fin * time - 0.785398163)
bminus inn_source 0 v = 0.9 - 0.5 * fs * sin(6.283185307 * fin * time - 0.785398163)
rplus inp_source inp 100
rminus inn_source inn 100

.control
save i(vsupply)
* Steps up to 40 ns: at typical with the core extracted and the trim at code 127, the mean read 390.934 uA
* here and 390.944 uA at 20 ns. Above 40 ns the truncation error sets the step, so a larger cap runs
* no faster (4938 points at 40 ns, 5002 at 80 ns, which read 390.952 uA).
tran 40n 60u 0 40n
meas tran supply_current avg i(vsupply) from=40u to=60u
let idd_ua = -supply_current * 1e6
print idd_ua
.endc
.end
