Coepac datasheet
================

Coepac is one whole-cell patch-clamp headstage channel, placed under one well of a planar patch-clamp array
chip in IHP SG13G2. It holds the electrode at a command potential, converts the electrode current of up to
+-20 nA into a voltage on imon with a transimpedance of 25 Mohm, and corrects the voltage drop across the
access resistance by series-resistance compensation: a 9-bit mDAC feeds a share of the current reading back
into the command in positive feedback. The pipette's own capacitance, which that loop would otherwise read as
current, is cancelled first by an injection capacitor driven at 1 to 3 times the clamp potential, set by an 8-bit
cp_code. Between protocol sweeps the channel powers down to leakage, and a
SystemVerilog sequencer wakes it in a counted number of 1 MHz cycles.

Block diagram
-------------

::

              +---- Rf 25 Mohm: 150 rhigh units, bodies on clamp (in side) and tia_out (out side) ----+
              +---- Cf 0.25 pF (cap_cmim) -------------------------------------------------------------+
              +---- reset switch ----------------------------------------------------------------------+
              |                                                                                         |
    in ------[-] A1 low-noise two-stage Miller ------------------------------------------------- tia_out
    clamp ---[+]                                                                                        |
      |                                                          A2 difference amp (clamp - tia_out) ---+--> imon
      |                                                                                                 |
      +---- A3 summing amp (RSf 50 k, 0.5 us lag, limiter) <---- mDAC 9 bit, rhigh branches, steered <------+
      |         ^
      |         +---- R_c 100 k <---- A4 (gain -2 about vref) <---- buffer <---- 200 k / 100 pF or 10 pF <---- vcmd
      |
      +---- A5, G = 1 + cp_code/128 (cpdac) ---- vinj ----||---- in      Cinj 8.4 pF, in the tia core

    pd, code[8:0], cp_code[7:0], filter_fast --> sequencer (1 MHz) --> level shifters --> bias enable, reset and
    park switches, mDAC code, cp_code, filter_fast
    bias start-up detector --> bias_ok --> sequencer

With I_in the current flowing into in, imon = vref + Z I_in, where Z is the transimpedance (Rf with the
drawn string's tolerance), and clamp = vcmd - (code/512) Z I_in. A current that leaves in toward the cell raises
clamp, which is the positive feedback of the compensation. The compensated fraction of an access resistance Rs
is alpha = (code/512) Z / Rs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - kind
     - range
     - function
   * - in
     - analog
     - clamp +- 1 mV
     - electrode node
   * - imon
     - analog out
     - vref +- 0.7 V
     - current reading, vref + Z I_in; vref in power-down. Drives a 10 pF sampling load
   * - vcmd
     - analog in
     - vref +- 0.2 V
     - command potential, at most 20 nV/rtHz; the holding potential between sweeps. Loaded by a 200 kohm
       filter into a buffer's gate, and with filter_fast by about 22 kohm more into the filter's 90 pF
       reserve, which then follows vcmd with the filter's 2 us (about 2 uA for a 50 mV step)
   * - vref
     - analog in
     - 1.4 V
     - bath potential, shared by every well
   * - clk
     - 1.2 V logic in
     - 1 MHz
     - sequencer clock; it must run in power-down too, where it reaches only the pd synchroniser
   * - rst_n
     - 1.2 V logic in
     -
     - reset, low active; asserts at once and is released on the clock
   * - pd
     - 1.2 V logic in
     -
     - power-down request, asynchronous to clk
   * - code[8:0]
     - 1.2 V logic in
     - 0 to 511
     - compensation code, passed to the mDAC while ready with no register of its own, so it must come from a
       register on clk
   * - cp_code[7:0]
     - 1.2 V logic in
     - 0 to 255
     - pipette-capacitance code, G = 1 + cp_code/128; one step cancels Cinj/128, 59 to 72 fF over the
       corners. Taken while ready by a glide with the code removed (see Sequencer timing)
   * - filter_fast
     - 1.2 V logic in
     -
     - command filter at 2 us instead of 20 us, honoured only while the applied cp_code is not 0
   * - ready
     - 1.2 V logic out
     -
     - high once the channel has settled and the code is applied
   * - overload_flag
     - 1.2 V logic out
     -
     - high after an overload seen in READY or DROP, until pd next rises (sequencer output; see Overload
       and supply faults)
   * - vdda, vddd, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     - analog supply, logic supply, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
     - note
   * - vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
     - devices with the full rail across the gate use the kit's rated lengths (VGS rating of 3.3 V at 27 C
       for NMOS with L of at least 0.6 um and PMOS with L of at least 0.5 um)
   * - vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - the sequencer's Liberty corners
   * - temperature
     - 0 C
     - 27 C
     - 70 C
     -
   * - vref
     - 1.36 V
     - 1.4 V
     - 1.42 V
     - the supply monitor's trips follow vref, about 2.1 V for each volt, so vref must come from a reference
       that does not follow vdda. Over this range the rising trip stays below 3.0 V and the falling trip above
       2.75 V at every corner with mismatch (make vref-range); the other benches run at 1.40 V. Each channel
       sinks or sources up to 15 uA through vref, so the source resistance must stay below 67 ohm divided by
       the number of channels to hold the bath within 1 mV
   * - vcmd
     - vref - 0.2 V
     -
     - vref + 0.2 V
     - from a source of at most 20 nV/rtHz; the benches drive it through 1 kohm
   * - electrode current
     - -20 nA
     -
     - +20 nA
     -
   * - access resistance for compensation
     -
     - 10 Mohm
     -
     - see Choosing the code

