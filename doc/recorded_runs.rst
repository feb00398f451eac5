Recorded runs outside CI
========================

Runs that are too long or too wide for CI are kept here with the command that made them. All
figures are from the schematic with estimated wire loads, on the tree of the commit named, unless
they say that the core was extracted.

Contribution to the zero spread
-------------------------------

``make contribution`` runs the same 40 mismatch seeds at slow_cold once with every block's
mismatch and once for each part with the mismatch of every other transistor removed (a very large
``mult``). Each run reads the residual into sum at code 128 and zero input, with sum held at vref
by an analysis probe, so the figure is the zero that the trim has to span (population sigma over
the seeds). The first column is commit ac30fe9. The second is commit 177cc75, with the larger
master mirror and PMOS units; that run was stopped by a time limit after the NMOS mirror, so its
last rows were not rerun.

.. list-table::
   :header-rows: 1

   * - Mismatch kept in
     - ac30fe9, sigma (uA)
     - 177cc75, sigma (uA)
   * - every block
     - 1.39
     - 1.38
   * - loop devices
     - 0.88
     - 0.88
   * - loop cascodes
     - 0.08
     - 0.08
   * - precise array, positions
     - 0.07
     - 0.07
   * - precise array, master unit
     - 0.22
     - 0.22
   * - position sinks
     - 0.36
     - 0.36
   * - master sinks (two shunt fingers a side)
     - 1.04
     - 1.04
   * - master NMOS mirror
     - 0.34
     - 0.16
   * - master PMOS mirror
     - 0.24
     - not rerun
   * - vtoi
     - 0.01
     - not rerun
   * - bias
     - 0.00
     - not rerun
   * - trimdac
     - 0.03
     - not rerun
   * - zgen, ota, integ, latch
     - 0.00
     - not rerun

The bound is 1.4 uA sigma. The master cell's sinks dominate, because the master's ratio to the
positions moves the zero with a lever of 4 I_o (design review R21). With one finger a side (the
first build of the master) they gave 1.47 uA and the whole zero 1.77 uA. The V-to-I no longer
counts, since its shunt errors are common to the copies of each shunt and the chopper removes
its offset's cross term.

Crossings of the ranges
-----------------------

These runs are of the first cut and have not been repeated on the chopped circuit. ``make
crossings`` now also runs the passive crossings from crossings/imarc_crossings.toml.

