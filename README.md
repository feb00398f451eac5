# IMARC

IMARC is a true-RMS detector IP for SkyWater SKY130, the baseband AGC detector of a wireless receiver
with channels up to 10 MHz wide. It turns a differential input of up to 200 mV peak into a DC output
current proportional to the input's RMS value (the RMS over R_c = 20 kohm, 7.071 uA at a full-scale
sine at typical) without a rectifier. A balanced V-to-I stage feeds a doubled translinear loop of
subthreshold nfet_01v8 devices in isolated p-wells, and an integrating OTA closes the loop so that the
output current is the root of the mean square.
Every I_o of the loop is a precise PMOS source less an NMOS copy of the V-to-I's shunt currents, so
they all follow one geometric ratio. An input chopper swaps the two follower gates on every clock,
which cancels the cross term of the V-to-I's offset. At power-up a successive-approximation search
in SystemVerilog trims the loop's zero through an 8-bit current DAC. The principle is version I of Wassenaar et al., "New Techniques for High-Frequency
RMS-to-DC Conversion Based on a Multifunctional V-to-I Convertor" (IEEE JSSC, 1988), Section III-A.

```
  inp ─┐            ctl_p ctl_n                             c1 c2 (I_o + I_z)
  inn ─┴─ vtoi ──────────► core (A·B = C·D, x2) ◄──────────────┐
          (R_c 20 kohm,      │ precise array less shunt copies │
           divider in cal,   │ master cell for C and 2 I_o     │
           chopper)          ▼ D drains                        │
                      sum ◄── 2 I_o (master mirror)            │
                       │  └──► 2 I_z sunk (zgen)               │
               integ (C_avg 20 pF, reset)                      │
                       │                                       │
                 ota ──┴── vavg ──────────► zgen ──────────────┘
                       │                    └──► iout = I_z
                latch (vavg against sum)
                       │ dec
          logic (SAR, chop, d_cosim) ── trim[7:0] ──► trimdac ──► pa1, pa2
```

## Results

The core is drawn (`make layout`), and its own row runs on its extracted netlist in
signoff/core.toml. The whole-circuit rows simulate the extracted core too, with each transistor's
fingers merged into one instance (`make extract`); the other blocks are schematics with estimated
wire loads. Every figure below comes from one run, `bash .ci/run` on a fresh clone of commit
c09d336 with an empty HOME, and is the worst value over the corners, at the corner named. Figures
marked model come from the real-number model with the transistors' parameters at that corner; the
others are transistor-level, with the core extracted. Every bench at 1 MHz puts the chop flips on
the input's 45 degree points, and the DC rows read chopped transients (design review R24, R31).
Open items, with their best figures, are in signoff/pending.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Output at FS sine against 7.071 uA, calibrated by the logic | at most 5 % | 1.13 % | typical | met |
| Output at 50 % FS against half the output at FS | at most 2 % FS | 0.31 % FS | fast_hot | met |
| Linearity, 20 to 100 % FS at 1 MHz, against the 20/80 % line | at most 2 % FS (stretch 1) | 0.49 % FS | slow_cold | met, stretch met |
| Crest factor 3.16 against a sine, 50 % FS (model) | at most 2 % FS | 1.28 % FS | fast_hot | met |
| Frequency for 1 % error at 50 % FS | at least 10 MHz | 7.33 MHz (9.95 at typical, 38.76 at slow_cold) | fast_hot | open |
| Mismatch, 30 % FS DC within 2 % FS, trim searched per seed | at least 38 of 40 | 37 of 40 | slow_cold | open |
| Calibration, cycles of a 1 MHz clock | at most 136 | 128.3 | slow_cold | met |
| Model against transistors, DC transfer (model and transistors) | at most 1 % FS | 3.64 % FS (0.47 at typical, 0.23 at fast_hot) | slow_cold | open |
| Averaging loop phase margin, 10 to 100 % FS | at least 55 deg | 88.2 deg | fast_hot | met |
| OTA in its own capacitive loop | at least 60 deg | 81.0 deg | fast_hot | met |
| Worst local loop of the V-to-I and the core | at least 55 deg | 57.1 deg | fast_hot | met |
| Start-up, settling after a step from zero to 10 % FS | at most 1000 us | 768.5 us (706.5 at typical) | slow_cold | met |
| Supply current at FS | at most 400 uA | 391.4 uA | typical | met |
| Logic bench around the model | 0 failures | 0 | | met |
| Reset test of the logic, unknown outputs | 0 | 0 | | met |
| Routed logic, worst setup and hold slack (slow and fast corners, 5 % derate) | 0 ns or more | 598.56 ns setup, 0.20 ns hold | | met |
| Routed logic, violations left by the router | 0 | 0 | | met |
| Core alone, frequency for 1 % error at 50 % FS (extracted) | at least 10 MHz | 29.96 MHz (42.45 at typical, above 80 at slow_cold) | fast_hot | met |
| Core layout: Magic's full rules, the kit's KLayout deck, LVS against spice/core.spice | clean | clean | | met |
| DC transfer, 30 % against 100 % FS DC, no mismatch (own row) | at most 2 % FS | 0.45 % FS | slow_cold | met |
| Same, input common mode 0.85 and 0.95 V, and a 50 mV drift after calibration (own rows) | at most 2 % FS | 0.48 % FS | slow_cold | met |
| Trim searched at -20 C and read at 85 C, no mismatch (own row) | at most 2 % FS | 0.51 % FS | slow_cold | met |
| Trim code without mismatch at the corners, and at -20 and 85 C (own rows) | 120 to 136 | 125 to 130 | | met |
| Zero spread over the 40 seeds (own row) | at most 1.4 uA sigma | 1.61 uA | slow_cold | open |
| Logic's code against the deck's search (own rows) | 0 | 1 LSB at slow_cold, equal at typical and fast_hot; up to 6 LSB on 4 of 6 seeds | slow_cold | open |
| Logic's code after a 1 us supply ramp against a settled start (own row) | 0 | 0 at all three corners | | met |
| First window's residual after that ramp against a settled start (own row) | within 0.5 LSB | 0.29 LSB | slow_cold | met |
| Least saturation margin, 0.85 and 0.95 V common mode, +-112 mV (own row) | at least 0 mV | 20.7 mV | fast_hot | met |

