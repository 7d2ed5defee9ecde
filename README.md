# Coepac

Coepac is one whole-cell patch-clamp headstage channel, a hard macro for a planar patch-clamp array chip with
one channel under each well. It holds the electrode at a command potential, reads the electrode current of up to
+-20 nA as a voltage, and corrects the drop across the access resistance by series-resistance compensation
through a 9-bit mDAC in positive feedback, after the pipette's own capacitance has been cancelled by an injection
capacitor driven through an 8-bit gain. Between protocol sweeps it powers down, and a SystemVerilog sequencer
wakes it in a counted number of 1 MHz cycles. It is built in IHP SG13G2 with sg13_hv devices on a 3.0 to 3.6 V
supply over 0 to 70 C.

```
           +---- Rf 25 Mohm: 150 rhigh units, bodies on clamp (in side) and tia_out (out side) ----+
           +---- Cf 0.25 pF (cap_cmim) ------------------------------------------------------------+
           +---- reset switch ---------------------------------------------------------------------+
           |                                                                                        |
 in ------[-] A1 low-noise two-stage Miller ------------------------------------------------ tia_out
 clamp ---[+]                                                                                       |
   |                                                           A2 difference amp (clamp - tia_out) -+--> imon
   |                                                                                                |
   +---- A3 summing amp (RSf 50 k, 0.5 us lag, diode limiter) <---- mDAC 9 bit, rhigh branches <---+
   |         ^
   |         +---- R_c 100 k <---- A4 (gain -2 about vref) <---- buffer <---- 200 k / 100 pF or 10 pF <---- vcmd
   |
   +---- A5, G = 1 + cp_code/128 (cpdac) ---- vinj ----||---- in       Cinj 8.4 pF, drawn in the tia core
```

With I_in the current into `in`, imon = vref + Rf I_in and clamp = vcmd - (code/512) Rf I_in. vinj = vref +
G (clamp - vref), so Cinj carries Cinj (G - 1) d(clamp)/dt into `in`, which cancels the pipette's capacitance at
the cp_code that a trim chooses. The blocks are
hand-written SPICE subcircuits in `cells/`, one block a file, the sequencer is `rtl/sequencer.sv`, and the
testbenches are plain ngspice decks in `benches/`. The tia core (A1, the Rf string, Cf, Cinj and the reset switch)
is drawn by `layout/tia.py`, and every channel bench simulates its extraction.


## Results

The figures below were printed by `signoff run` on signoff/coepac.toml, signoff/tia.toml and
signoff/wake_crossing.toml in the clean-clone CI run of commit 5b72e8a on 2026-12-22, which ended SIGNOFF PASS on
signoff/tia.toml and signoff/wake_crossing.toml and SIGNOFF OPEN on signoff/coepac.toml: every row is met but the
pipette loop's gain margin, which signoff/pending lists. In every channel bench the tia core is its Magic
extraction (capacitance only) and the other blocks are schematics with junction areas and estimated wire loads.
signoff's own lines call every row of this kind-models configuration "on the schematic", but each run's netlist
holds the extracted core. The transient benches run the whole channel from a supply ramp with the sequencer in
d_cosim under Icarus, and the small-signal decks hold the channel in its ready state (benches/ready.inc), reached
by a plain transient from zero whose end state they take as nodesets (coepac/ready.py). The supply-current rows add
the sequencer's own vddd current, simulated after the deck on the routed netlist with its wire capacitance and the
kit's cell netlists, started in the state of the bench's window and run for four cycles of the 1 MHz clock
(coepac/logic_current.py). The model rows compare the
Verilog-A model, fitted in the same run, with the transistors. `signoff sim signoff/coepac.toml BENCH --corner
CORNER` repeats one bench.