Electrical characteristics
--------------------------

Unless a row says otherwise, each figure was printed by ``signoff run signoff/coepac.toml`` in the clean-clone
CI run named under the table. In the channel benches the tia core is its extracted layout (Magic, capacitance
only) and every other block is a schematic with junction areas and estimated wire loads; the transient benches
run the whole channel with the sequencer in d_cosim. The corners are typical (tt, 3.3 V, 27 C), slow_cold
(ss, 3.0 V, 0 C, wcs passives) and fast_hot (ff, 3.6 V, 70 C, bcs passives); the minimum and maximum columns
are the extremes over these three. The run is the clean-clone CI run of commit 5b72e8a on 2026-12-22, in which
signoff/tia.toml and signoff/wake_crossing.toml ended SIGNOFF PASS and signoff/coepac.toml SIGNOFF OPEN, with the
pipette loop's gain margin as its one open row.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - characteristic
     - minimum
     - typical
     - maximum
     - limit
     - bench, source
   * - transimpedance Z
     - 16.98 Mohm
     - 25.00 Mohm
     - 33.20 Mohm
     - 23.75 to 26.25 Mohm at typical
     - transfer, extracted core
   * - full-scale error at +-20 nA, vcmd at both ends
     -
     - 0.002 %
     - 0.13 %
     - at most 1 %
     - transfer, extracted core
   * - nonlinearity over +-20 nA, best-fit line
     - 0.0013 % FS
     - 0.0013 % FS
     - 0.14 % FS
     - at most 0.2 % FS (stretch)
     - linearity, extracted core
   * - input noise, 10 Hz to 10 kHz, 10 pF at in
     - 4.63 pA rms
     - 4.79 pA rms
     - 5.30 pA rms
     - at most 8 pA (stretch 5 pA)
     - noise (.noise estimate), extracted core
   * - -3 dB bandwidth, 10 pF at in
     - 19.8 kHz
     - 30.1 kHz
     - 50.2 kHz
     - at least 10 kHz
     - bandwidth, extracted core
   * - peaking of the transimpedance
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
     -
     - bandwidth, extracted core
   * - compensated membrane time constant, code for 70 % of 10 Mohm
     - 315.4 us
     - 326.2 us
     - 335.8 us
     - at most 400 us
     - compensation, extracted core
   * - membrane overshoot in the same run
     -
     - 0 %
     - 0 %
     - at most 5 %
     - compensation, extracted core
   * - compensated fraction at the code for 70 %, mismatch (mean +- 3 sigma, 10 samples)
     - 67.34 %
     - 69.54 %
     - 71.75 %
     -
     - offset, extracted core, typical
   * - wake-up, pd falling to within 1 % of the final output, 10 nA
     - 38.8 us
     - 44.4 us
     - 48.2 us
     - at most 100 us
     - wake, extracted core, sequencer
   * - wake-up at ff, 3.6 V, 0 C with wcs passives
     -
     - 53.2 us
     -
     - at most 100 us, and 90 us (project row)
     - wake, extracted core, signoff/wake_crossing.toml
   * - electrode excursion at wake-up
     - 9.7 mV
     - 13.9 mV
     - 17.3 mV
     - at most 20 mV (project row)
     - wake, extracted core
   * - active supply current, vdda and vddd, sequencer included
     - 187.2 uA
     - 227.4 uA
     - 288.3 uA
     - at most 230 uA at typical
     - transfer, extracted core; the sequencer's own 1.30 uA (routed netlist on the kit's cells, READY) is
       simulated at typical, where the limit applies, so the minimum and maximum are the channel alone
   * - power-down supply current at 70 C, sequencer included
     - 0.11 uA
     - 0.36 uA
     - 1.89 uA
     - at most 2 uA
     - powerdown, extracted core; the sequencer on its routed netlist and the kit's cells in OFF, with the 1 MHz
       clock running
   * - bias cell's own current with bias_en low
     - 0.00012 nA
     - 0.0022 nA
     - 0.11 nA
     - at most 10 nA (project row)
     - startup, schematic bias cell
   * - worst phase margin of the feedback loops
     - 53.4 deg
     - 57.1 deg
     - 60.4 deg
     - at least 45 deg
     - stability, extracted core
   * - bias start-up to within 2 %
     - 2.89 us
     - 2.93 us
     - 3.77 us
     - at most 10 us
     - startup, schematic bias cell
   * - bias start-up, slow_cold at 3.6 V
     -
     -
     - 3.82 us
     - at most 10 us (project row)
     - startup, schematic bias cell
   * - clamp offset, mismatch (mean +- 3 sigma, 10 samples)
     - -2.06 mV
     - -0.05 mV
     - +1.96 mV
     - reported, no trim
     - offset, extracted core, typical
   * - imon at no input as input current, vcmd at vref - 0.2 V and + 0.2 V, mismatch (mean +- 3 sigma, 10
       samples)
     - -71 / -65 pA
     -
     - +69 / +68 pA
     - reported
     - diffamp_error, extracted core, typical
   * - model against transistors, membrane time constant
     - 0.054 %
     - 0.16 %
     - 0.32 %
     - at most 10 %
     - model, model against extracted core
   * - model's membrane time constant
     - 315.2 us
     - 325.7 us
     - 334.8 us
     - at most 400 us (project row)
     - model
   * - model's integrated input noise (transistors beside it)
     - 4.64 pA (4.63)
     - 4.79 pA (4.79)
     - 5.30 pA (5.30)
     -
     - model
   * - overload detector trip, clamp - vref (cell alone)
     - +424 / -424 mV
     - +425 / -425 mV
     - +427 / -426 mV
     - 340 to 550 mV (project rows)
     - overload_detector, schematic
   * - overload detector trips at +-20 nA, vcmd at both ends, detector in the channel
     -
     - 0
     - 0
     - 0 (project row)
     - transfer, extracted core
   * - clamp - vref after code 511 from ready, until the hold removes the code
     - 528.4 mV
     - 536.6 mV
     - 550.0 mV
     - at most 600 mV (project row)
     - overload_recovery, extracted core, sequencer
   * - overload hold after its trip ends
     - 7.6 us
     - 9.7 us
     - 11.6 us
     - at least 5 us (project row)
     - overload_recovery, extracted core, sequencer
   * - trim residual charge, 10 pF and 1 Gohm seal, share of the uncompensated charge
     - 0.0035 %
     - 0.039 %
     - 0.42 %
     - at most 5 % (project row)
     - compensation_pipette, extracted core
   * - trimmed cp_code against the capacitance at in over the corner's step
     - 0.50
     - 0.50
     - 0.76
     - at most 2 steps (project row)
     - compensation_pipette, extracted core
   * - trimmed cp_code for 10 pF
     - 139
     - 153
     - 171
     -
     - compensation_pipette, extracted core
   * - membrane time constant behind 10 pF, trimmed cp_code, code for 70 %
     - 315.6 us
     - 326.8 us
     - 336.6 us
     - at most 400 us (project row)
     - compensation_pipette, extracted core
   * - membrane overshoot in the same run
     - 0 %
     - 0 %
     - 0 %
     - at most 5 % (project row)
     - compensation_pipette, extracted core
   * - the same with the 2 us filter, membrane time constant
     -
     - 308.1 us
     -
     - at most 400 us (project row)
     - compensation_pipette, extracted core, typical
   * - gain margin of the pipette loop, 15 pF, cp_code 255, code for 70 %
     - -3.65 dB
     - -0.64 dB
     - -0.48 dB
     - at least 6 dB (project row, open)
     - stability, extracted core
   * - A5 gain-bandwidth over A1's
     - 1.62
     - 1.67
     - 1.71
     - at least 1.5 (project row)
     - cpamp, schematic
   * - A5 input noise, white and at 1 kHz over white
     - 11.4 nV/rtHz, 1.379
     - 12.3 nV/rtHz, 1.379
     - 14.0 nV/rtHz, 1.389
     - at most 15 nV/rtHz, 1.41 (project rows)
     - cpamp, schematic
   * - A5 and cpdac supply current
     - 45.3 uA
     - 45.5 uA
     - 45.7 uA
     - at most 46 uA at typical (project row)
     - cpamp, schematic
   * - cpdac gain error over cp_code 1, 128 and 255
     - 0.03 step
     - 0.03 step
     - 0.16 step
     - at most 0.5 step (project row)
     - cpamp, schematic
   * - clamp 63 % time after a 50 mV command step, 20 us and 2 us filter
     - 13.9 / 3.02 us
     - 21.8 / 3.92 us
     - 31.0 / 5.09 us
     -
     - cmdamp, schematic with the summer
   * - clamp step when the filter mode changes at rest
     - 0.06 mV
     - 0.08 mV
     - 0.10 mV
     - at most 1 mV (project row)
     - cmdamp, schematic with the summer
   * - supply monitor trip, falling and rising (cell alone)
     - 2.874 / 2.923 V
     - 2.875 / 2.924 V
     - 2.876 / 2.925 V
     - 2.75 to 3.0 V (project rows)
     - vdda_monitor, schematic
   * - supply monitor trip, falling, mismatch (10 samples)
     - 2.871 V
     -
     - 2.890 V
     - 2.75 to 3.0 V (project row)
     - vdda_monitor, schematic, typical
   * - supply monitor, dip start to good falling
     - 0.17 us
     - 0.32 us
     - 0.44 us
     - at most 0.5 us (project row)
     - vdda_monitor, schematic
   * - sequencer bench failures, unknown outputs after reset
     -
     - 0, 0
     -
     - 0, 0
     - sequencer (Icarus, RTL)
   * - sequencer routing violations, worst setup and hold slack
     -
     - 0, 19.78 ns, 0.043 ns
     -
     - 0, at least 0, at least 0
     - flow (stock OpenROAD flow, slow and fast Liberty, 5 % derate)
   * - sequencer's own vddd current at 1 MHz, in READY and in OFF (included in the two supply rows)
     - 0.11 uA (OFF)
     - 1.30 uA (READY), 0.34 uA (OFF at 70 C)
     - 1.79 uA (OFF)
     -
     - transfer and powerdown, routed netlist with its wire capacitance on the kit's cells