``make crossings`` on commit d856f50 runs the mismatch and stability benches (without mismatch
samples) with fast transistors at 85 C on the low supply, and with slow transistors at -20 C on the
high supply. Every row they carry was met:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 85 C
     - ss, 1.98 V, -20 C
   * - DC transfer error, 30 % against 100 % FS
     - 0.20 % FS
     - 0.56 % FS
   * - Same, worst common mode (0.85 or 0.95 V)
     - 0.40 % FS
     - 1.00 % FS
   * - Same, worst drift of 50 mV after calibration
     - 0.40 % FS
     - 0.95 % FS
   * - OTA phase margin
     - 73.8 deg
     - 81.3 deg
   * - Worst local loop (the V-to-I's shunt loop)
     - 55.4 deg
     - 61.7 deg

The crossing of the passives against the transistors (slow transistors with low-resistance
passives, and the reverse) was not run: it needs corners that the locked set does not have.

Calibration over mismatch seeds
-------------------------------

``signoff sim signoff/imarc.toml calibration --corner slow_cold --samples 6`` on commit d856f50.
The logic's code and the deck's own search agree within 3 LSB but not exactly, where the plan
asks for identical codes:

.. list-table::
   :header-rows: 1

   * - Seed
     - Logic
     - Deck search
     - Difference
   * - none
     - 131
     - 131
     - 0
   * - 1
     - 128
     - 125
     - 3
   * - 2
     - 151
     - 150
     - 1
   * - 3
     - 32
     - 30
     - 2
   * - 4
     - 53
     - 53
     - 0
   * - 5
     - 240
     - 239
     - 1
   * - 6
     - 173
     - 173
     - 0

The logic integrates after the previous decision's saturation, while each step of the deck's search
starts from a settled operating point, so the remaining difference is likely a recovery transient.
It is open in signoff/pending.

The chopper in DC transients
----------------------------

``make chopped`` (``signoff sim records/imarc_records.toml chopped --corner slow_cold --samples
3``) on the tree that became commit cff056c, with the extracted core (merged). After each seed's
search, the bench takes one operating point in each chop state at 100 and 30 % FS DC, as the mismatch bench
does, and then runs 300 us with the chopper running from the chop-high point, reading the mean
output over 100 to 200 us and over 200 to 300 us. The table gives the distance between the
transient's later mean and the two states' combined output, in % of the seed's own FS output.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - At 100 % FS
     - At 30 % FS
   * - 1
     - 186
     - 0.030 % FS
     - 0.100 % FS
   * - 2
     - 114
     - 0.016 % FS
     - 0.012 % FS
   * - 3
     - 185
     - 0.051 % FS
     - 0.023 % FS

All three seeds agree within 0.1 % FS (seed 1 at 30 % FS with 0.0997), and the two means of
each transient differ by at most 1.1e-4 % FS, so the runs had settled. The same bench at typical
without mismatch (``signoff sim records/imarc_records.toml chopped --corner typical --samples 0``
on the same tree) gives the flip loss on its own, since there is no offset for the
chopper to cancel: the chopped output reads 0.126 % FS below the operating points at 100 % FS DC
(6.9935 against 7.0022 uA) and 0.038 % FS below at 30 % FS. A DC input is the worst case for the
flips, which then all fall at full signal. A transient's own operating point takes the chop
source's value at time zero, which is low, so these runs started from the chop-low state, not from
the chop-high one that the bench's comment named then. The bench now starts them as the mismatch
bench does (below).

Chopped transients against the combination
------------------------------------------

Since commit 9a2ca8b the mismatch, common_mode_drift and drift benches read their DC figures from
chopped transients. After the two chop states' operating points, each level runs 24 us with the
chopper running. The transient starts from the larger state, which is never on the clamp, held at
the input where its output equals the chopped mean that the two states predict (the squared
output's odd term taken from the 100 % points, in proportion to the input), and the input steps to
its level at 10 ns. The figure is the mean over 18 to 24 us, and the mean over 12 to 18 us must
agree with it within 0.1 % FS. At 30 % FS and slow_cold the loop settles with a time constant of
8.5 to 9 us (1.9 us at 100 %). From this start the first chop period is 0.24 to 0.48 % FS off and
within 0.1 % FS by 8.5 to 14.5 us, and at 24 us the later window sits 0.024 to 0.055 % FS from the
long-run value, always on the side that the run started from. From the larger state at the full
input, the same seeds needed 40 to 42 us. A 40 ns step reads within 0.004 % FS of a 20 ns one on
seed 11.

The seeds whose one state sat on the clamp at 30 % FS in the CI run on commit 2651111, searched and
read at slow_cold by hand from the deck that ``signoff sim signoff/imarc.toml mismatch --corner
slow_cold --samples 1`` wrote, with the seed changed (core extracted). Seeds 6 and 22 ran to 40 us
and were read over the bench's windows afterwards. The ripple is peak to peak over the later
window, in % of the 30 % reading.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - 100 / 30 % FS, transient
     - Windows at 30 % FS
     - Error, transient
     - Error, combination
     - Ripple
   * - 11
     - 122
     - 6.2439 / 1.9465 uA
     - 1.9495, 1.9465 uA
     - 1.17 % FS
     - 2.84 % FS
     - 2.43 %
   * - 37
     - 143
     - 6.2524 / 1.8584 uA
     - 1.8601, 1.8584 uA
     - 0.28 % FS
     - 3.90 % FS
     - 3.82 %
   * - 6
     - 90
     - 6.1524 / 1.7435 uA
     - 1.7473, 1.7435 uA
     - 1.66 % FS
     - 0.76 % FS
     - 2.26 %
   * - 22
     - 133
     - 6.2597 / 1.8161 uA
     - 1.8179, 1.8161 uA
     - 0.99 % FS
     - 1.21 % FS
     - 2.93 %

The combination overstated seeds 11 and 37, which the transient puts within 2 % FS, and understated
seeds 6 and 22. Without mismatch the ripple is 0.045 to 0.058 %.

The same comparison over all 40 seeds comes from the mismatch bench of ``bash .ci/run`` on a fresh
clone of commit 9a2ca8b (core extracted), which prints both readings for every seed. The six seeds
with the largest odd term, taken as half the difference of the two states' squared outputs at
100 % FS in % of their mean:

.. list-table::
   :header-rows: 1

   * - Seed
     - Odd term
     - Error, transient
     - Error, combination
     - Ripple
     - Window change
   * - 37
     - -47.4 %
     - 0.28 % FS
     - 3.90 % FS
     - 3.82 %
     - 0.026 % FS
   * - 11
     - +39.6 %
     - 1.17 % FS
     - 2.84 % FS
     - 2.43 %
     - 0.049 % FS
   * - 22
     - -37.1 %
     - 0.99 % FS
     - 1.21 % FS
     - 2.93 %
     - 0.029 % FS
   * - 6
     - -31.2 %
     - 1.66 % FS
     - 0.76 % FS
     - 2.26 %
     - 0.061 % FS
   * - 12
     - -24.6 %
     - 1.20 % FS
     - 1.17 % FS
     - 1.76 %
     - 0.033 % FS
   * - 35
     - -23.8 %
     - 0.54 % FS
     - 0.45 % FS
     - 2.67 %
     - 0.008 % FS

The odd term's standard deviation over the 40 seeds is 16.8 %. The transients put 36 seeds within
2 % FS and the combination 34. Of the 36 seeds whose odd term is below 25 %, 35 agree within
0.1 % FS and the other within 0.11 % FS, while above it the two part by up to 3.6 % FS. The largest window change of the
40 seeds is 0.091 % FS, on seed 39, whose ripple of 4.57 % is the largest.

The bandwidth reference
-----------------------

The bandwidth bench reads its 1 MHz reference over two successive 2 us windows after the loop has
come up from zero input, and over two more after a 4 us stretch at FS has brought it back from
above. ``signoff sim signoff/imarc.toml bandwidth --corner slow_cold --samples 0`` on the working
tree that became commit 9a2ca8b (core extracted):

.. list-table::
   :header-rows: 1

   * - Approach
     - Window
     - Reading
     - Change from the window before
   * - from below
     - 66 to 68 us
     - 3.132874 uA
     -
   * - from below
     - 68 to 70 us
     - 3.133042 uA
     - +0.0054 %
   * - from above
     - 106 to 108 us
     - 3.134582 uA
     -
   * - from above
     - 108 to 110 us
     - 3.134138 uA
     - -0.0142 %

From above the reference reads 0.035 % over the reading from below (0.0057 % at typical, 0.0014 %
at fast_hot). At slow_cold the loop leaves the zero-input clamp after about 20 us and then settles
with a time constant near 4.5 us: in a 290 us exploratory run, two successive windows first agreed
within 0.1 % at 56 to 58 us while the reading was still 0.14 % below its final value, so the
windows at 66 to 70 us keep about 12 us of margin. Each step then lasts 18 us and is read over its
last chop period. With 14 us steps the readings still lacked about 5 % of the change since the
previous step, which put typical at 10.05 MHz, where the 18 us steps give 9.95 MHz.

Time steps
----------

Each bench's maximum time step was checked once against a run at half of it, by hand on a copy of
the deck that ``signoff sim`` wrote, with the trim held at the code named (core extracted, on the
working tree that became commit 9a2ca8b):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Step
     - At the step
     - At half the step
   * - search trial, slow_cold, code 128
     - 100 ns
     - 14 us integral 41.403 mV, residual 28.5 nA
     - 41.382 mV, 28.7 nA
   * - function, typical, code 128
     - 20 ns
     - 6.970846 uA, 0.2791 % FS
     - 6.970848 uA, 0.2886 % FS
   * - function, slow_cold, code 124
     - 20 ns
     - 6.317927 uA, 0.3001 % FS
     - 6.318163 uA, 0.2911 % FS
   * - calibration (logic), typical
     - 40 ns
     - code 128, cal_done at 148.51 us
     - the same
   * - linearity, typical, code 127
     - 40 ns
     - 0.4575 % FS
     - 0.4574 % FS
   * - linearity, slow_cold, code 124
     - 40 ns
     - 0.7565 % FS
     - 0.7563 % FS
   * - supply, typical, code 127
     - 40 ns
     - 390.934 uA
     - 390.944 uA
   * - bandwidth, slow_cold (14 us steps)
     - 5 ns
     - 1 % at 39.10 MHz
     - 39.25 MHz, no step more than 0.07 % apart
   * - DC transients, slow_cold, seed 11
     - 40 ns
     - 30 % FS error 1.17 % FS
     - within 0.004 % FS

A 40 ns step in the function bench read 6.3104 uA and 0.3294 % FS at slow_cold, 0.12 % of output
off the 20 ns run, so it was not taken. In the function bench the step barely changes the CPU time
(382 to 422 s at 10 to 40 ns), and its saving comes from the shorter record: at slow_cold,
successive 8 us windows of a 368 us run agreed within 0.0004 % from 23 us after cal_done, and
within 0.005 % FS from 36 us after the step to half scale, so the bench now reads FS at 180 to 200
us, steps to half scale at 200.125 us, reads it at 240 to 260 us and ends there.

Start-up at typical
-------------------

``signoff sim signoff/imarc.toml startup --corner typical`` on the working tree that became commit
9a2ca8b, before the bench's records could end early, so that all three ran to 1100 us (core
extracted), searched code 127:

.. list-table::
   :header-rows: 1

   * - Code
     - Output at 100, 200, 400 and 1100 us
     - Settling
   * - 126
     - 862.7, 922.1, 923.10, 923.10 nA
     - 45.8 us
   * - 127
     - 531.3, 736.4, 751.16, 751.20 nA
     - 95.5 us
   * - 128
     - 0.02, 0.02, 2.68, 530.05 nA
     - 704.5 us

One LSB above the searched code the residual at zero input is negative, the loop rests on zgen's
clamp, and the 10 % FS step leaves it there for about 350 us before it climbs. The start-up bench
therefore ends a record at 400 us only where the output moved less than 3.5 nA over its last 200
us and lies above 100 nA, and runs the others to 1100 us.

Calibration at -20 C, reading at 85 C, over six seeds
------------------------------------------------------

``make temperature`` (``signoff sim signoff/imarc.toml drift --corner slow_cold --samples 6``) on
the tree that became commit cff056c, with the extracted core (merged): each seed's trim is searched at
slow_cold's -20 C and kept, and the DC transfer is read at 85 C. The codes and zeros are those of
the same seeds in the mismatch bench of the CI run on commit 37c1086.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - Zero at code 128
     - Error at 85 C
   * - none
     - 125
     - -0.03 uA
     - 0.50 % FS
   * - 1
     - 186
     - 1.47 uA
     - 12.66 % FS
   * - 2
     - 114
     - -0.33 uA
     - 0.81 % FS
   * - 3
     - 185
     - 1.49 uA
     - 26.72 % FS
   * - 4
     - 255 (pinned)
     - 4.31 uA
     - 1.15 % FS
   * - 5
     - 122
     - -0.08 uA
     - 2.81 % FS
   * - 6
     - 90
     - -0.99 uA
     - 6.65 % FS

Without mismatch the trim holds over the range (0.50 % FS, row trim_temperature), but with
mismatch only two of six seeds stay within 2 % FS, and the three largest errors belong to the
three largest trims (seed 4 aside): the mismatch's zero moves with temperature, and the DAC's
current does not follow it. A large change of temperature therefore needs a new calibration through
rst_n (datasheet, Calibration); a DAC with the 1/T law of the zero is later work, listed in
signoff/pending. Seed 4 is pinned at code 255 already at -20 C, so its small error at 85 C says
nothing about the trim.

Power-up
--------

The power-up bench (tools/powerup.py) runs the whole circuit with its logic after a 1 us supply
ramp and from a settled start, side by side. These runs used ``signoff sim signoff/imarc.toml
powerup`` on the working tree named, the core extracted, the other blocks schematics.

.. list-table::
   :header-rows: 1

   * - Tree
     - typical
     - slow_cold
     - fast_hot
   * - b00d961 with the bench added (before the fix)
     - codes 128 and 128; the ramped run's vavg reached 8 mV, so no residual was read
     - codes 128 and 124; vavg reached 5 mV; vbp 1.599 V at release against 0.521 V
     - not run
   * - DAC start-up circuit with 48 detector units, zgen unchanged
     - codes 127 and 128, residual -0.92 LSB
     - codes 124 and 124, -0.48 LSB
     - codes 130 and 130, -1.03 LSB
   * - the same with zgen's ng pulled down in calibration, pg left alone
     - codes 127 and 128, -0.89 LSB
     - not run
     - codes 130 and 130, -0.98 LSB
   * - the same with pg lifted too
     - codes 127 and 127, +0.18 LSB
     - not run
     - codes 130 and 130, +0.17 LSB
   * - 40 detector units, zgen held off (as committed in c09d336)
     - codes 127 and 127, +0.19 LSB, vbn -0.12 mV at release
     - codes 124 and 124, +0.29 LSB, vbn -0.27 mV
     - codes 130 and 130, +0.15 LSB, vbn -0.07 mV

Codes are ramped and settled; the residual is the first window's mean, ramped less settled, in the
LSB that the settled run's second window gives. With both fixes in (48 detector units), the node voltages of the two
runs at typical, saved whole to 37 us, differ most in the integrator and the OTA before the first
reset (vavg by 0.88 V at 21 us, where the ramped run's integrator has not been reset since the
ramp), and vavg's difference forms within 1.5 us of the reset's opening (-6.4 mV by 24 us) and then
holds: what remains of the residual is the OTA's recovery from a different state, not the DAC,
whose vbn differs by 0.07 mV at 24 us.

The detector trips where 40 units on vbn sink more than the copy of I_ref. On the trim DAC and
the bias block alone after the same ramp (a deck outside the project, the kit's mismatch on, seeds
1 to 16 at each corner), st ended between 40 and 55 mV on all 48 runs, so the switches were off on
every seed.

A code step disturbs the same bias line. On the trim DAC and the bias block alone at slow_cold
without mismatch (a deck outside the project: operating point at code 128, step to 192 at 0.5 us,
pa1 and pa2 held at vdd - 0.5 V), vbn fell by 10.2 mV within 0.5 us and was still 0.15 mV low at
20 us, and pa1's current over a trial's window (1.5 to 15.5 us) averaged 61 nA off its value at
20 us; the DAC as it was on commit b00d961 gave 11.3 mV and 65 nA. In the CI run on commit c09d336
this step made the deck's search keep code 192 on seed 1 at slow_cold, where the residual at 192
is -0.085 uA (signoff/pending).

KLU and the default sparse solver gave the same figures to the digit on the loop, search and
saturation benches at fast_hot, and on the power-up bench's settled run at typical, which took
64 s against 77 s.

The drawn core
--------------

The core's own row runs the squaring bench on the extracted core alone at each corner
(``signoff run signoff/core.toml`` on the tree of commit 33fcd7d). Bench sources inject the copy
currents of a 50 % FS sine into the four positions and the matching I_z into C, and the RMS is
read from the change of the core's mean output current from its value at zero input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency for 1 % of reading
   * - typical
     - 42.45 MHz
   * - slow_cold
     - above 80 MHz (0.81 % at 80 MHz)
   * - fast_hot
     - 29.96 MHz

On the schematic, the same bench gave 164.5 MHz at typical, so the drawn wiring and junctions
take most of the core's speed. The supply bench at typical with Magic's finger-level extraction in
the whole circuit gave 391.0 uA and code 127, against 391.1 uA and code 127 on the schematic, and
took 1056 s against 226 s of wall time on one thread (signoff sim on the tree of commit 33fcd7d).

The merged extraction
---------------------

``make extract`` merges the 857 fingers of Magic's extraction into 62 transistors, each with m and
mult equal to its finger count (tools/merge_fingers.py), and the whole-circuit benches simulate
that netlist. The squaring bench at typical gave the same currents on both netlists to the seven
digits that ngspice prints (isum_0 6.0428549 uA, isum_80 7.120408 uA, f_1pct_mhz 42.4531), the
finger-level one in the CI run on commit 37c1086 and the merged one by ``signoff sim`` on the
working tree before that commit, whose merged netlist differed only in instance names and drain
order, through a configuration that names it under ``extracted`` (build/core_merged.toml, not kept).
The merged run took 5.4 minutes of wall time and the finger-level one 15.0, both on a loaded
machine. The supply bench at typical with the merged core in the whole circuit gave 390.99 uA
(signoff sim on the working tree before commit 37c1086, whose merged netlist then differed only in
instance names and drain order), against 391.0 uA with the finger-level extraction.

The model
---------

``make records`` ran on the model with the parameters that ``make model`` took from the
transistors at typical (the model bench, on the tree of commit a4d0d73: code 127, G_x 49.89 uS,
I_o 19.92 uA, V-to-I pole 53.4 MHz). Every figure in this section is the model's.

Linearity against the line through 20 and 80 %, 10 to 100 % of full scale, in % of full scale. The
crest factors follow Table I of the version I converter in "New Techniques for High-Frequency
RMS-to-DC Conversion Based on a Multifunctional V-to-I Convertor", measured there at a 100 Hz
repetition: DC, a sine, and unipolar pulses of 25, 10 and 4 % duty, here at a 1 us period. Full
scale is 141.4 mV RMS, or less where the peak would exceed I_o R_c (about 400 mV).

.. list-table::
   :header-rows: 1

   * - Crest factor
     - Full scale
     - Model, peak error
     - Table I, version I
   * - 1 (DC)
     - 141.4 mV
     - 0.23 % FS
     - 0.6 % FS
   * - 1.41 (sine)
     - 141.4 mV
     - 0.23 % FS
     - 0.2 % FS
   * - 2
     - 141.4 mV
     - 0.20 % FS
     - 0.2 % FS
   * - 3.16
     - 126.3 mV
     - 0.26 % FS
     - 0.7 % FS
   * - 5
     - 79.8 mV
     - 0.74 % FS
     - 1.0 % FS

A 2 ms record of Gaussian noise through a 5 MHz first-order filter, at 50 % FS, reads 4.85 % below
a sine of equal RMS. A first-order filter leaves a long tail of noise power, and behind it the
V-to-I's pole at 53 MHz keeps only f_V / (f_n + f_V) of that power, about 91.4 %, or 4.4 % less
RMS. Band-limited inputs with a steeper edge lose far less.

The model ran the function bench's 368 us record (calibration from power-up, then the FS and 50 %
FS sines) in 5.9 s of wall time, and the transistors at typical in 775 s (``signoff sim ...
function --corner typical`` on the tree of commit 07d9700, one ngspice thread, on a machine loaded
with other runs), so the model is about 130 times faster on that record. The model read 7.056 and
3.534 uA against the transistors' 6.981 and 3.470 uA, and both ended the search at code 127.