Planted faults, each applied to a copy by the sign-off command, in the same CI run:

| Fault | Must fail | Result |
|---|---|---|
| One row of the precise array wired to B1 instead of A1, drawn and entered alike | dc_transfer | not caught: the chopper cancels the imbalance at DC, and at typical its ripple kept the bench from a settled reading (windows 0.164 % FS apart); listed in signoff/pending |
| One of zgen's sum sinks with its degeneration resistor at half length | trim_temperature | caught: 3.11 % FS at slow_cold |
| B1's body entered on vss in the core's schematic only | LVS of the core | caught |
| The SAR decision inverted | logic_bench | caught: 87 failures |
| The sinks' deep n-well drawn short, one cascode well on the substrate | LVS of the core | caught |
| R_c drawn at half length, so the pulses of crest factor 3.16 clip | crest_factor | caught: 2.42 to 16.05 % FS at the three corners |

## CI time

`bash .ci/run` on a fresh clone of commit 1771b52, whose tree differs from the run above only in
documents, plots, the pending list and a bench's comment, took 1492 s of wall time on 8 cores, within the 30 minutes that the
specification aims at, and printed the same figures; the run above took 1731 s. The clean-clone
run on commit 9a2ca8b took 8720 s, but most of that difference is the machine's: the core's
squaring bench, whose deck and settings did not change, took 12.6 minutes summed on commit
1771b52 against 76.6 there. The whole-circuit benches now also run ngspice's KLU solver
(signoff/imarc.toml), which gave the same figures as its default sparse solver and took 17 % less
time on the one run timed both ways (doc/recorded_runs.rst, Power-up). The planted faults took the
last 196 s. Each bench's runs, from the run on commit 1771b52 (`tools/bench_times.py`; a run's
time is from its start to its log's last write, on a loaded machine):

| Bench | Runs | Summed run time (min) | Longest run (min) |
|---|---|---|---|
| mismatch | 49 | 53.4 | 1.7 |
| startup | 3 | 18.9 | 6.3 |
| calibration | 9 | 16.0 | 2.2 |
| bandwidth | 3 | 13.5 | 4.5 |
| function | 3 | 8.8 | 3.0 |
| stability | 3 | 7.5 | 2.7 |
| linearity | 3 | 6.9 | 2.5 |
| powerup | 3 | 6.6 | 2.5 |
| loop | 9 | 6.4 | 0.9 |
| model | 3 | 5.5 | 1.8 |
| common_mode_drift | 3 | 4.4 | 1.5 |
| agreement | 3 | 4.1 | 1.5 |
| search | 4 | 2.4 | 0.6 |
| flow | 1 | 2.3 | 2.3 |
| saturation | 3 | 1.0 | 0.4 |
| drift | 1 | 1.0 | 1.0 |
| supply | 1 | 0.9 | 0.9 |
| logic | 1 | 0.4 | 0.4 |