Main curves
-----------

Each plot is drawn by ``make datasheet`` (coepac/datasheet.py) from the files that the benches wrote in the CI
run named above, and from the recorded runs of make damping, make model-records and make pipette on this release's
cells (Recorded runs, each with its tree).

.. image:: datasheet_transimpedance.png

Transimpedance against frequency with 10 pF at in (bandwidth bench, extracted core).

.. image:: datasheet_noise_density.png

Input-referred current noise density with 10 pF at in (noise bench, .noise estimate, extracted core).

.. image:: datasheet_compensated_step.png

Membrane of the test cell (10 Mohm in series with 100 pF parallel 10 Gohm) after a 50 mV command step, with the
code for 70 % from the corner's transimpedance (compensation bench, extracted core), beside the uncompensated
1 ms response.

.. image:: datasheet_wake.png

imon after pd falls, 10 nA into in, vcmd at vref - 0.2 V (wake bench, extracted core, sequencer in d_cosim). The
dotted line is the 100 us limit.

.. image:: datasheet_damping.png

Membrane overshoot against alpha: lines from the model's sweep at each corner (make model-records), points
from the transistors (make damping, extracted core), dashed lines at alpha_max = 1 - 2 sqrt(tau_z/tau_a) with
tau_z from the model's fit and tau_a = 1 ms.

