IMARC true-RMS detector
=======================

IMARC turns a differential input of up to 200 mV peak into a DC current proportional to the input's
RMS value (the RMS over R_c = 20 kohm, 7.071 uA at a full-scale sine at typical). It is built for
the baseband AGC loop of a receiver with channels up to 10 MHz wide, on SKY130 at 1.62 to 1.98 V and
-20 to 85 C. The converter computes the mean square implicitly: a balanced V-to-I stage with R_c =
20 kohm drives a doubled translinear loop of subthreshold nfet_01v8 devices, and an integrating OTA
adjusts the output current I_z until the loop's residual averages to zero, so that I_z =
sqrt(mean(I_x^2)). There is no rectifier in the signal path.

Every I_o of the loop is a precise PMOS source less an NMOS copy of the V-to-I's shunt currents,
and C and the 2 I_o reference come from a master cell of the same structure in which I_x cancels
as a current. An input chopper swaps the follower gates on every rising clock edge, so the cross
term of the V-to-I's offset averages out on C_avg.

At power-up the input is disconnected and the loop's zero is trimmed by an 8-bit current DAC. The
search takes 129 cycles of a 1 MHz clock after the rising edge of rst_n, and cal_done then goes
high. rst_n must stay low for at least 20 us after the supply and ibias are up. After a supply
ramp of 1 us, a start-up circuit has the trim DAC's bias within 0.4 mV of its level by then, and
the search ends at the code that it finds from a settled start, at the three corners (power-up
bench, the CI run named in the README). The output is valid once the averaging
loop has settled, within 1 ms of a step from zero input.

Every figure below is from the schematic with estimated wire loads unless it says extracted. The
figures of the chopped circuit come from the CI run named in the README (``bash .ci/run`` on a
fresh clone) where the table says so; the others are from the first cut and will be redrawn from
the next run. The core is drawn, and its own bandwidth is taken on its extracted netlist. The
whole-circuit benches now simulate the extracted core as well (its fingers merged, ``make
extract``), with the other blocks, which are not drawn yet, as schematics; figures from such runs
say so.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input common mode
     - 0.85
     - 0.9
     - 0.95
     - V
   * - Differential input, full scale
     -
     -
     - 200
     - mV peak
   * - Bias current into ibias
     -
     - 10
     -
     - uA
   * - Calibration clock
     -
     - 1
     -
     - MHz
   * - iout compliance
     - 0
     -
     - 1.0
     - V

Characteristics
---------------