The core's own squaring bench in signoff/core.toml ran beside them: 3 runs, 12.6 minutes summed, 4.3 at the longest.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential signal, common mode 0.9 V +- 0.05 V |
| iout | output | I_z sourced into the load, 0 to 1.0 V |
| ibias | input | 10 uA into the pin |
| clk | input | 1 MHz clock; calibration runs on it, and the input chopper needs it to keep running in operation |
| rst_n | input | low resets the logic; its rising edge starts calibration |
| zref[1:0] | input | static; I_h = 0, 2.5, 5 or 10 % FS held during calibration, after which the output follows sqrt(mean(I_x^2) + I_h^2). 00 is the accurate setting |
| cal_done | output | high once the trim code is set, 129 cycles after reset |
| trim[7:0] | output | the trim code, for test |

## Using it

The project needs these tools on the PATH: ngspice 45 with d_cosim and Icarus support, Icarus Verilog
13, Magic 8.3 with the kit's rc file, Python 3 with pytest, GNU make, the kit's stock OpenROAD flow at
$FLOW_HOME, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is listed in signoff/pending. The kit is read from $PDK_ROOT/sky130A.

- `make` builds the logic for co-simulation and runs the whole circuit at typical (the function bench):
  calibration by the logic from power-up, then 100 % and 50 % FS sines at 1 MHz.
- `make test` is what CI runs: the unit tests of the bench scripts, the core's layout and its
  extraction, then `signoff run` on every configuration in signoff/, side by side, each printed
  in turn with its own verdict. `.ci/run` then prints the wall time of each bench's runs
  (`python3 tools/bench_times.py build/signoff/NAME/spec`).
- `make extract` extracts the drawn core (`signoff extract`, which also matches it against
  spice/core.spice) and merges each transistor's fingers into one instance with m and mult equal
  to their count (tools/merge_fingers.py), into build/extracted/core_merged.spice, the core that
  the whole-circuit benches simulate.
- `make layout` draws the core in Magic (layout/*.tcl) into build/layout and checks each cell in
  Magic's full rules. signoff/core.toml holds its LVS, the kit's DRC deck and its own row.
- `make model` takes the model's parameters from the transistors at typical (the model bench) and
  runs the model's demonstration: calibration, then FS and 50 % FS sines.
- `make records` runs the records too long for CI on the model with those parameters: linearity at
  crest factors 1 to 5, a noise-like record, and the function bench's record for a speed comparison.
- `make crossings` runs the short benches at the crossings of the ranges, outside CI.
- `make contribution` ranks the parts of the circuit by their share of the zero spread at slow_cold
  over 40 mismatch seeds, outside CI.
- `make plots RUN="..."` draws the datasheet's curves from the logs of the last full run, with RUN,
  the name of that run, on each plot (it needs matplotlib).

## The model

model/imarc.sv is a real-number model of the whole IP for chip simulations. It instantiates the
calibration RTL unchanged, so the SAR, the chopper's toggle and the sequence are those of the
silicon, and its analog part follows the circuit's equations block by block (doc/datasheet.rst,
Model). The input is a real differential voltage `vin` with its common mode `vcm`, and `iout` is a
real current in amperes; the other pins are those of the IP.

Every parameter comes from a file given as `+imarc_params=PATH`, and a missing file or name stops
the simulation. The model bench writes that file from block simulations of the transistors at a
corner (`make model` leaves the typical one in build/model/spec/model/typical/imarc.params). Both
simulators run it:

    iverilog -g2012 -o sim.vvp rtl/imarc_cal.sv model/imarc.sv your_tb.sv
    vvp -n sim.vvp +imarc_params=imarc.params

    verilator --binary --timing --timescale 1ns/1ps --no-sched-zero-delay --top-module your_tb \
        rtl/imarc_cal.sv model/imarc.sv your_tb.sv

Verilator needs the two flags because the RTL carries no timescale and the model's time step is
read from the file at run time.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; imarc.spice is the top level, logic.spice the co-simulated logic with its cell buffers |
| rtl/ | calibration sequencer and SAR register, and the flat-vector wrapper for d_cosim |
| model/ | real-number SystemVerilog model of the whole IP around the calibration RTL, with its demonstration and records testbenches |
| layout/ | Magic Tcl scripts that draw the core's cells and the core |
| flow/ | the logic's configuration and constraints for the kit's stock OpenROAD flow |
| benches/ | ngspice decks, one for each figure of the specification |
| tools/ | bench scripts that turn what a deck printed into figures, and the command benches |
| tests/ | unit tests of the bench scripts, the logic's testbenches (tests/logic/), test inputs (tests/cases/), and planted faults (tests/faults/) |
| signoff/ | sign-off configuration, the locked limits, and the list of open items |
| crossings/ | a configuration for the passive crossings, kept out of signoff/ so that CI does not run it |
| doc/ | datasheet with its plots, design review, design failures, attempts at unmet rows, recorded runs |