| row | limit | typical | slow_cold | fast_hot | bench | source |
|---|---|---|---|---|---|---|
| transimpedance | 23.75 to 26.25 Mohm | 25.00 | (33.20) | (16.98) | transfer | extracted core |
| full-scale error at +-20 nA, vcmd at both ends | at most 1 % | 0.002 | 0.13 | 0.0024 | transfer | extracted core |
| active supply current, vdda and vddd, sequencer included | at most 230 uA | 227.38 | (187.2, channel alone) | (288.3, channel alone) | transfer | extracted core, sequencer routed on the kit's cells |
| input noise, 10 Hz to 10 kHz, 10 pF (.noise estimate) | at most 8 pA (stretch 5) | 4.79 | 4.63 | 5.30 | noise | extracted core |
| -3 dB bandwidth | at least 10 kHz | 30.1 | 19.8 | 50.2 | bandwidth | extracted core |
| membrane time constant, code for 70 % | at most 400 us | 326.2 | 335.8 | 315.4 | compensation | extracted core |
| membrane overshoot | at most 5 % | 0 | 0 | 0 | compensation | extracted core |
| wake-up to 1 %, 10 nA, vcmd at both ends | at most 100 us | 44.4 | 48.2 | 38.8 | wake | extracted core |
| power-down current at 70 C, sequencer included, clock running | at most 2 uA | 0.356 | 0.110 | 1.888 | powerdown | extracted core, sequencer routed on the kit's cells |
| worst phase margin | at least 45 deg | 57.1 | 60.4 | 53.4 | stability | extracted core |
| bias start-up to 2 % | at most 10 us | 2.93 | 3.77 | 2.89 | startup | schematic (bias cell) |
| nonlinearity over +-20 nA (stretch) | at most 0.2 % FS | 0.0013 | 0.14 | 0.0019 | linearity | extracted core |
| model against transistors, membrane time constant | at most 10 % | 0.16 | 0.32 | 0.054 | model | model against extracted core |
| electrode kick at wake-up (project row) | at most 20 mV | 13.9 | 9.7 | 17.3 | wake | extracted core |
| peaking of the transimpedance (project row) | at most 0.5 dB | 0.00 | 0.00 | 0.00 | bandwidth | extracted core |
| bias_ok after every bias line within 2 % (project row) | at least 0 us | 0.51 | 0.78 | 0.93 | startup | schematic (bias cell) |
| mDAC gain against the model's one fitted gain (project row) | at most 1 % at typical | 0.022 | (0.079) | (0.0084) | model | model fit, extracted core |
| model's membrane time constant (project row) | at most 400 us | 325.7 | 334.8 | 315.2 | model | model |
| clamp - vref after code 511 from ready (project row) | at most 600 mV | 536.6 | 528.4 | 550.0 | overload_recovery | extracted core |
| overload hold after the trip ends (project row) | at least 5 us | 9.7 | 11.6 | 7.6 | overload_recovery | extracted core |
| overload detector trip, clamp - vref, high side (project row) | 340 to 550 mV | 425.1 | 424.1 | 427.1 | overload_detector | schematic (cell alone) |
| overload detector trip, low side (project row) | -550 to -340 mV | -425.2 | -424.4 | -426.3 | overload_detector | schematic (cell alone) |
| trim residual charge, 10 pF and 1 Gohm seal (project row) | at most 5 % | 0.039 | 0.0035 | 0.42 | compensation_pipette | extracted core |
| trimmed cp_code against the capacitance at in (project row) | at most 2 steps | 0.50 | 0.58 | 0.76 | compensation_pipette | extracted core |
| trimmed cp_code |  | 153 | 139 | 171 | compensation_pipette | extracted core |
| membrane time constant behind 10 pF, trimmed cp_code, code for 70 % (project row) | at most 400 us | 326.8 | 336.6 | 315.6 | compensation_pipette | extracted core |
| membrane overshoot behind 10 pF (project row) | at most 5 % | 0 | 0 | 0 | compensation_pipette | extracted core |
| the same with the 2 us filter (project rows) | at most 400 us, 5 % | 308.1 |  |  | compensation_pipette | extracted core |
| pipette loop gain margin, 15 pF, cp_code 255 (project row, pending) | at least 6 dB | -0.64 | -0.48 | -3.65 | stability | extracted core |
| A5 gain-bandwidth over A1's (project row) | at least 1.5 | 1.67 | 1.71 | 1.62 | cpamp | schematic (A5, A1) |
| A5 white input noise (project row) | at most 15 nV/rtHz | 12.3 | 11.4 | 14.0 | cpamp | schematic (A5) |
| A5 noise at 1 kHz over white (project row) | at most 1.41 | 1.379 | 1.389 | 1.382 | cpamp | schematic (A5) |
| A5 and cpdac current (project row) | at most 46 uA at typical | 45.5 | (45.3) | (45.7) | cpamp | schematic (A5, cpdac) |
| cpdac gain error, steps (project row) | at most 0.5 | 0.03 | 0.09 | 0.16 | cpamp | schematic (A5, cpdac) |
| command path current (project row) | at most 40 uA at typical | 38.1 | (38.0) | (38.1) | cmdamp | schematic (cmdamp) |
| clamp step at a filter mode change (project row) | at most 1 mV | 0.08 | 0.06 | 0.10 | cmdamp | schematic (cmdamp, summer) |
| clamp 63 % time, 20 us filter |  | 21.8 | 31.0 | 13.9 | cmdamp | schematic (cmdamp, summer) |
| clamp 63 % time, 2 us filter |  | 3.92 | 5.09 | 3.02 | cmdamp | schematic (cmdamp, summer) |
| sequencer bench failures and unknown outputs | 0 and 0 | 0 and 0 | | | sequencer | Icarus (RTL) |
| sequencer routing violations, worst setup and hold slack | 0, at least 0, at least 0 | 0, 19.78 ns, 0.043 ns | | | flow | stock OpenROAD flow, slow and fast Liberty, 5 % derate |
| wake-up at ff, 3.6 V, 0 C with wcs passives (wake_crossing.toml) | at most 100 us, and 90 us (project row) | 53.2 | | | wake | extracted core |
| bias start-up, slow_cold at 3.6 V (project row) | at most 10 us | | 3.82 | | startup | schematic (bias cell) |

