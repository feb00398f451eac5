Recorded runs outside CI
========================

Runs that are too long or too wide for CI are kept here with the command that made them. All
figures are from the schematic with estimated wire loads, on the tree of the commit named.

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
take most of the core's speed. The supply bench at typical with the extracted core in the whole
circuit gave 391.0 uA and code 127, against 391.1 uA and code 127 on the schematic, and took
1056 s against 226 s of wall time on one thread, which is why the whole-circuit benches keep the schematic.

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
