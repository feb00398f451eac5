Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that now
stands. The figures come from schematic simulations at the corner named: a bench is named where one
of the project's benches made the figure, and the others come from small decks that exercised one
block on its own while it was designed, which are not kept in the project.

Kit and simulator
-----------------

Well diodes lose current
   The kit's p-well to deep n-well diode lost about 4.5 uA of KCL at 300 um^2 under 1.64 V of
   reverse bias at typical, and inside the core the tails no longer balanced B + D. The model's
   series resistance scales to almost nothing with area, which ngspice cannot resolve. Every
   p-well junction is now carried as an estimated linear capacitor to vdd, and the deep n-well
   to substrate diode, which only loads vdd, is left out.

Well diodes lose current on a current-fed node
   Put back on every isolated p-well of the chopped circuit, the pw2dn diode made the two shunts
   of the V-to-I carry 20.5 and 13.0 uA where both followers carried 11.9 uA, with no input. A
   diode whose two ends are held by voltage sources leaks about a picoampere, so the loss shows
   only where a current sets the node. The smallest deck that shows it, at typical with the
   kit's combined models::

      vdd vdd 0 1.8
      ib vdd x 12u
      xm x g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8
      vg g 0 0.62
      xd x vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=224 perim=60
      .op

   The NMOS then carries 15.99 uA of the 12 uA fed into x, and with a 50 fF capacitor in place
   of the diode it carries 12.00 uA. The model's series resistance is 900e-12 ohm per unit
   area, so the diode's inner node hangs on about 4e-12 ohm, and ngspice's voltage tolerance no
   longer holds KCL there. The junctions stay linear capacitors at the model's 0.25 fF/um^2, and
   the deep n-well to substrate junction is an estimated 0.1 fF/um^2 capacitor.

d_cosim runs one transient only
   A second ``tran`` or a ``reset`` in a deck with the Icarus co-simulation gives "mismatched
   XSPICE/co-simulator input counts" and the logic outputs stay unknown. Decks that hold the logic
   run one transient, and the calibration bench runs the logic and the deck's own search as two
   separate runs of one command.

A comparison in ngspice's control language is a redirection
   ``let bit = v(trim7) > 0.9`` wrote a file named ``0.9``. The control blocks now use ``gt`` or
   leave the arithmetic to the bench scripts.

V-to-I stage
------------

Shunt loop unstable
   With 2 um long followers the source node put a pole near 60 MHz and the shunt loop had a
   negative phase margin. The followers are 0.5 um long, and a 75 fF MIM capacitor on each follower
   drain sets the crossover below the follower pole.

Mirror ratio 13 % off
   The position mirrors' diode and outputs used different finger widths. Every unit now has the
   same finger width.

Shunt and copy in triode
   At the high-current, low-source end the shunt and its copy left saturation. Both were widened to
   3/1 units.

Diode cascode out of saturation
   The PMOS main devices now have the bias reference's overdrive and the cascodes are wider.

Averaging loop
--------------

OTA polarity
   With sum on the output side of the input pair the stage was non-inverting, and the integrator
   ran away. sum now drives the mirror-diode side of the pair.

zgen cut-off above the OTA's reach
   At fast_hot, with the transconductor's resistor to vdd alone, the cut-off sat near 1.94 V. A
   294 kohm resistor from the source to vss now pulls it down by 14 % of vdd.

Bias pins too low at slow_cold
   Stacked diodes put zgen's ib pin at 0.23 V and the OTA's at 0.40 V at slow_cold, where the bias
   block's sinks need room. One diode plus 20 kohm, and low-V_T mirrors, leave 0.69 and 0.84 V.

I_z copies off by 0.7 to 2 %
   The sum sink and the C feeds saw different drain voltages at low I_z. NMOS cascodes with their
   gates on sum and PMOS cascodes on the units' gate line bring the systematic ratio to about 0.2 %,
   and four times the unit area brings its mismatch from 0.7 % to 0.37 % sigma.

Reset too weak at slow_cold
   A regular nfet switch left 66 mV on C_avg after 1 us of reset. It is a low-V_T device now.

Latch resolved 1 mV the wrong way
   The SR latch loaded the two StrongARM outputs unequally, depending on its stored state.
   Inverters between the StrongARM and the SR latch cure it.

Hold currents 2.3 times high
   Narrow-width effects made the small I_h copies run far above their W/L ratio. They are sized
   from simulation.

Benches
-------

Linearity read low at 20 % FS
   The linearity bench stepped its amplitude up from 20 % FS at the start, so the 20 % point was
   measured while the loop was still climbing out of the zero-input clamp: 3.0 % FS at slow_cold.
   The bench now steps down from 100 % FS, and every level gets 50 us to settle: 0.58 % FS.

Bandwidth bench too slow for CI
   Five 40 us segments with a 1.25 ns step ran for more than half an hour. The segments are now
   20 us after a 40 us start at 1 MHz, with a 2.5 ns step.