Figures in parentheses are printed beside rows that the specification sets at typical only; the active row's
bench simulates the sequencer only at typical, so those are the channel alone. Every row of the
specification is met. The pipette loop's gain margin misses its 6 dB at every corner, worst -3.65 dB at fast_hot,
and stays open in signoff/pending with six recorded attempts (Design notes, Gain margin of the pipette loop). The
noise's stretch row (5 pA, which gates nothing) reads 5.30 pA at fast_hot. The datasheet, doc/datasheet.rst, gives
the same figures with their minimum and maximum over the corners.

### Other figures that the benches print

| figure | typical | slow_cold | fast_hot | bench | source |
|---|---|---|---|---|---|
| gm/ID of A1's input pair | 13.7 /V | 15.3 /V | 11.6 /V | gmid | schematic opamp_ln |
| drain current of each pair device | 8.28 uA | 6.82 uA | 10.58 uA | gmid | schematic opamp_ln |
| TIA loop, reset loop and loop with the test cell, phase margin | 64.6, 70.7, 92.1 deg | 68.2, 74.3, 91.9 deg | 59.6, 65.7, 88.6 deg | stability | extracted core |
| compensation loop's peak gain at 70 % | 0.695 | 0.696 | 0.698 | stability | extracted core |
| clamp against vcmd at both ends of its range | 0.22 mV | 0.43 mV | 0.27 mV | transfer | extracted core |
| A2 load at +20 nA, the larger of the two vcmd ends (estimated from node voltages) | 13.0 uA | 17.1 uA | 9.0 uA | transfer | extracted core |
| bias block's own power-down current at 70 C | 0.019 nA | 0.0057 nA | 0.11 nA | powerdown | extracted core |
| sequencer's own vddd current in OFF at 70 C, 1 MHz clock running | 0.336 uA | 0.106 uA | 1.787 uA | powerdown | routed netlist on the kit's cells |
| sequencer's own vddd current in READY, 1 MHz clock | 1.30 uA | | | transfer | routed netlist on the kit's cells |
| sequencer cells and core area | 380 cells, 13,949 um2 | | | flow | stock OpenROAD flow |
| clamp offset, 10 mismatch samples (mean +- 3 sigma) | -2.06 to +1.96 mV | | | offset | extracted core |
| compensated share of 10 Mohm at the code for 70 %, 10 mismatch samples (mean +- 3 sigma) | 67.3 to 71.7 % | | | offset | extracted core |
| imon at no input as input current, vcmd at vref - 0.2 V and + 0.2 V, 10 mismatch samples (mean +- 3 sigma) | -71 to +69 pA, -65 to +68 pA | | | diffamp_error | extracted core |