.. image:: tia_layout.png

The drawn tia core (layout/tia.py), 162.2 um by 364.4 um, with Cinj at the top above the Rf string, whose lower row of
50 units lies over the clamp well and upper row of 100 units over the output well.

.. image:: datasheet_pipette_trim.png

imon after the trim's 10 mV command step at typical with 10 pF at in behind a 1 Gohm seal, at cp_code 0, at the
trimmed code and one step either side (cp_trim bench of make pipette, extracted core).

Sequencer timing
----------------

The sequencer counts cycles of the 1 MHz clock. pd, bias_ok and the detectors' outputs each pass a two-register
synchroniser.

.. list-table::
   :header-rows: 1

   * - step
     - after
     - cycles
   * - bias_en rises
     - pd falls (synchroniser)
     - 2
   * - cp_code applied
     - bias_en, once bias_ok has been high for 8 cycles and vdda_ok is high
     - at least 16
   * - park and reset switches open
     - cp_code applied
     - 4
   * - code applied, ready rises
     - switches open
     - 64
   * - code removed, ready falls
     - pd rises (synchroniser)
     - 2 to 3
   * - reset and park switches close
     - code removed
     - 8
   * - cp_code to 0
     - switches closed
     - 1
   * - bias_en falls
     - cp_code to 0
     - 1

