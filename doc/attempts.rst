Attempts at unmet rows
======================

Each row of the specification that is still missed keeps its attempts here: what was changed, the
figure it gave, and the run that gave it. All figures are from the schematic with estimated wire
loads, unless they say that the core was extracted.

Mismatch (at least 38 of 40 seeds within 2 % FS at slow_cold)
--------------------------------------------------------------

1. First cut of every block, cascoded core. ``signoff run signoff/imarc.toml`` on the integration
   tree: 4 of 40 seeds within 2 % FS (share 0.10). Ten seeds saturate the trim code at 0 or 255, so
   the zero spreads well beyond the DAC's +-3.5 uA. The seeds that do not saturate still miss by 2 to
   7 % FS, which points at the V-to-I's input offset, whose cross term a DC input keeps.
2. Folded V-to-I stage with larger bias sources and followers (input offset 3.7 mV sigma at
   slow_cold, from the block's own 20-seed run). ``signoff run signoff/imarc.toml``: 25 of 40 seeds
   within 2 % FS (share 0.625). The next attempt is to cancel the offset's cross term rather than
   to shrink it, for example by swapping the input polarity at half the clock rate, which needs a
   review of the architecture first.
3. Chopped circuit: input chopper, every I_o from the precise array less NMOS copies of the shunts,
   a master cell at I_P/2 with two shunt fingers a side, and the deck's search replaying the logic.
   The contribution run (doc/recorded_runs.rst) puts the zero at 1.38 uA sigma, with the master
   cell's shunt fingers giving 1.04 uA of it. the mismatch runs of ``bash .ci/run`` on commit 177cc75 (a run stopped before its end for time): 36 of 40 seeds
   within 2 % FS (share 0.90), no code pinned, and the zero's spread over the seeds 1.39 uA. The
   four misses (2.0 to 3.4 % FS) are the seeds with the largest trims (codes 224, 231, 240 and 53),
   so an error grows with the trim current, which the next attempt must find. An earlier run on
   commit 1d9279f gave 39 of 40, with the master cascodes on the input common mode; that variant
   lost 3.9 % of gain at typical and was dropped.

The same circuit with the extracted core (its fingers merged) in the mismatch runs of ``bash
.ci/run`` on a fresh clone of commit 37c1086 (a run stopped for time after them): 34 of 40 seeds
within 2 % FS (share 0.85), one code pinned at 255 (seed 4, zero 4.31 uA), and the zero's spread 1.6
uA sigma, over the 1.4 uA bound of the own row zero_spread. This is no new attempt: the merged
netlist lists the transistors in another order, so each seed draws other values (the zeros of the
same seeds on the schematic, in a signoff run of commit 4a696c7, and on the extraction correlate at
0.04), and the two runs are two samples of one circuit.

With the DC figures read from chopped transients (design review R31), ``bash .ci/run`` on a fresh
clone of commit 9a2ca8b gives 36 of 40 on the same circuit and seeds: seeds 11 and 37, which the two
chop states' combination had counted as misses, read 1.17 and 0.28 % FS. The four misses left are
seed 4, pinned at code 255 (24.41 % FS), and seeds 31, 30 and 28 at 5.52, 2.64 and 2.03 % FS, whose
searches ended at residuals of -2.0, +1.35 and +0.24 LSB. This is a corrected bench, not a new
attempt on the circuit.

``bash .ci/run`` on a fresh clone of commit c09d336 gives 37 of 40. That commit added the trim DAC's
start-up circuit and zgen's switches for the power-up issue, which changes every seed's draws, so
this is another sample of the circuit, not a new attempt. The misses are seed 4, pinned at code 255
(23.77 % FS), seed 1 at 5.99 % FS, whose search kept code 192 after a trial that a code step
disturbed (signoff/pending, doc/recorded_runs.rst, Power-up), and seed 30 at 2.02 % FS.

Trim against temperature (own row, at most 2 % FS)
--------------------------------------------------

1. First cut. ``signoff sim signoff/imarc.toml drift --corner slow_cold``, no mismatch: 8.43 % FS.
   The trim code found at -20 C is 108, and the output at a 30 % FS input reads 2.37 uA at 85 C
   against 1.85 uA expected.
2. Folded V-to-I stage. ``signoff run signoff/imarc.toml``: 30.0 % FS, the 30 % input reads zero at
   85 C, so the zero moved the other way and into the dead zone. The systematic offsets must be
   removed first, so that the trim only cancels mismatch.
3. Chopped circuit. ``signoff sim signoff/imarc.toml drift --corner slow_cold``: 2.16 % FS with the
   master cascodes on the follower gates, and 1.58 % FS (met) once they sit on the input common
   mode. The code without mismatch moves by about one LSB from -20 to 85 C.

Bandwidth (at least 10 MHz at every corner)
-------------------------------------------

The first cut met the row (20 MHz or more, the bench's last step). The chopped circuit misses it at
fast_hot.

1. Chopped circuit as built, comp network of the shunt loops unchanged (140 fF and 3.9 kohm).
   ``signoff sim signoff/imarc.toml bandwidth --corner fast_hot``: 5.27 MHz, and 8.99 MHz at
   typical. The bench now steps from 1 to 80 MHz in 10 MHz steps with the chop flips on the
   1 MHz reference's zero crossings. An
   AC run of one position sink's current at fast_hot loses 1.5 % at 10 MHz. The shunt gate now
   carries the shunt, two position sinks and two master fingers a side (26 fingers of 4 x 1 um)
   at 12 uA, where the first cut had 96 um^2 at 19.6 uA.
2. Comp capacitor of the shunt loops cut to 6 x 6 um. The AC run at fast_hot loses 1.1 % at
   10 MHz, and ``signoff sim ... stability`` gives a shunt loop margin of 53.9 deg at slow_cold,
   below the 55 deg row, so the change was not kept. Moving the fold current from 6.4 to 12.8 uA
   left the AC loss unchanged, so the top node is not the limit.
3. Every finger on the shunt gate at half the length (4 x 0.5 um: the shunts, the position sinks
   and the master fingers), comp network unchanged. The AC run of a position sink loses 0.08 % at
   10 MHz at fast_hot and peaks by 0.47 % at slow_cold, but the zero spread on ``python3
   tools/contribution.py slow_cold`` grows to 1.91 uA sigma against the 1.4 uA bound, so the change
   was not kept.

The shunt gate's capacitance is set by the copies' area, which the zero spread needs, and its
transconductance by I_b, which the supply limit holds near 12 uA. The three rows cannot all be
met with the copies on the shunt gate (design review R22).

The bench itself was then corrected (design review R24): the reference is read once settled, from
below and from above, and every step keeps the chop flips on the input's 45 degree points. On the
same circuit, ``bash .ci/run`` on a fresh clone of commit 9a2ca8b (core extracted) gives 9.95 MHz
at typical, 7.34 MHz at fast_hot and 38.76 MHz at slow_cold, where the old bench gave 9.34, 5.37
and 2.43 MHz. The slow_cold figure was the bench's, and typical and fast_hot still miss by the
shunt gate's pole. This is no new attempt on the circuit.

Model agreement (at most 1 % FS, DC transfer from 10 to 100 % FS)
-----------------------------------------------------------------

The model takes the transistors' searched code and their residual at that code (R5), and the row
compares both DC transfers at that code. The 10 % FS point decides, because one LSB of zero moves
it by about 2.4 % FS. Typical and fast_hot meet the row in every attempt; slow_cold does not.

1. z0 from the search's own residual reading (2 us from 1.75 us after the reset opens), trim term
   proportional to I_o + I_z. ``signoff sim ... model agreement --corner slow_cold``: 2.83 % FS,
   codes 125 and 125; 0.55 % FS at typical and 0.37 % FS at fast_hot.
2. z0 from a 10 us reading at the searched code (3.75 to 13.75 us). At slow_cold that reading sits
   1.7 LSB below the 2 us one, and the model's own search then ended one code lower (124): 3.06 %
   FS. Not kept.
3. Trim term independent of I_z (the trim current into the A positions enters each half's product
   as t I_o after the chopper), z0 as in 1. slow_cold: 2.59 % FS, codes 125 and 125, the model at
   0.743 uA and the transistors at 0.560 uA at 10 % FS.

The transistors' own operating points at slow_cold move with what ran before them in the session:
at code 125 without the search before them they give 0.206 uA at 10 % FS and 6.271 uA at 100 %,
with sum at 0.8131 V, and after the search 0.560 uA, 6.298 uA and 0.8194 V. The cause is not found.
The mismatch bench reads its operating points after the same search, so it may carry the same
effect.
