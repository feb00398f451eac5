Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan. Each finding below was worked through as a concrete case at the worst corner. A second review
of the plan added the cases D1 to D3, and the reviews of the chopped circuit added R11 to R20. R21
and R22 were found while the chopped circuit was built, by the contribution run and the bandwidth
bench, and the review of the chopped build with its core drawn added R24, R30 and R31 on the
benches themselves. R32 came from a power-up bench with the supply ramped. The table keeps what was found, what was changed, and which
bench or run now covers it. Rows in signoff/pending say where a covering run is not built yet or
still fails.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Calibration at an internal common mode: at slow_cold with the pins at 0.60 V and the gates
       calibrated at 0.55 V, every core position moves by about 50 nA, which costs 2.9 % FS at half
       scale and 5.5 % FS on the 30 % DC test.
     - serious
     - In calibration the follower gates move to the midpoint of a resistive divider across the pins,
       so they see the pins' own common mode and zero differential. The followers' bias sources are
       cascoded.
     - Rows common_mode (0.85 and 0.95 V) and common_mode_drift (50 mV either way after
       calibration) on the mismatch bench, at the three corners.
   * - R2
     - PMOS headroom at slow_cold: pfet_01v8 needs up to 1.15 V of V_SG there, so PMOS followers clip
       and a PMOS transconductor in zgen needs vavg near 0.1 V.
     - serious
     - NMOS followers (nfet_01v8_lvt) at a 0.9 V common mode; pfet_01v8_lvt in the zgen
       transconductor, the OTA input pair and the V-to-I sources.
     - The crossing runs of ``make crossings``, recorded in doc/recorded_runs.rst, and the own row
       saturation (saturation bench), which is missed at fast_hot (pending).
   * - R3
     - The zref pedestal and the zero-input state: zref = 10 % adds 1.47 % FS at 30 % DC, and with a
       negative trim residual the loop has no equilibrium at zero input, so vavg winds up.
     - serious
     - Every row runs at zref = 00. vavg is clamped just beyond zgen's cut-off.
     - Startup bench: from the operating point at zero input, which is the wound-up state, 50 us at
       zero input and then 10 % FS, with the searched code and one LSB either side.
   * - R4
     - Trim step against the DAC range: with one half feeding sum, half an LSB is 1.14 % FS at
       30 % DC, and the range covers only about 2.7 sigma of the loop's mismatch.
     - serious
     - Both halves feed sum. The mismatch bench prints each seed's code.
     - Mismatch row, 40 seeds at slow_cold, with each seed's trim code in its log.
   * - R5
     - A deck search that differs from the logic by one LSB moves every calibrated row by up to a
       whole limit, and a model that searches its own code cannot meet the agreement row.
     - serious
     - The calibration bench runs the logic and the deck's own search on the same circuit and corner
       and prints their difference. The model will take the transistors' code and residual.
     - Own rows calibration_code and calibration_code_seeds on the calibration bench; the model is
       pending.
   * - R6
     - The I_z copies: a ratio error between the I_z in C and the 2 I_z sunk from sum leaves an
       output offset of I_o delta / 2 that calibration cannot see.
     - serious
     - The C feeds and the sum sink come from one matched array in zgen.
     - Mismatch row; a readout of each copy's ratio over the seeds is pending.
   * - R7
     - The bandwidth allotment summed to 2.9 % at 10 MHz against the 2 % that 1 % of reading allows.
     - serious
     - Loop devices at L = 0.25 um; the V-to-I, position mirrors and core nodes sized for poles
       above 100 MHz.
     - Bandwidth row at the three corners.
   * - R8
     - The V-to-I's bias sources act as an input offset on a DC input; small sources give 2.3 mV,
       1.1 % FS sigma on the mismatch row.
     - serious
     - Cascoded pfet_01v8_lvt sources of 320 um^2 each, with about 0.34 V of overdrive.
     - Mismatch row. The input chopper now cancels the offset's cross term, and the contribution
       run puts the V-to-I's share of the zero at 0.01 uA sigma.
   * - R9
     - The OTA's offset and the decision window: comparing vavg with vref turns a 5 mV OTA offset
       into a false residual.
     - minor
     - The latch compares vavg with sum; 14 us of integration, 8.6 mV for half an LSB at slow_cold.
     - Calibration bench (R5).
   * - R10
     - The inversion coefficient of the loop devices is 0.17 to 0.21, not 0.1.
     - minor
     - Figure corrected; the squaring error stays near 0.05 % FS after the 20/80 line.
     - Linearity row at slow_cold.
   * - D1
     - The trim is set once at power-up, but the loop's threshold error scales as 1/T: a chip
       calibrated at -20 C and used at 85 C keeps 0.41 uA of residual, which zeroes inputs below
       29 % FS or reads 20 % FS as 35 %.
     - serious
     - Every I_o of the loop now comes from one precise array less copies of the same two shunt
       currents, so the code without mismatch stays within 128 +- 5 at the corners and at -20 and
       85 C. The DAC's reference does not yet follow the loop's 1/T law, so the datasheet asks for
       a new calibration after a large change of temperature.
     - Row trim_temperature (drift bench): search at -20 C, read at 85 C; open in signoff/pending.
   * - D2
     - The mismatch budget left out the position mirrors.
     - serious
     - The positions now take their signal through NMOS copies of the shunts under precise PMOS
       sources (R17). The contribution run gives the position sinks 0.36 uA sigma of the zero.
     - Mismatch row; open in signoff/pending.
   * - D3
     - zgen with G_z = 5 uS needs 1.4 V of vavg swing for full scale, more than a 1.62 V supply gives.
     - serious
     - G_z of 15 to 20 uS with a pfet_01v8_lvt transconductor, so full scale needs about 0.4 V.
     - Loop and function benches at the three corners.
   * - R11
     - One copy array cannot be both the precise balance (k needs units matched to about 0.2 %) and
       the fast position mirror (a 250 MHz pole).
     - serious
     - The positions take their signal through NMOS copies of the shunts. C and the reference come
       from a slow master cell whose gates never carry I_x.
     - Mismatch row and bandwidth row; contribution run in doc/recorded_runs.rst.
   * - R12
     - The zero-spread target against the bandwidth row: a bigger loop costs the 1 % point.
     - serious
     - The loop keeps 37.5 um^2 and the spread bound is 1.4 uA sigma, taken from the residuals of
       all 40 seeds.
     - Own row zero_spread (mismatch.zero_ua, sigma over 40 seeds at slow_cold); the bandwidth
       bench now steps to 80 MHz so that the 1 % point shows at every corner.
   * - R13
     - The chopper's flip loss moves the bandwidth figure with a phase nobody chose.
     - serious
     - Benches that chop take the chop edges from the 1 MHz reference's time base; the bandwidth
       bench keeps the flips on the reference's zero crossings.
     - Bandwidth row. The flip loss on its own is not a recorded run yet (pending).
   * - R14
     - A deck search two codes from the logic's fails the mismatch row on its own.
     - serious
     - The deck search replays the logic: the trial code switched through the kit cells at the
       reset edge, the latch strobed 15 clocks later, the decision read from dec, the chopper
       running.
     - Own rows calibration_code (three corners) and calibration_code_seeds (six seeds at
       slow_cold).
   * - R15
     - The loop's zero scales as 1/T while the trim current does not.
     - minor
     - A large change of temperature needs a new calibration through rst_n; the datasheet says so.
       A DAC reference that follows 1/T is later work.
     - Own row trim_temperature without mismatch. The six-seed cold-to-hot run is not recorded yet
       (pending).
   * - R16
     - A filtered gate for the precise array cancels much of the signal.
     - serious
     - C and the reference come only from the master cell, in which I_x cancels as a current.
     - Function and linearity rows at the three corners.
   * - R17
     - Shared fast PMOS diodes put the spread over its bound.
     - serious
     - No PMOS mirror in the signal path: each position is a precise PMOS source less an NMOS
       shunt copy.
     - Mismatch row; contribution run (the position sinks give 0.36 uA sigma).
   * - R18
     - A PMOS mirror in the signal path misses 10 MHz at fast_hot.
     - serious
     - As R17.
     - Bandwidth row.
   * - R19
     - NMOS sinks under PMOS sources at I_b = 20 uA break the supply limit.
     - serious
     - Shunts at 12 uA, one master cell mirrored into C and the reference.
     - Supply row (391 uA at a full-scale sine on the schematic at typical; the CI figure is in
       the README).
   * - R20
     - The two chains drift apart through output conductance between the corners.
     - serious
     - Every diode and copy of both chains is cascoded, and the master mirror runs at an overdrive
       that keeps the master cascodes saturated at fast_hot.
     - Own rows trim_centre, trim_centre_cold and trim_centre_hot: the code without mismatch within
       128 +- 8 at the three corners and at -20 and 85 C.
   * - R21
     - The master cell's ratio to the positions reaches the zero with a lever of 4 I_o (80 uA),
       because C1, C2 and the reference all scale with it. Its shunt copies are a few fingers of
       the fast shunt, so at slow_cold a master with one finger a side (I_P/4) gave 1.47 uA sigma
       on its own, and the whole zero 1.77 uA sigma.
     - serious
     - Two fingers a side (a master at I_P/2 and I_o/2), and larger precise units and master
       mirror, which brings the zero to 1.39 uA sigma. The master's sinks still give 1.04 uA of
       it. A further cut needs either larger shunt fingers, which slow the V-to-I, or a master
       taken from the follower's bias sources, which changes the plan and needs its review.
     - Contribution run (``make contribution``) and the own row zero_spread.
   * - R22
     - The shunt gate carries the shunt and every copy of it (two position sinks and two master
       fingers a side, 26 fingers of 4 x 1 um) at 12 uA. At fast_hot its transconductance falls
       with temperature, and one position sink's current loses 1.5 % at 10 MHz in an AC run; the
       bandwidth bench gives 5.27 MHz there and 8.99 MHz at typical. Less compensation takes the shunt loop's margin below
       55 deg at slow_cold, and smaller copies or fewer master fingers widen the zero spread
       (R21), while more shunt current breaks the supply limit (R19).
     - serious
     - Not fixed. The three rows meet at the shunt gate, so the plan needs a review: for example a
       master cell taken from the follower's bias sources (off the shunt gate), or a V-to-I whose
       shunt current does not also set I_o.
     - Bandwidth row (open in signoff/pending), zero_spread row, local phase margin and supply rows.

   * - R23
     - The DAC's fixed half-LSB offset is present during the search and in use alike. The search
       keeps a bit whenever the residual is not negative, so it ends with a residual between 0 and
       1 LSB whatever the offset is, and the offset only moves the code. The truncation is
       therefore not turned into a rounding, and the trim residual budget of +-0.5 LSB holds as
       0 to 1 LSB. Found in the real-number model's equations (a sweep of z0 over 12 values gave
       codes of floor(mid + k - 0.5) in every case). On the transistors, the residuals at the
       searched code of the 40 mismatch seeds at slow_cold (``bash .ci/run`` on commit e2fe2cb) lie between -0.009 and 0.043 uA
       (-0.3 to 1.6 LSB), which agrees with a residual of 0 to 1 LSB widened by the latch.
     - moderate
     - Not fixed. An offset applied during the search only (a half-LSB current switched by cal),
       or a final half-LSB step after the last decision, would centre the residual.
     - residual_ua of the mismatch bench over the 40 seeds.
   * - R24
     - The bandwidth bench read its 1 MHz reference at 36 to 44 us, before the averaging loop had
       settled at slow_cold (2.69 uA over 32 to 40 us, 3.13 uA over 56 to 64 us), so every step
       read about 6 % high and the bench gave 2.43 MHz. The reference's chop flips fell on zero
       crossings and every step's on peaks, so the flip loss counted as bandwidth too.
     - serious
     - Every 1 MHz bench lags its sine by 45 degrees, so the flips fall where sin^2 is its mean.
       The bandwidth bench keeps that phase at every whole-MHz step, reads its reference in two
       successive 2 us windows reached from below and two reached from above, and refuses a
       reference whose windows or approaches differ by more than 0.1 %. Each step lasts 18 us.
     - Bandwidth row at the three corners (tools/figures.py checks the windows), and the windows
       recorded at slow_cold in doc/recorded_runs.rst.
   * - R30
     - CI took 4,900 to 5,900 s on 8 cores, close to the 7,200 s at which a run is cut off.
     - moderate
     - Each bench saves only what it measures and takes the largest time step that a run at half
       the step confirms. The search's trials run with a 100 ns cap, the function bench ends at
       260 us, start-up records end at 400 us where the output has settled off the clamp, one
       search serves both common-mode drifts, and the codes at -20 and 85 C come from a
       search-only bench where the corner does not give them already. The start-up and
       calibration benches run their independent simulations side by side, and the own rows run
       longest first. Starting states written as initial conditions wait for R29.
     - The CI run's wall time and the bench times in the README: 1731 s on the clean-clone run of
       commit c09d336, against 8720 s on commit 9a2ca8b, most of it the machine's.
   * - R31
     - Two chop states' operating points combined as sqrt((I+^2 + I-^2)/2) overstate the output
       where one state sits on zgen's clamp. At slow_cold and 30 % FS DC four seeds had one state
       on the clamp, and seeds 11 and 37 were counted as misses at 2.84 and 3.90 % FS.
     - serious
     - The DC figures of the mismatch, common_mode_drift and drift benches come from the
       later of two 6 us windows of a chopped transient, which must agree with the earlier one
       within 0.1 % FS. The transient starts from the larger chop state held at the input where
       its output equals the mean that the two states predict. The combination is still printed.
     - Rows mismatch, dc_transfer, common_mode, common_mode_drift and trim_temperature, and the
       comparison of transient and combination in doc/recorded_runs.rst (seeds 11 and 37 read
       1.17 and 0.28 % FS from the transient).

   * - R32
     - After a 1 us supply ramp the trim DAC's bias took 35 us to settle and zgen kept stale
       charge; the first decision erred.
     - serious
     - Start-up circuit in the DAC; zgen held off without a hold current.
     - powerup_code and powerup_residual.