Bandwidth bench read its reference too early
   The 1 MHz reference was read at 36 to 44 us, and at slow_cold the averaging loop had not yet
   settled from zero input (2.69 uA over 32 to 40 us, 3.13 uA over 56 to 64 us), so every step
   read about 6 % high and the bench gave 2.43 MHz. The reference's chop flips also fell on zero
   crossings and every step's on peaks, which counted the flip loss as bandwidth. The reference is
   now read in two windows from below and two from above, refused unless they agree within 0.1 %,
   and every segment keeps the flips on the input's 45 degree points (design review R24).

Chop states combined on the clamp
   The mismatch bench combined one operating point in each chop state as the RMS of the two. Where
   one state's own mean square is negative, its operating point sits on zgen's clamp and reads
   zero, while the running loop still averages the negative value, so the combination read high:
   seeds 11 and 37 at slow_cold were counted as misses at 2.84 and 3.90 % FS and read 1.17 and
   0.28 % FS from a chopped transient. The DC figures now come from chopped transients (R31).

Chopped transients started in the other chop state
   A transient's own operating point takes the chop source's value at time zero, not the dc value
   that an operating point of its own takes, so the chopped record bench started from chop low
   where its comment said high. The shared DC part now inverts the chop pulse where it must start
   high, and the flips stay at 0.5 us + k us.

A planted fault that the chopper cancels
   The planted fault that wires one row of the precise array to B1 instead of A1 was caught by
   the two chop states' combination, 14.19 to 16.24 % FS. Read from chopped transients, the same
   fault gives 0.09 % FS at fast_hot, and at typical and slow_cold its chop-rate ripple (18 % of
   the 30 % FS reading) keeps the two reading windows 0.16 and 0.20 % FS apart, so the bench
   refuses the reading, which is no catch (``signoff run signoff/imarc.toml --only faults`` on
   commit 9a2ca8b, core extracted). The imbalance between A1 and B1 acts as an input
   offset, whose cross term the chopper removes. The fault stays planted and listed as uncaught
   in signoff/pending, and a second DC fault, one of zgen's sum sinks with its degeneration
   resistor at half length, is caught by the trim_temperature row (3.11 % FS on a patched copy
   at slow_cold).

A record that looked settled on the clamp
   The start-up bench was first made to end a record at 400 us when the output had moved less than
   3.5 nA over the last 200 us. At typical, one LSB above the searched code, the output sat on
   zgen's clamp at 0.02 nA until about 400 us and settled at 704.5 us, so that rule would have
   ended the record early and reported a settling time of zero. A record now also needs an
   output above 100 nA to end early.

Chopped circuit
---------------

Master mirror out of saturation at fast_hot
   The first master mirror (nfet_01v8 W/L = 1, and pfet_01v8_lvt diode units at 256 um^2)
   gave C 0.8 % more I_o than the positions at fast_hot, a zero of 0.65 uA. Both stages sat at
   the edge of saturation: the NMOS pair at 0.21 V of V_DS and the low-V_T diode's cascode at
   0.12 V, since vcp is set for regular PMOS. The NMOS pair is now wide (W/L = 8) and the PMOS
   units regular pfet_01v8 at the precise array's overdrive, and the code without mismatch lies
   within 128 +- 5 at the three corners.

Supply above 400 uA
   The first cut of the new positions drew 405 uA at a full-scale sine. The OTA's and the
   V-to-I's reference diodes now run at 5 uA, vcp and vref at 2.5 uA, and the fold current of
   each shunt loop at 6.4 uA. The precise array's reference was also set for I_o = 20 uA rather
   than 21 uA. The whole circuit then draws 391 uA.

Master cascodes out of saturation at fast_hot
   With the master mirror at W/L = 8, mast sat too low for the master cell's cascodes, which
   follow the input, and at 0.95 V of common mode with a 112 mV input they lost 50 mV of
   saturation at fast_hot (saturation bench). Moving their gates to the input common mode fixed
   the margin but cost 3.9 % of gain at typical (6.74 uA at full scale): the two sides' V_DS
   errors then leave a term in mean(I_x^2), which calibration cannot see. The cascodes are
   follower replicas again, and the master mirror now runs at W/L = 2 (800 um^2) under cascodes
   four times wider, which lifts mast by about 60 mV. The least margin is 21 mV at fast_hot, and
   the full-scale output at code 128 is 6.98 uA at typical.

First decision of the logic off by two codes
   With rst_n released 2.2 us after the simulated power-up, the logic kept bit 7 at slow_cold
   without mismatch (code 128) where the deck's search found 126. The precise mirrors start from
   an operating point with the logic's outputs unknown and were still settling during the first
   integration. With rst_n released 20 us after power-up both give 126, so the benches hold
   rst_n low for 20 us, and the datasheet asks for that much after supply and bias are up.

Power-up
--------

