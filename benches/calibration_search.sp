IMARC trim searched by the deck with a full-scale sine present
.include searched.spice

.param fs=0.2 fin=1meg

* INPUT
* Lagging by 45 degrees puts the chop flips at 0.5 us + k us where sin^2 equals its mean, so each flip
* loses what it loses on average for an input with no phase to the clock.
bplus inp_source 0 v = 0.9 + 0.5 * fs * sin(6.283185307 * fin * time - 0.785398163)
bminus inn_source 0 v = 0.9 - 0.5 * fs * sin(6.283185307 * fin * time - 0.785398163)
rplus inp_source inp 100
rminus inn_source inn 100
.end