cp_code (0 to 255) and filter_fast are the sequencer's inputs for pipette-capacitance compensation. The sequencer
applies cp_code while the reset switch is still closed and honours filter_fast only while the applied cp_code is
not 0. A new cp_code while ready is taken with the code removed: ready falls, the applied cp_code glides one step a
cycle to the new value, and the code and ready return on the cycle after. Power-down and a loss of bias_ok take
cp_code to 0 in one step with the switches closed, without a glide. In the channel A5 reaches vinj about 5 us after bias_ok,
before cp_code is applied, so the first step's charge flows through the closed reset switch, and leaves vinj as
soon as the vdda monitor trips.

Two steps of the wake-up follow the bias without the clock. While the bias starts, switches beside the park
switches hold tia_out, through A1's own start, and clamp. When bias_ok rises, the widest of them lets go of tia_out
over a few tenths of a microsecond. About 5 us after bias_ok the rest let go, and A3 reaches clamp through its
switch, having started on its own feedback. All of them close again with the park switches. About 4 us after the park
switches open, the command filter's hold lets go of the filter capacitor, which has followed the vcmd port until
then. The wake-up to within 1 % of the final output is therefore about 22 cycles of counting plus the settling of
the headstage after the reset switch opens: 44.4, 48.2 and 38.8 us at typical, slow_cold and fast_hot (wake bench,
CI run of commit 5b72e8a).