Every figure of this table is from the CI run of commit 5b72e8a. The gm/ID of the pair is about 55 % of the 4 um
PMOS's weak-inversion value at each corner (Recorded runs, gm/ID), so the pair sits in moderate inversion, with an
inversion coefficient near 1.6. The runs kept outside CI (supply events, codes beyond the damping limit, the
damping limit at three corners, the model's records, the pipette compensation beyond CI, the crossings and the
gm/ID tables) are in the reference manual's Recorded runs, failures too.

## Running

The tools the project needs are on the machine: ngspice 45 with d_cosim, Icarus Verilog 13, GNU make, Magic,
netgen and KLayout (run by signoff), OpenVAF for the Verilog-A model, the stock OpenROAD flow scripts under
`$FLOW_HOME` with OpenROAD and Yosys for the sequencer, Python 3 with numpy, scipy, gdstk and pytest, the Python
in `$PYTHON_EXE` with the klayout module (gdstk is installed into it by `.ci/run`), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that all that failed is on the pending list. `make gmid` and `make datasheet`
also need matplotlib for their figures.

The main job, the whole channel at the typical corner (sequencer, its routed netlist and the tia layout built from
source, then the transfer bench):

    make typical

The tests (the sequencer through the stock OpenROAD flow and its routed netlist onto the kit's cell netlists, beside
pytest, then `signoff run` whole on signoff/tia.toml, on signoff/coepac.toml, every bench at every
corner, and on signoff/wake_crossing.toml, the wake bench at the crossing where it came closest to its limit):

    make test