The trim DAC's bias was still starting at the first decision
   After a 1 us supply ramp with no initial condition, the trim DAC's reference (ib/23, about
   0.43 uA) had to charge some 580 long sink units on vbn, and vbp lagged it: at rst_n release,
   20 us after the ramp, vbp still sat at 1.74 V at typical and 1.60 V at slow_cold against 0.80
   and 0.52 V settled. The first integration then saw a residual far from its settled value (vavg
   ran down to 5 mV), and the logic kept bit 7 and ended at 128 at slow_cold where a settled start
   gives 124 (power-up bench on the working tree before the fix). Every whole-circuit bench had
   started from an operating point with the supply already up, so none saw it, and the 20 us hold
   in "First decision of the logic off by two codes" came from such a run. The DAC now has a start-up circuit: a detector of 40 units on vbn
   against a copy of I_ref holds a switch open that feeds 8 I_ref into vbn and pulls vbp down,
   until vbn is within about 7 mV of its level. At rst_n release, 20 us after the ramp, vbn is
   then within 0.27 mV and vbp within 0.37 mV of their final values at every corner (power-up
   bench on the working tree with both fixes, signoff sim at the three corners).

zgen's mirrors kept their charge through the search
   With zref 00 nothing drives zgen's gate lines ng and pg during calibration, so they keep what
   they held before and leak it away over hundreds of microseconds. An operating point with the
   logic's outputs unknown leaves cal at half supply and zgen half on: at typical the settled
   start's ng sat at 0.28 V and pg at 1.44 V during the first integration, and zgen fed some
   20 nA into c1 and c2 and took some 10 nA from sum. The settled start then ended at 128 where
   the ramped one ended at 127, and the two first windows differed by 0.9 LSB (power-up bench at
   typical with the DAC's start-up circuit in, before this fix). A recalibration through rst_n
   starts the same way, from zgen in operation. zgen now pulls hs, and through xsc ng, to vss and
   lifts pg to vdd during calibration when no hold current is selected, and both starts end at
   127 at typical.

The start-up detector failed the saturation row
   With the start-up circuit in, the saturation bench read -14.7 mV at fast_hot on XSA, the
   detector, which sinks I_ref in triode once vbn is up, as it must to hold st low (signoff sim,
   saturation bench, on the working tree before commit c09d336). tools/saturation.py now lists the
   start-up devices and zgen's new gates with the other switches and logic that it leaves out, and
   the least margin is 20.7 mV at fast_hot again.

Layout
------

A layout script drew over its own earlier result
   The second run of layout/core.tcl showed metal1 spacing and metal3 area errors at a via stack
   that the script no longer drew. Magic's ``load`` had read the core.mag saved by the first run,
   and the new shapes went on top of the old ones. Every script now empties its cell's folder in
   build/layout before it draws.

Magic exits with 0 when a script fails
   A Tcl error in layout/core.tcl stopped the script before it wrote the GDS, and Magic still
   returned 0. A cell whose DRC is clean now leaves CELL.clean beside its GDS, and make checks for
   that file after each script.

Via stacks below the metal3 minimum area
   A via2 and a via3 on one spot leave 0.12 um^2 of metal3, under the 0.24 um^2 minimum. Each
   landing on the loop's metal2 now carries a 0.6 um square of metal3.

Extracted core
--------------

Magic's finger-level netlist made whole-circuit benches five times slower
   Magic extracts every finger of a drawn transistor as a device of its own, 894 instances in
   the core against 62 in its schematic, and the supply bench at typical took 1056 s against 226 s
   on the schematic (signoff sim on the tree of commit 33fcd7d). ``make extract`` now merges the
   fingers that share model, size and nets into one instance with m and mult equal to their
   count (tools/merge_fingers.py), which keeps each finger's width for the kit's size terms and
   the mismatch of the whole transistor; imarc.toml simulates that netlist under ``extracted``,
   and signoff matches it against the core's schematic before every run.

A schematic-only fault no longer reached the simulated core
   With the extracted core in the whole-circuit benches, the planted fault that put B1's body
   on vss in spice/core.spice left the drawn core unchanged. signoff then refused the extracted
   netlist as no extraction of the patched cell, so no row was measured, and a row that is not
   measured is no catch. That slip is now planted in signoff/core.toml, where LVS catches it, and
   the whole-circuit fault is one drawn and entered alike (an array row wired to B1 instead of A1,
   rebuilt by ``make extract``), caught by dc_transfer: 14.3 % FS at typical on a patched copy
   (signoff sim, mismatch bench, no mismatch).

The merged netlist put some drains and sources the other way round
   The first merged netlist wrote each transistor's two diffusion nets in alphabetical order.
   ngspice does not mind, but the saturation bench reads V_DS in the netlist's order, and at
   typical it reported -460.8 mV on the loop cascode XLA1, whose drain pa1 sorts after its source
   da1 (signoff sim on the working tree before commit 37c1086). Each merged transistor now takes the
   drain of its schematic twin, and the least margin at typical became 58.1 mV (on the master
   mirror's XMC); a unit test holds the order.