Overload and supply faults
--------------------------

The sequencer reads an overload input in READY, during a glide of cp_code, and in DROP. In READY or a glide an overload removes the code, drops ready,
keeps the channel awake with its switches open and raises overload_flag, which stays high until pd next rises.
After a supply fault (vdda_ok falling in any state past BIAS) it goes to OFF at once, and it wakes again only after
vdda_ok has been high for 128 consecutive cycles, so ripple across the supply monitor's trip point cannot re-wake
the channel. These cases are checked by the sequencer's Icarus testbench.

The overload detector and the supply monitor (cells/vdda_monitor.spice, tripping at 2.875 V falling and 2.924
V rising) are in the channel. The detector watches clamp against vref with a window about 425 mV either side
(cells/overload.spice) and, while a code is applied, imon against vref with a window 850 mV either side
(cells/overload_range.spice), which sees A1 leave its linear range when clamp itself stays inside its window.
A trip acts without the clock: the hold (cells/overload_hold.spice) holds the code's level shifters at code 0
and keeps the overload output high for at least 5 us after the trip ends, longer than the three cycles that the
sequencer needs to remove the code, so a short trip cannot let the code return first. The sequencer learns of it through its synchroniser, then removes the
code, drops ready and raises overload_flag. With code 511 into the test cell, far beyond the damping limit,
clamp peaks at most 0.6 V from vref (row overload_clamp_peak) and the electrode returns to vcmd. The same holds
for the test cell with 10 pF more at in and the code for 70 %, which drives A1 to its rail (make overload,
Recorded runs). A command step large enough to drive A1 to its rail while a code is applied (a 0.4 V step into
10 pF at slow_cold) also removes the code. The monitor acts without the clock: while vdda is low its output holds the level shifters of
the code, park, reset and bias enable at their power-down state and takes A5 off vinj, and the sequencer, through its synchroniser,
goes to OFF and waits for 128 good cycles before it wakes again (make supply-events, Recorded runs).

Choosing the code
-----------------

Measure the transimpedance Z from the slope of imon against a known input current (for example +-2 nA), and
estimate the access resistance Rs. The code for a compensated fraction alpha is
round(512 alpha Rs / Z): 143, 108 and 211 for 70 % of 10 Mohm at typical, slow_cold and fast_hot. The membrane
response stays overdamped up to alpha_max = 1 - 2 sqrt(tau_z/tau_a), with tau_z the transimpedance's time
constant (5.3, 8.0 and 3.2 us, 1/(2 pi f3db)) and tau_a = Rs Cm; for 10 Mohm and 100 pF that is 0.85, 0.82 and
0.89. Codes above alpha = 1 (205, 154 and 301 for 10 Mohm) make the loop unstable.

Compensation needs the access resistance in the path. With the electrode's own capacitance uncompensated the
loop's gain at high frequency is (code/512) Z C / tau_z, which passes 1 from about code 8 with 10 pF, so the
pipette capacitance must be compensated before the series resistance.

Choosing cp_code
----------------

cp_code is chosen in the cell-attached state, with the seal formed and the code at 0, and filter_fast must be low
for every run of the trim: the sequencer honours filter_fast only while cp_code is not 0, so a trim with it high
would give the run at cp_code 0 a different filter from the others and bend the line. Step vcmd by 10 mV and
integrate imon's transient, from its level before the step, over five time constants of the transimpedance and
five of clamp's own rise (about 130 us at typical and 190 us at slow_cold), and take off the seal's steady current
read just after. Do this at cp_code 0 and 128. The charge falls linearly with cp_code, so the code where the line
through the two crosses zero is the trim, and a third run at it gives the residual. One step of cp_code cancels
59 fF at fast_hot, 66 fF at typical and 72 fF at slow_cold (Cinj follows the capacitor corners), so the range is 0
to 15 pF at every corner. A new cp_code while ready is taken by a glide with the code removed, so trim with the
code at 0 and set the code afterwards.