Figures of the chopped circuit with the core extracted (its fingers merged) and the other blocks
as schematics, from ``bash .ci/run`` on a fresh clone of commit c09d336 (the run named in the
README), unless the row names another run. Sines at 1 MHz have the chop flips on their 45 degree
points, and DC figures come from chopped transients. The gain is set by R_c, a res_high_po
resistor, so the output at a given input follows that resistor's process spread.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
   * - Output at full scale
     - 1 MHz sine, typical, calibrated by the logic
     - 6.99 uA (1.13 % below 7.071 uA)
   * - Output at full scale, slow_cold and fast_hot
     - 1 MHz sine, calibrated by the logic
     - 6.32 uA at slow_cold (10.65 % below 7.071 uA), 7.87 uA at fast_hot (11.24 % above)
   * - Half scale against full scale
     - 1 MHz sines
     - 0.31 % FS worst (fast_hot)
   * - Linearity, 20 to 100 % FS
     - against the line through 20 and 80 %
     - 0.49 % FS worst (slow_cold)
   * - Frequency for 1 % error
     - 50 % FS sine
     - 9.95 MHz at typical, 7.33 MHz at fast_hot (both below the specification's 10 MHz),
       38.76 MHz at slow_cold
   * - Calibration time
     - 1 MHz clock, rst_n released 20 us after power-up
     - 128.3 cycles from reset release
   * - Mismatch, 30 % FS DC within 2 % FS
     - 40 seeds, slow_cold
     - 37 of 40 (the specification asks for 38), one code at 255
   * - Zero at the core output before trim
     - 40 seeds, slow_cold
     - 1.61 uA sigma against the DAC's +-3.5 uA
   * - Chop-rate ripple of a DC output
     - 30 % FS DC, slow_cold, peak to peak in % of the reading
     - 1.9 % RMS over 40 seeds, so about 3.8 % for a part with a 2 sigma odd term; 4.6 % on the
       largest seed, 0.04 % without mismatch
   * - Supply current
     - full-scale sine, typical
     - 391.4 uA
   * - Crest factor 3.16 against a sine of equal RMS
     - 50 % FS, 10 % duty pulses at 1 us (model)
     - 1.28 % FS worst (fast_hot), 0.87 % FS at typical
   * - Linearity at crest factors 1 to 5
     - 10 to 100 % FS, line through 20 and 80 % (model)
     - 0.20 to 0.74 % FS, the largest at crest factor 5 (doc/recorded_runs.rst)

Curves
------

.. figure:: plots/transfer.png

   Output current against the amplitude of a 1 MHz sine at the three corners.

.. figure:: plots/frequency.png

   Change of the output at 50 % FS against frequency, from its 1 MHz value.

Both plots are written by ``tools/plots.py`` (``make plots``) from the logs of the CI run on commit
c09d336 (core extracted), which each plot names. The 1 MHz point of the frequency plot is the
bench's settled reference.

.. figure:: plots/core_layout.png

   The core as drawn (``make layout``, 354 x 350 um; the plot is written by ``make plots``). The
   precise PMOS array is at the top, with its diode in the middle row, the NMOS sinks with their
   six cascode wells below it, the loop below them, and the master mirror on the right. The core
   alone holds 1 % of reading at 50 % FS up to 29.96 MHz at fast_hot, 42.45 MHz at typical and
   beyond 80 MHz at slow_cold (extracted, the CI run on commit c09d336).

Model
-----

model/imarc.sv is a real-number model of the whole IP for chip simulations, in Icarus and
Verilator. It instantiates the calibration RTL unchanged and follows the circuit one block at a
time:

- the chopper's sign c follows the RTL's chop output;
- the V-to-I gives I_x = c G_x v_d + I_os through its pole, with v_d = 0 while cal is high, and
  clipped at +-I_o, where the positions run out of current;
- the core gives the residual 2 (I_x^2 - I_z^2) + z_0 - t(code) in squared-current units, which
  reaches sum divided by I_o + I_z through the core's pole;
- C_avg integrates that current, and zgen turns vavg into I_z = G_z (V_cut - vavg), zero beyond
  the cut-off, with vavg held at its clamp;
- during calibration I_z is held at the zref current, and the latch decides on the sign of the
  integrated residual at the strobe;
- iout = I_z.

Its parameters come from a file, ``+imarc_params=PATH``, which the model bench writes from block
simulations of the transistors at a corner, with the transistors' own trim code and their residual
at that code. ``make model`` leaves the typical file in build/model. The model's port list, the
simulator commands and the flags Verilator needs are in the README. On the function bench's 368 us
record the model ran about 130 times faster than the transistors.

Known limits
------------

- clk must keep running in operation. If it stops, the chopper rests in one state and the cross
  term of the V-to-I's offset comes back on a DC input.
- An input with a component at an odd harmonic of the chop frequency (500 kHz) correlates with the
  chopping, and its cross term does not average out. A tone exactly at 500 kHz keeps up to 2/pi of
  the unchopped cross term, and a tone 1 kHz away makes the output wobble at 1 kHz.
- The trim is set once, and the DAC's current does not follow the loop's 1/T law. A large change
  of temperature after calibration needs a new calibration through rst_n. Without mismatch, a trim
  searched at -20 C and read at 85 C leaves 0.50 % FS at a 30 % FS input, but on six mismatch
  seeds it leaves 0.81 to 26.72 % FS, within 2 % FS on two only (drift bench, slow_cold, extracted
  core, make temperature on the tree of commit cff056c; doc/recorded_runs.rst).
- A DC input leaves a ripple at the chop rate, because the offset's cross term changes sign with
  every flip and the loop only averages it. At 30 % FS and slow_cold it is 0.04 % of the reading
  peak to peak without mismatch and 1.9 % RMS over 40 mismatch seeds, so about 3.8 % for a part
  whose odd term is 2 sigma, with 4.6 % on the largest of the 40 (mismatch bench, the CI run on
  commit c09d336, extracted core).
- zref other than 00 leaves a pedestal: the output follows sqrt(mean(I_x^2) + I_h^2).
- The search leaves a residual of 0 to 1 LSB at the core output (design review R23), and the loop
  takes its root: at zero input the output can rest at up to about 0.5 uA (7 % FS) at zref 00, and
  readings below about 10 % FS carry that term (model equations, with I_o = 20 uA and 27 nA per
  LSB).
- The mismatch yield and the bandwidth are below the specification's; see signoff/pending.