The recorded runs are `make supply-events`, `make overload`, `make damping`, `make model-records`, `make
pipette`, `make crossings`, `make powerdown-range`, `make vref-range` and `make gmid`. `make logic-netlist`
writes the routed sequencer as a subcircuit of the kit's cells (build/sequencer/), which the power-down and
transfer benches simulate for the sequencer's own supply current; `make flow` runs the sequencer through the stock
OpenROAD flow on its own, `make sequencer-picture` draws doc/sequencer_routed.png from its result, and `make datasheet` draws the datasheet's
plots from the last `make test` and the damping and model records.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a file: bias, opamp_ln (A1), opamp (A3), opamp_cmd (A4 and the command buffer), opamp_out (A2), cpamp (A5) and cpdac (its gain network), rf_array, tia, diffamp, mdac, summer, cmdamp, lshift, dshift, park, overload (the overload detector's window on clamp), overload_range (its window on imon), overload_hold (the code hold), vdda_monitor (the supply monitor) and the channel top coepac |
| layout/tia.py | the drawn tia core, on the kit's PCells; writes build/layout/tia.gds and, with --png, doc/tia_layout.png |
| rtl/sequencer.sv | wake-up and power-down sequencer, with the overload and supply-fault handling |
| model/coepac.va | Verilog-A model of the channel, fitted at each corner by the model bench (coepac/model.py) |
| flow/ | the stock OpenROAD flow's configuration, constraints and hooks for the sequencer, and the picture script |
| benches/ | ngspice decks; channel.inc holds the channel with the sequencer in d_cosim, ready.inc the channel held in its ready state for DC and AC decks, core.sp the tia core alone; sequencer/ holds the Icarus testbench and the behavioural channel model |
| coepac/ | measurement code run after the decks (post.py, measure.py), the routed sequencer's netlist writer (logic_netlist.py) and its supply current on the kit's cells (logic_current.py, run after the power-down and transfer decks), the compensation, pipette (trim and pipette step), stability, model, flow, gm/ID and body-count command benches, ready.py (the start of every bench about the ready state), ready_deck.py (the ready-state deck of the stability, compensation and model benches), the datasheet's plot generator, and deck handling |
| tests/ | pytest tests of the measurement code; faults/ holds the planted faults |
| signoff/ | coepac.toml (benches, cells, faults, the project's rows), tia.toml (the drawn core), wake_crossing.toml (the wake bench at ff, 3.6 V, 0 C with wcs passives), the locked limits files, and pending |
| records/ | crossings.toml, the crossing corners for make crossings, kept out of signoff/ so that CI does not run them |
| doc/ | datasheet.rst and its plots datasheet_*.png (written by make datasheet), design_review.rst (review findings and the runs that cover them), design_notes.rst (failures met and their fixes), records.rst (recorded runs), gmid.png (written by make gmid), tia_layout.png, sequencer_routed.png (written by make sequencer-picture) |

## Ports

| port | kind | range | function |
|---|---|---|---|
| in | analog | clamp +- 1 mV | electrode node |
| imon | analog out | vref +- 0.7 V | current monitor, vref + Rf I_in, vref in power-down; drives a 10 pF ADC load |
| vcmd | analog in | vref +- 0.2 V | command potential, loaded by a 200 kohm filter into a buffer's gate; with the 2 us filter also by about 22 kohm into the filter's 90 pF reserve, which follows vcmd |
| vref | analog in | 1.36 to 1.42 V, 1.4 V typical | bath potential, shared by all wells, from a reference that does not follow vdda, because the supply monitor's trips follow vref (make vref-range). Each channel sinks or sources up to 15 uA through it (the mDAC's unused branches at imon = vref +- 0.7 V, and A2's reference leg), so its source resistance must stay below 67 ohm divided by the number of channels to keep the bath within 1 mV |
| bias_en, reset_n, park_n | 1.2 V logic in | | from the sequencer; all low in power-down |
| code0 to code8 | 1.2 V logic in | | gated compensation code from the sequencer |
| cp0 to cp7 | 1.2 V logic in | | pipette-capacitance code from the sequencer, G = 1 + cp_code/128 |
| filter_fast | 1.2 V logic in | | 2 us command filter in place of 20 us, from the sequencer, which asserts it only while cp_code is not 0 |
| bias_ok | 1.2 V logic out | | high while the bias runs |
| monitor_en | 1.2 V logic in | | from the sequencer; enables the supply monitor, which rests at "vdda low" while off |
| overload | 1.2 V logic out | | high while clamp is more than about 425 mV from vref (overload detector). While a code is applied, a trip of that window, or imon more than about 850 mV from vref, also holds the code's level shifters at code 0 without the clock and keeps overload high for at least 5 us after the trip ends, longer than the sequencer needs to remove the code |
| vdda_ok | 1.2 V logic out | | low while vdda is below about 2.875 V (2.924 V rising); while low, the channel's level shifters hold the code, park, reset and bias enable at their power-down state without the clock |
| vdda, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | vdda is rated 3.0 to 3.6 V; devices with the full rail across a gate use the kit's rated lengths |

The sequencer's own ports are clk (1 MHz), rst_n, pd, code[8:0], cp_code[7:0], filter_fast, ready and
overload_flag, and toward the channel bias_ok, overload and vdda_ok in and monitor_en out, as in
`rtl/sequencer.sv`. The datasheet
(doc/datasheet.rst) gives the timing and how to choose the code.


## Run time

The clean-clone CI run of commit 5b72e8a, alone on the machine with an empty HOME, took 1631 s (27 minutes) on 8
cores and 119.4 CPU minutes (118.1 minutes of user time and 1.3 of system time, printed by `.ci/run`), with
signoff running six simulations at once (SIGNOFF_JOBS in the Makefile). That is over the 100 CPU minutes that CI
may take, and signoff/pending lists it (ci_cpu_time). The sequencer's transistor runs after the power-down and
transfer decks took 5.7 CPU minutes (72 to 77 s at each corner in OFF, 117 s in READY at typical), and the flow now
runs once, before signoff, in about 2 minutes beside pytest and the layout, where the flow bench ran it inside
signoff before. The runs of commits 4e8ed4b and 17cf2ec took 123.7 and 128.8 CPU minutes in 1639 and 1704 s, and
the run of commit 09c9cfe 99.4 CPU minutes in 1544 s. Read from the times of the files in their run folders (each
run is one ngspice thread, so its wall time stands for its CPU time), every bench of the run of commit 4e8ed4b took
longer than in the run of commit b3f4d54 on the same machine: diffamp_error 14.0 against 11.9 minutes, the pipette
bench 12.2 against 9.4, the model bench 10.7 against 8.4, the wake bench 10.0 against 7.4 and the offset bench 8.8
against 6.5, with about as many ready-state starts stopped at their first tolerance in the mismatch benches (20
against 21). The bandwidth bench at typical took 27.3 CPU seconds on the cells of 4e8ed4b and 29.5 on those of
b3f4d54, run side by side, so the rise was not traced to a cell. The run of commit 8e1b542, whose ready starts at
fast_hot stopped at their first tolerance, took 141 CPU minutes (Design notes, Electrode kick at the crossings).
From the CPU time, 2 cores would need about 60 minutes; that was not run.