The 2 us command filter (filter_fast) lowers the floor under the compensated membrane time constant, and it is
for use only with the pipette compensated: with cp_code at 0 the sequencer keeps the 20 us filter, because a fast
command step into an uncompensated pipette draws more current than Rf can carry. The summer's 0.5 us lag adds to
both filters.

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - area
     - source
   * - tia core (A1, Rf string, Cf, Cinj, reset switch)
     - 59,111 um2 (162.2 um by 364.4 um)
     - drawn, layout/tia.py, signoff/tia.toml
   * - sequencer
     - 13,949 um2 of core, 380 cells
     - stock OpenROAD flow (flow bench)
   * - the other blocks
     - not drawn
     -

Model
-----

model/coepac.va is a Verilog-A model of the channel for OpenVAF, written without events. Its ports are in,
imon, vcmd, vref, code and cp_code (voltages whose values are the codes), filter_fast (0 or 1, held through a
run) and pd. It carries the transimpedance and its pole tau_z, the mDAC gain, the command filter's two poles, the
summer's limiter, the pipette-capacitance injection cp_step cp_code d(clamp)/dt into in, Rf's current noise and
A1's input voltage noise (white and flicker) between clamp and in, and a continuous wake-up ramp after pd falls.
It leaves out the summer's 0.5 us lag and the second-order shape of the tia's own loop. The model bench
fits its card at each corner from short simulations of the transistors and compares the model's compensated
membrane time constant with the transistors' in the same run.

The fitted cards of the CI run named under the electrical characteristics:

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - slow_cold
     - fast_hot
   * - transimpedance z
     - 25.00 Mohm
     - 33.23 Mohm
     - 16.98 Mohm
   * - tau_z (pole at the transistors' -3 dB point)
     - 5.288 us
     - 8.042 us
     - 3.173 us
   * - mDAC gain g_dac
     - 0.99944
     - 0.99954
     - 0.99929
   * - command filter pole tau_cmd, and tau_cmd_fast with filter_fast
     - 22.02 us, 3.94 us
     - 31.79 us, 5.41 us
     - 13.89 us, 2.74 us
   * - injection per step of cp_code, cp_step
     - 65.66 fF
     - 72.20 fF
     - 58.67 fF
   * - input current noise (white)
     - 25.6 fA/rtHz
     - 21.2 fA/rtHz
     - 33.3 fA/rtHz
   * - A1 and clamp voltage noise, white and flicker corner
     - 93.6 nV/rtHz, 2.8 kHz
     - 97.3 nV/rtHz, 2.4 kHz
     - 89.2 nV/rtHz, 4.0 kHz
   * - wake-up delay and time constant
     - 18.5 us, 4.29 us
     - 18.5 us, 6.76 us
     - 18.5 us, 3.52 us

The model's wake-up leaves out the electrode kick while the bias starts, and after pd rises it uses the same
delay as at wake-up, while the sequencer removes the code at once. The long records that use the model (membrane
against alpha, the full noise spectrum, linearity in fine steps) are in the reference manual's Recorded runs.

Open items
----------

Every row of the specification is met at the three corners, and every project row but the pipette loop's gain
margin (-3.65 dB at fast_hot against 6 dB), which signoff/pending lists with its six recorded attempts (Design
notes, Gain margin of the pipette loop). The specification's crossings of its ranges, the damping limit, the
model's records and agreement behind the pipette, and the pipette compensation beyond CI were run on this
release's cells and are in the reference manual's Recorded runs.
