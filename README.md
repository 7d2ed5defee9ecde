# Coepac

Coepac is one whole-cell patch-clamp headstage channel, a hard macro for a planar patch-clamp array chip with
one channel under each well. It holds the electrode at a command potential, reads the electrode current of up to
+-20 nA as a voltage, and corrects the drop across the access resistance by series-resistance compensation
through a 9-bit mDAC in positive feedback. Between protocol sweeps it powers down, and a SystemVerilog sequencer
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
   +---- A3 summing amp (RSf 50 k, diode limiter) <---- mDAC 9 bit, rhigh branches, steered <--------+
             ^
             +---- R_c 100 k <---- A4 (gain -2 about vref) <---- buffer <---- 200 k / 100 pF <---- vcmd
```

With I_in the current into `in`, imon = vref + Rf I_in and clamp = vcmd - (code/512) Rf I_in. The blocks are
hand-written SPICE subcircuits in `cells/`, one block a file, the sequencer is `rtl/sequencer.sv`, and the
testbenches are plain ngspice decks in `benches/`.

## Results

Every figure below comes from the schematic in ngspice (no block is drawn yet), with junction areas and
estimated wire loads. The transient benches run the whole channel from a supply ramp with the sequencer in d_cosim
under Icarus. The figures were printed by `signoff run
signoff/coepac.toml` in the clean-clone CI run of commit 5ae06ae on 2026-12-20; the bench that made each one is
named, and `signoff sim signoff/coepac.toml BENCH --corner CORNER` repeats it.

| row | limit | typical | slow_cold | fast_hot | bench | source |
|---|---|---|---|---|---|---|
| transimpedance | 23.75 to 26.25 Mohm | 25.00 | (33.22) | (16.98) | transfer | schematic |
| full-scale error at +-20 nA, vcmd at both ends | at most 1 % | 0.0017 | 0.070 | 0.0018 | transfer | schematic |
| active supply current, vdda and vddd | at most 230 uA | 194.2 | (160.7) | (246.9) | transfer | schematic |
| input noise, 10 Hz to 10 kHz, 10 pF (.noise estimate) | at most 8 pA (stretch 5) | 4.25 | 3.93 | 4.85 | noise | schematic |
| -3 dB bandwidth | at least 10 kHz | 44.7 | 30.1 | 69.7 | bandwidth | schematic |
| membrane time constant, code for 70 % | at most 400 us | 324.7 | 333.0 | 314.7 | compensation | schematic |
| membrane overshoot | at most 5 % | 0 | 0 | 0 | compensation | schematic |
| wake-up to 1 %, 10 nA, vcmd at both ends | at most 100 us | 45.4 | 57.4 | 44.6 | wake | schematic |
| power-down current at 70 C | at most 2 uA | 0.010 | 0.0017 | 0.054 | powerdown | schematic |
| worst phase margin | at least 45 deg | 57.5 | 60.9 | 53.7 | stability | schematic |
| bias start-up to 2 % | at most 10 us | 3.68 | 4.94 | 1.85 | startup | schematic |
| nonlinearity over +-20 nA (stretch) | at most 0.2 % FS | 0.035 | 0.076 | 0.013 | linearity | schematic |
| clamp offset, mean +- 3 sigma, 10 samples (reported) | none | -3.2 to +2.7 mV | | | offset | schematic |
| model against transistors | at most 10 % | not built | | | model | model |
| sequencer bench failures and unknown outputs | 0 and 0 | 0 and 0 | | | sequencer | Icarus (RTL) |

Figures in parentheses are printed beside rows that the specification sets at typical only. Other figures
that the benches print:

| figure | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| peaking | 0.21 dB | 0 dB | 1.13 dB | bandwidth |
| clamp against vcmd at both ends of its range | 0.19 mV | 0.30 mV | 0.25 mV | transfer |
| A2 load at +20 nA (estimated from node voltages) | 13.0 uA | 17.1 uA | 9.0 uA | transfer |
| electrode excursion while the bias starts | 112 mV | 138 mV | 132 mV | wake |
| bias block's own power-down current at 70 C | 0.011 nA | 0.0034 nA | 0.065 nA | powerdown |

The rows not yet met and the parts not yet built are listed in `signoff/pending`, which CI prints, and the runs
kept outside CI (supply events, codes beyond the damping limit, the damping limit itself) are in the reference
manual's Recorded runs.

## Running

The tools the project needs are on the machine: ngspice 45 with d_cosim, Icarus Verilog 13, GNU make, Python 3
with numpy, scipy, gdstk and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that all that
failed is on the pending list.

The main job, the whole channel at the typical corner (sequencer built from source, then the transfer bench):

    make typical

The tests (pytest, then `signoff run` whole on signoff/coepac.toml, every bench at every corner):

    make test

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a file: bias, opamp_ln (A1), opamp (A3, A4, command buffer), opamp_out (A2), rf_array, tia, diffamp, mdac, summer, cmdamp, lshift, dshift, park, and the channel top coepac |
| rtl/sequencer.sv | wake-up and power-down sequencer |
| benches/ | ngspice decks; channel.inc holds the channel with the sequencer in d_cosim, ready.inc the channel held in its ready state for DC and AC decks; sequencer/ holds the Icarus testbench and the behavioural channel model |
| coepac/ | measurement code run after the decks (post.py, measure.py), the compensation and stability command benches, and deck handling |
| tests/ | pytest tests of the measurement code; faults/ holds the planted faults |
| signoff/ | coepac.toml (benches, cells, faults), the locked coepac.limits.toml, and pending |
| doc/ | design_review.rst (review findings and the runs that cover them), design_notes.rst (failures met and their fixes) |

## Ports

| port | kind | range | function |
|---|---|---|---|
| in | analog | clamp +- 1 mV | electrode node |
| imon | analog out | vref +- 0.7 V | current monitor, vref + Rf I_in, vref in power-down; drives a 10 pF ADC load |
| vcmd | analog in | vref +- 0.2 V | command potential, loaded only by a 200 kohm filter into a buffer's gate |
| vref | analog in | 1.4 V | bath potential, shared by all wells. Each channel sinks or sources up to 15 uA through it (the mDAC's unused branches at imon = vref +- 0.7 V, and A2's reference leg), so its source resistance must stay below 67 ohm divided by the number of channels to keep the bath within 1 mV |
| bias_en, reset_n, park_n | 1.2 V logic in | | from the sequencer; all low in power-down |
| code0 to code8 | 1.2 V logic in | | gated compensation code from the sequencer |
| bias_ok | 1.2 V logic out | | high while the bias runs |
| vdda, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | vdda is rated 3.0 to 3.6 V; devices with the full rail across a gate use the kit's rated lengths |

The sequencer's own ports are clk (1 MHz), rst_n, pd, code[8:0] and ready, as in `rtl/sequencer.sv`.

## Run time

The clean-clone CI run of commit 5ae06ae took 19 minutes (1157 s) on 8 cores: 18 minutes for the specification
rows at three corners and under 2 minutes for the planted faults. The compensation bench is the longest single
run, about 13 minutes of wall time for its two decks at each corner (806 s at typical and 780 s at slow_cold in
the run of commit 4ef5d4c) with the other benches sharing the cores; the transfer bench takes about 5 minutes
and the wake bench under 3.
