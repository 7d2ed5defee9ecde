Recorded runs
=============

These runs sit outside CI because no row of the specification reads them. They are run by make targets, and their
results are kept here, failures too. Every channel figure comes from the tia core's extracted layout (capacitance
only) with the other blocks as schematics. The gm/ID tables and the pair's gm/ID come from the kit's models and the
schematic of A1. Each section names its tree. The damping limit, the model records, make pipette and the crossings were run on
this release's cells, with a third of Rf's wells on clamp; the supply events, the overload runs and the gm/ID tables
come from the trees that their sections name.

Supply events (make supply-events)
----------------------------------
The bench supply_events runs the whole channel from zero (uic) with the sequencer in d_cosim and both
detectors in the channel. vdda and vddd rise over 2 us, pd falls at 5 us, the code is 143 and the electrode is
the compensation test cell (10 Mohm, 100 pF). While the channel is ready, vdda dips to 2.0 V from 250 us to
261 us (1 us edges); from 600 us to 900 us it ripples as a 40 kHz triangle between 2.70 and 3.05 V, across
the monitor's trip points. The tia core is simulated from its extracted layout (capacitance only) and every
other block from its schematic. Run on the tree of commit f1da90d (make supply-events, 21 December 2026); the
excursion is the largest |in - vcmd| in each window:

.. list-table::
   :header-rows: 1

   * - corner
     - ready rises
     - ready falls in the dip
     - ready again
     - at rest before the dip, 230 to 249 us
     - in the dip, 249 to 300 us
     - wake-up after the dip, 300 to 590 us
     - ripple, 600 to 910 us
   * - typical
     - 87.3 us
     - 253.3 us
     - 471.4 us
     - 0.31 mV
     - 47.5 mV
     - 35.5 mV
     - 47.1 mV
   * - slow_cold
     - 87.3 us
     - 252.3 us
     - 471.3 us
     - 1.56 mV
     - 62.4 mV
     - 32.8 mV
     - 59.4 mV

In the dip the monitor holds the level shifters within a microsecond, so the code is removed and the park
switches close without the clock, and the sequencer goes to OFF through its synchroniser. The electrode then
stays within 63 mV of vcmd, where without the monitor the same dip moved it by 1024 mV (typical) and 882 mV
(slow_cold) in an earlier release. The sequencer wakes the channel again only after vdda has been good for
128 cycles. That wake-up moves the electrode by 33 to 36 mV, against 100 to 108 mV before the clamp switch and
the wide tia_out switch (Design notes, Electrode kick at bias start). This bench has the compensation test cell on
in where the wake bench has 10 pF, and its re-wake was not traced further.
Under the ripple the bias enable stays low (at most 1.7 mV) and ready does not rise again until the ripple has
ended, so the channel is not re-woken every 94 us; the electrode, parked, moves by up to 59 mV with the supply.

On this release's cells, with A5 taken off vinj when the monitor trips or bias_ok falls (Design notes, Supply dip
excursion after the pipette compensation), the same bench gave (tree of commit 2d07f43, whose cells are those of
the CI run of commit 4e8ed4b, 22 December 2026):

.. list-table::
   :header-rows: 1

   * - corner
     - ready rises
     - ready falls in the dip
     - ready again
     - at rest before the dip, 230 to 249 us
     - in the dip, 249 to 300 us
     - wake-up after the dip, 300 to 590 us
     - ripple, 600 to 910 us
   * - typical
     - 91.3 us
     - 253.3 us
     - 475.4 us
     - 0.06 mV
     - 71.3 mV
     - 26.7 mV
     - 60.7 mV
   * - slow_cold
     - 92.4 us
     - 252.3 us
     - 475.3 us
     - 0.69 mV
     - 80.1 mV
     - 25.9 mV
     - 76.8 mV

The dip moves the electrode further than in the release before A5 and Cinj (47.5 and 62.4 mV): vdda's fall moves
A5's output, and through Cinj the tia, before the monitor trips (Design notes, Supply dip excursion after the
pipette compensation). Under the ripple the bias enable stays below 3.4 mV and ready rises again only after it.

The bench vdda_late powers vddd from the start and releases pd at 5 us, ramps vdda from 0 at 200 us to its level
at 220 us, and dips it to 2.0 V from 450 us to 460 us while ready, with the same code, cell and netlist:

.. list-table::
   :header-rows: 1

   * - corner
     - ready rises
     - ready falls in the dip
     - ready again
     - largest excursion before 440 us
     - largest excursion from 440 to 750 us
   * - typical
     - 295.3 us
     - 453.3 us
     - 671.4 us
     - 283 mV
     - 168 mV
   * - slow_cold
     - 297.4 us
     - 314.3 us
     - 671.3 us
     - 290 mV
     - 243 mV

The excursion before 440 us is the start from zero, where vcmd charges through its 1 kohm source ahead of the
electrode. The run does not print the excursion within the dip alone; the supply_events bench above does. At
slow_cold ready fell at 314.3 us, 17 us after it rose and well before the dip, and rose again at 671.3 us, after
the dip and the counted good time. A copy of the deck that recorded the detectors (slow_cold, stopped at 340 us,
not kept) showed the overload path at work: the test cell's membrane, left charged while vdda was absent, still
drew about 26 nA when the code applied at ready, imon stood 0.89 V below vref, beyond the imon window's 0.85 V, and
the hold removed the code at 312 us, after which the sequencer raised the flag and dropped ready. On the previous
release's cells, without the imon window, ready fell only in the dip.

On the tree of commit 2d07f43 (the cells of the CI run of commit 4e8ed4b, 22 December 2026) vdda_late gave: at
typical, ready at 299.3 us, falling in the dip at 453.3 us and rising again at 675.4 us, with 216 mV before 440 us
and 178 mV from 440 to 750 us; at slow_cold, ready at 303.3 us, falling at 330.3 us, before the dip, as above, and
rising again at 675.4 us, with 259 and 261 mV. Which part of the slow_cold run the 261 mV comes from was not traced.

Supply events with the pipette compensation (make supply-events)
----------------------------------------------------------------
The bench supply_events_pipette repeats supply_events with a 10 pF pipette capacitance from in to ground beside
the test cell and cp_code at its trimmed value for 10 pF (153 at typical, 139 at slow_cold, 171 at fast_hot,
picked by the corner's supply). vcmd sits at vref + 0.2 V, the top of the command range, where vinj stands
furthest from vcmd, and the membrane starts at vcmd, so the cell is at rest when the dip comes. The sequencer
applies cp_code at wake-up, and the vdda monitor's hold leaves it set. The tia core is simulated from its extracted
layout (capacitance only) and every other block from its schematic. Run on the tree of commit 3fed56b (make
supply-events at typical and slow_cold, and the same bench alone at fast_hot, 22 December 2026), with the windows
of supply_events:

.. list-table::
   :header-rows: 1

   * - corner
     - cp_code
     - ready rises
     - ready falls in the dip
     - ready again
     - at rest before the dip, 230 to 249 us
     - in the dip, 249 to 300 us
     - wake-up after the dip, 300 to 590 us
     - ripple, 600 to 910 us
   * - typical
     - 153
     - 91.3 us
     - 253.3 us
     - 475.3 us
     - 0.49 mV
     - 68.9 mV
     - 12.4 mV
     - 59.5 mV
   * - slow_cold
     - 139
     - 91.3 us
     - 252.3 us
     - 475.3 us
     - 3.19 mV
     - 78.0 mV
     - 11.9 mV
     - 67.8 mV
   * - fast_hot
     - 171
     - 91.4 us
     - 253.4 us
     - 475.4 us
     - 0.14 mV
     - 72.3 mV
     - 14.5 mV
     - 59.4 mV

cp_code reached the channel at every corner. The sum of the cp shifters' outputs, read against vdda, is the
trimmed code while ready and again after the wake-up that follows the dip, and zero in the dip, where the sequencer
has gone to OFF and cleared it:

.. list-table::
   :header-rows: 1

   * - corner
     - cp_code at the shifters at 245 us, 258 us and 580 us
     - vinj - vcmd at rest, 230 to 249 us
     - largest abs(vinj - vcmd) in the dip, 249 to 300 us
   * - typical
     - 153, 0, 153
     - 239 mV
     - 268 mV
   * - slow_cold
     - 139, 0, 139
     - 223 mV
     - 237 mV
   * - fast_hot
     - 171, 0, 171
     - 257 mV
     - 303 mV

The largest excursion in the dip comes 0.4 to 0.6 us after vdda starts to fall, as the monitor's hold acts and
clamp falls to 102 to 128 mV below vcmd. vinj first rises by 14 to 46 mV beyond its rest value, then falls with
clamp and goes on falling while vdda stands at 2.0 V, to 135 mV (typical), 140 mV (slow_cold) and 137 mV
(fast_hot) below vcmd, until the sequencer stops the bias and clears cp_code 2.3 to 3.4 us after the dip starts.
It then returns to vcmd through the park's 400 kohm. From 1.5 us after the dip starts, in stays within 7.5 mV of
vcmd through that slide, held by the closed reset switch and the tia_out park. Ready rises again only after the
ripple (1105.3 to 1111.4 us), the bias enable stays below 3.5 mV under the ripple, and the overload flag is low at
the end at every corner.

The supply_events bench, without the pipette and with cp_code 0 and vcmd at vref, was run at typical on the same
tree for comparison. Ready rose at 91.3 us, fell at 253.3 us and rose again at 475.4 us, and the excursion was
0.29 mV at rest, 94.2 mV in the dip, 27.5 mV at the wake-up and 84.7 mV under the ripple. These are larger than the
figures above for commit f1da90d, which came before A5 and Cinj were placed in the channel, and the rise was not
traced further. With the pipette and cp_code set the dip moved the electrode less, but the two benches differ in
the pipette, cp_code and vcmd, and no run separates them. A copy of the new deck with cp_code 0 (typical, not kept)
cannot make that comparison. The code for 70 % cannot carry the uncompensated 10 pF, as in the overload bench, so
the overload hold took the channel out of ready at 106.3 us, before the dip.

The first run of the deck started the membrane at vref. At typical the cell still drew about 20 nA when the code
applied at ready, the overload flag rose, ready fell at 106.3 us with the electrode 255 mV from vcmd, and the dip
found the channel in the hold (57.2 mV in the dip). The wake-up after the dip tripped the same way, with the
electrode 249 mV from vcmd. The deck now starts the membrane at vcmd.

With A5 taken off vinj when the monitor trips or bias_ok falls, supply_events_pipette gave on the tree of commit
2d07f43 (the cells of the CI run of commit 4e8ed4b, typical and slow_cold, 22 December 2026) 0.13 and 1.54 mV at
rest, 29.1 and 33.6 mV in the dip, 8.9 and 7.8 mV at the wake-up after it and 19.8 and 27.8 mV under the ripple, with
cp_code 153 and 139 at ready, 0 in the dip and back after the wake-up, vinj 238 and 220 mV from vcmd at rest and
at most 262 and 230 mV from it in the dip, and the overload flag low at the end. fast_hot was not run on these
cells.

Codes beyond the damping limit (make overload)
----------------------------------------------
Both benches run the whole channel from zero (uic) with the sequencer in d_cosim and the overload detector and
supply monitor in the channel. pd falls at 5 us, ready rises at 87.3 us at every corner, and the sequencer
applies the code with it. The tia core is simulated from its extracted layout (capacitance only) and every
other block from its schematic. Run on the tree of commit f1da90d (make overload, 21 December 2026).

The bench overload_recovery applies code 511 into the compensation test cell (10 Mohm, 100 pF) with vcmd at
vref, for 160 us. The compensation loop runs away from ready until clamp leaves the detector's window. The trip
holds the code shifters at code 0 at once, and the sequencer, through its synchroniser, then drops ready and
raises the flag. The project row overload_clamp_peak holds the largest clamp - vref after ready to 600 mV, and
overload_hold_stretch holds the time for which the hold outlasts its trip input to at least 5 us.

.. list-table::
   :header-rows: 1

   * - corner
     - detector trips
     - overload flag rises
     - largest clamp - vref after ready
     - hold after the trip ends
     - electrode from vcmd, 150 to 160 us
     - ready and flag at the end
   * - typical
     - 115.2 us
     - 117.3 us
     - 535.0 mV
     - 9.7 us
     - -0.089 mV
     - low, high
   * - slow_cold
     - 115.0 us
     - 117.3 us
     - 527.8 mV
     - 11.6 us
     - -0.078 mV
     - low, high
   * - fast_hot
     - 120.9 us
     - 123.3 us
     - 553.2 mV
     - 7.6 us
     - -0.113 mV
     - low, high

Bit 8's shifter output stands at vdda 2.7 us after ready at every corner, so the code is applied at wake-up, and
at the end the hold is released, because the sequencer's own code lines are low in HOLD. At fast_hot clamp stood
at 476 mV when the detector's output rose and at 542 mV 100 ns later (tree of commit 7794ce5), the kick of the
code's removal. On the tree of commit 721f50e, where only the sequencer removed the code, the same code reached
1115, 1086 and 1088 mV at typical, slow_cold and fast_hot (a 300 us deck with a 50 mV command step at 120 us).

The bench overload applies the code for 70 % at the corner into the same cell with 10 pF more at in, beside it,
and steps vcmd by 50 mV at 120 us of a 300 us record. The 10 pF makes the compensation loop run away as in Design
notes, Bare capacitive electrode with compensation, and on the tree before commit 24a7557 the channel settled at
typical with clamp 366 mV from vref, inside the clamp window, and imon at its rail, so the code stayed applied.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - overload flag rises
     - clamp - vref after ready, highest and lowest
     - lowest imon - vref
     - electrode from vcmd, 280 to 300 us
     - ready and flag at the end
   * - typical
     - 143
     - 98.3 us
     - 223 mV, -13 mV
     - -1307 mV
     - -0.15 mV
     - low, high
   * - slow_cold
     - 108
     - 96.3 us
     - 170 mV, -9 mV
     - -1313 mV
     - -0.29 mV
     - low, high
   * - fast_hot
     - 211
     - 94.3 us
     - 337 mV, -18 mV
     - -1274 mV
     - -0.18 mV
     - low, high

imon runs to A2's rail within a few microseconds of ready, the imon window trips, and the hold keeps the code
shifters at code 0. The sequencer then drops ready and raises the flag, and the electrode returns to vcmd. The
code at the shifters' outputs 1.5 us after ready equals the applied code at every corner, and at the end the hold
is released. After the code's removal imon overshoots to at most 930 mV above vref while the loop recovers.

The compensation bench below holds the code from bench sources through 1 kohm, with no sequencer, so only the
hold can remove it, and shows the channel that the detector protects. It measures the transimpedance at 1 Hz about
the ready state, then holds the channel ready with the code applied, lets it settle for 3 ms as its operating
point, and steps the command by 50 mV at 200 us of a 1.7 ms record. overload_code_511 applies code 511, and
overload_alpha_95 the code for alpha 0.95. The bench prints whether the channel was at rest in the ready state
before the step, the largest excursion of clamp from vcmd after the step, and clamp's value at the end of the
record. On the tree of commit f1da90d overload_code_511 stopped at every corner in its operating point
("Transient op failed, timestep too small"), and overload_alpha_95 at slow_cold 82 us after the step (timestep
too small). The figures of the runs that stopped are those of the previous release, before the detectors were in
the channel.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - code
     - alpha
     - ready before the step
     - clamp peak from vcmd
     - clamp at the end
     - overshoot
   * - overload_code_511, previous release
     - typical
     - 511
     - 2.50
     - no
     - 706 mV
     - 704 mV
     - not printed
   * - overload_code_511, previous release
     - slow_cold
     - 511
     - 3.32
     - no
     - 740 mV
     - 643 mV
     - not printed
   * - overload_code_511, previous release
     - fast_hot
     - 511
     - 1.70
     - no
     - 851 mV
     - -689 mV
     - not printed
   * - overload_alpha_95
     - typical
     - 195
     - 0.952
     - yes
     - 343 mV
     - -0.10 mV
     - 21.4 %
   * - overload_alpha_95, previous release
     - slow_cold
     - 146
     - 0.947
     - yes
     - 334 mV
     - -0.44 mV
     - 30.5 %
   * - overload_alpha_95
     - fast_hot
     - 286
     - 0.949
     - yes
     - 458 mV
     - -0.12 mV
     - 11.5 %

At code 511 the compensation loop has a gain above one, and the channel has no ready state at any corner. In the
previous release's records clamp sat against one bound of the summer's diode limiter while the membrane charges
through the access resistance, then flips to the other bound. In the records the flips came 0.93 ms apart at
fast_hot, and only one flip fell inside the 1.7 ms record at typical and at slow_cold. The electrode follows clamp
and moves by up to 0.83 V from vcmd, and imon is driven to the ends of its swing. The limiter bounds the excursion,
but not at the planned 0.55 V; in the channel with the sequencer, the overload detector removes the code (above).

At alpha 0.95, past the damping limit, the channel is ready and the step rings. Clamp moves by up to 0.46 V from
vcmd, inside the detector's window, and ends within 0.5 mV of it, so the channel recovers without help.

Overload with the pipette compensation (make overload)
------------------------------------------------------
The bench overload_pipette is the overload bench with a 10 pF pipette capacitance beside its cell and its 10 pF,
and cp_code trimmed for the pipette (153 at typical, 139 at slow_cold, 171 at fast_hot). The pipette is
compensated, and the overload bench's own 10 pF still makes the series-resistance loop run away, so the detector
removes the code while cp_code stays set. vcmd steps by 50 mV at 120 us of a 300 us record, as in the overload
bench. The tia core is simulated from its extracted layout (capacitance only) and every other block from its
schematic. Run on the tree of commit 3fed56b (make overload, 22 December 2026):

.. list-table::
   :header-rows: 1

   * - corner
     - code, cp_code
     - ready rises
     - detector trips
     - overload flag rises
     - clamp - vref after ready, highest and lowest
     - imon - vref after ready, highest and lowest
     - electrode from vcmd, 280 to 300 us
     - vinj - vcmd, 280 to 300 us
     - ready and flag at the end
   * - typical
     - 143, 153
     - 91.4 us
     - 101.0 us
     - 103.3 us
     - 206 mV, -1 mV
     - 783 mV, -1310 mV
     - -0.15 mV
     - 58.5 mV
     - low, high
   * - slow_cold
     - 108, 139
     - 91.4 us
     - 108.1 us
     - 110.3 us
     - 50 mV, -182 mV
     - 1369 mV, -891 mV
     - -0.30 mV
     - 53.0 mV
     - low, high
   * - fast_hot
     - 211, 171
     - 91.4 us
     - 97.7 us
     - 100.3 us
     - 50 mV, -376 mV
     - 1236 mV, -615 mV
     - -0.17 mV
     - 58.7 mV
     - low, high

At every corner the code at the shifters' outputs 1.6 us after ready (93 us) equals the applied code, and cp_code
at the cp shifters equals the trimmed code then and over the last 20 us. The hold therefore removed the
series-resistance code alone, and the electrode ended back at vcmd with ready low and the flag high while vinj
carried the compensation of the pipette for the 50 mV step. The hold is released at the end at every corner. The
runaway went toward positive clamp at typical and toward negative clamp at slow_cold and fast_hot. Within 0.3 us
of the trip vinj reached 405 mV above vcmd at typical and 343 mV and 838 mV below it at slow_cold and fast_hot,
and the electrode 138 mV above and 123 mV and 238 mV below it. The 238 mV at fast_hot is the largest electrode
excursion of the three runs. The overload bench records no electrode peak at fast_hot to set it against.

The overload bench itself, run at typical on the same tree for comparison, gave ready at 91.3 us, the trip at
102.8 us, the flag at 105.3 us, clamp - vref between 50 and -233 mV, imon - vref between 1396 and -899 mV, the
electrode 130 mV below vcmd at the trip and 0.15 mV below it at the end, with ready low and the flag high. Its code
at the shifters, read at 89 us, was 0, because on this tree ready rises at 91.3 us and not at 87.3 us as on the
tree of commit f1da90d. The figures in the section above, and that bench's read time, belong to the older tree.

Damping limit (make damping)
----------------------------
The compensation bench is run at every corner with the code for alpha 0.80, 0.85 and 0.90 of the 10 Mohm access
resistance, and with 0.95 at fast_hot. The specification's damping limit is alpha_max = 1 - 2 sqrt(tau_z/tau_a),
with tau_a = 10 Mohm x 100 pF = 1 ms and tau_z = 1/(2 pi f3db) from the bandwidth bench at the same corner and on
the same tree. The measured limit lies between the last alpha with 0 % overshoot and the first with an overshoot
above 0 %. Both benches simulate the tia core from its extracted layout (capacitance only) and every other block
from its schematic. Run on the tree of commit 41b9b9c, with a third of Rf's wells on clamp (make damping, 22
December 2026); the bandwidth figures are from the bench runs of the same cells in Design notes, Ringing of the tia
with Cinj at in.

.. list-table::
   :header-rows: 1

   * - corner
     - alpha
     - code
     - membrane time constant
     - overshoot
   * - typical
     - 0.801
     - 164
     - 230 us
     - 0 %
   * - typical
     - 0.850
     - 174
     - 192 us
     - 0.13 %
   * - typical
     - 0.899
     - 184
     - 162 us
     - 8.77 %
   * - slow_cold
     - 0.798
     - 123
     - 251 us
     - 0 %
   * - slow_cold
     - 0.850
     - 131
     - 216 us
     - 2.79 %
   * - slow_cold
     - 0.902
     - 139
     - 188 us
     - 15.7 %
   * - fast_hot
     - 0.799
     - 241
     - 218 us
     - 0 %
   * - fast_hot
     - 0.849
     - 256
     - 172 us
     - 0 %
   * - fast_hot
     - 0.899
     - 271
     - 137 us
     - 2.47 %
   * - fast_hot
     - 0.949
     - 286
     - 153 us
     - 16.2 %

.. list-table::
   :header-rows: 1

   * - corner
     - f3db
     - tau_z
     - alpha_max by the formula
     - alpha_max measured
   * - typical
     - 30.1 kHz
     - 5.29 us
     - 0.855
     - 0.801 to 0.850
   * - slow_cold
     - 19.8 kHz
     - 8.04 us
     - 0.821
     - 0.798 to 0.850
   * - fast_hot
     - 50.2 kHz
     - 3.17 us
     - 0.887
     - 0.849 to 0.899

At slow_cold and at fast_hot the formula falls inside the measured interval. At typical the overshoot at 0.850
is 0.13 %, so the response there is close to critical damping, and the formula's 0.855 lies just above the
interval. The transimpedance shows no peaking at any corner with these cells, so it is closer to the single pole
that the formula assumes than in the previous release, whose record (tree of commit 721f50e, 90 of Rf's wells on
clamp, no Cinj) put alpha_max between 0.850 and 0.899 at typical and between 0.899 and 0.949 at fast_hot.

Crossings (make crossings)
--------------------------
The specification's ranges allow corners that the three sign-off corners leave out: the other end of vdda for the
slow cold and the fast hot transistors, and the resistors and capacitors at the opposite extreme to the
transistors. records/crossings.toml includes signoff/coepac.toml and adds these four crossings as corners. It sits
outside signoff/, so CI, which runs every configuration there, does not run them. make crossings runs the
shortest bench of each block at each crossing with signoff sim, and goes on past a missed row.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - vdda
     - vddd
     - temperature
     - res and cap
   * - slow_cold_high_supply
     - ss
     - 3.6 V
     - 1.32 V
     - 0 C
     - wcs
   * - fast_hot_low_supply
     - ff
     - 3.0 V
     - 1.08 V
     - 70 C
     - bcs
   * - slow_hot_low_passives
     - ss
     - 3.0 V
     - 1.08 V
     - 70 C
     - bcs
   * - fast_cold_high_passives
     - ff
     - 3.6 V
     - 1.32 V
     - 0 C
     - wcs

For the two crossings of passives against transistors, vdda is the end that is worse for the transistors: 3.0 V
for the slow devices, where the headroom is smallest, and 3.6 V for the fast ones, where current, speed and
leakage are highest. The channel holds no HBT, and hbt is set with the transistors. The powerdown row is read at
70 C, so its bench runs at 70 C at every crossing.

Every figure below is from the tia core's extracted layout (capacitance only) with the other blocks as
schematics, except startup, which simulates the bias cell alone. The wake bench was run on the cells of commit
4e8ed4b (the cold crossings with signoff sim on records/crossings.toml on the tree of commit 2d07f43, whose cells
are the same, the hot ones from a scratch copy of the same cells, 22 December 2026), and every other bench on the tree of commit 41b9b9c, with the same
cells but the park cell before the holds of Design notes, Electrode kick at the crossings (make crossings without
the wake bench, CROSSING_JOBS=2, 22 December 2026). Both have a third of Rf's wells on clamp and bias_ok after the
bias lines.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_hot_low_passives
     - fast_cold_high_passives
     - limit
   * - startup
     - bias start-up to 2 %
     - 3.82 us
     - 3.13 us
     - 3.54 us
     - 3.77 us
     - at most 10 us
   * - startup
     - bias_ok after the lines
     - 0.79 us
     - 0.75 us
     - 1.17 us
     - 0.95 us
     - at least 0 us (project row)
   * - bandwidth
     - -3 dB bandwidth
     - 19.7 kHz
     - 50.1 kHz
     - 50.1 kHz
     - 19.7 kHz
     - at least 10 kHz
   * - bandwidth
     - peaking
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
     - at most 0.5 dB (project row)
   * - noise
     - input noise, 10 Hz to 10 kHz, 10 pF
     - 4.62 pA
     - 5.28 pA
     - 5.29 pA
     - 4.57 pA
     - at most 8 pA (stretch 5)
   * - linearity
     - nonlinearity over +-20 nA
     - 0.145 % FS
     - 0.002 % FS
     - 0.002 % FS
     - 0.151 % FS
     - at most 0.2 % FS (stretch)
   * - linearity
     - transimpedance
     - 33.20 Mohm
     - 16.98 Mohm
     - 16.98 Mohm
     - 33.20 Mohm
     - 23.75 to 26.25 Mohm at typical only
   * - linearity
     - active supply current
     - 189.9 uA
     - 284.4 uA
     - 296.4 uA
     - 183.3 uA
     - at most 230 uA at typical only
   * - powerdown
     - power-down current at 70 C
     - 0.00386 uA
     - 0.0885 uA
     - 0.00343 uA
     - 0.0994 uA
     - at most 2 uA
   * - wake
     - wake-up to 1 %, 10 nA
     - 52.0 us
     - 39.2 us
     - 39.2 us
     - 53.2 us
     - at most 100 us
   * - wake
     - electrode excursion while the bias starts
     - 17.6 mV
     - 13.1 mV
     - 17.4 mV
     - 17.4 mV
     - at most 20 mV (project row)
   * - stability
     - worst phase margin
     - 60.7 deg (diffamp)
     - 52.8 deg (summer)
     - 51.4 deg (summer)
     - 60.2 deg (diffamp)
     - at least 45 deg
   * - stability
     - pipette loop gain margin
     - -0.52 dB
     - -3.37 dB
     - -1.96 dB
     - -0.48 dB
     - at least 6 dB (project row, pending)

Every block works at every crossing, and every row of the specification holds. The transimpedance and the
bandwidth follow the rhigh corner of Rf, not the transistors, and the transimpedance peaks at none of them. The
electrode kick at wake-up meets the project's 20 mV at every crossing, with 17.4 to 17.6 mV at three of them.
At slow_hot_low_passives what is left is a spike of about 0.15 us at the bias start from A1's own start inside the
drawn core (Design notes, Electrode kick at the crossings). The wake-up holds with at least 46 us to spare. The crossing that once
came closest, fast_cold_high_passives (100.55 us on the tree of commit c9b157a), is kept in CI by
signoff/wake_crossing.toml, with a row at the specification's 100 us and one at 90 us.

The pipette loop's gain margin misses its 6 dB at every crossing as at the sign-off corners (signoff/pending). The
noise misses its stretch figure of 5 pA at the two hot crossings (5.28 and 5.29 pA), as at fast_hot. The active
current reaches 296 uA at slow_hot_low_passives and 284 uA at fast_hot_low_supply, and the specification sets its
230 uA at typical only.

Pipette-capacitance compensation (make pipette)
-----------------------------------------------

make pipette runs each of its benches at the three corners on the extracted core with the other blocks as
schematics, each from its own ready state and its own trim (10 pF at `in` behind a 1 Gohm seal, 10 mV command
steps, filter_fast low, the window holding the whole transient with the seal's current taken off). The runs below
are one call of make pipette with PIPETTE_JOBS=2 on the tree of commit 41b9b9c, with a third of Rf's wells on
clamp (22 December 2026).

The trim (cp_trim, with the residual one step either side of the trimmed code, signed, as a share of the
uncompensated charge):

.. list-table::
   :header-rows: 1

   * - corner
     - trimmed cp_code
     - residual
     - one step below
     - one step above
     - against the capacitance at in
   * - typical
     - 153
     - 0.039 %
     - -0.69 %
     - +0.61 %
     - 0.50 step
   * - slow_cold
     - 139
     - 0.0035 %
     - -0.72 %
     - +0.72 %
     - 0.58 step
   * - fast_hot
     - 171
     - 0.42 %
     - -1.00 %
     - +0.16 %
     - 0.76 step

The test cell behind the pipette with the trimmed code and the code for 70 %:

.. list-table::
   :header-rows: 1

   * - case
     - typical
     - slow_cold
     - fast_hot
   * - 2 us filter, membrane time constant (overshoot)
     - 308.1 us (0 %)
     - 308.8 us (0 %)
     - 304.4 us (0 %)
   * - 20 us filter, cp_code one step below
     - 326.2 us (0 %)
     - 335.9 us (0 %)
     - 315.1 us (0 %)
   * - 20 us filter, cp_code one step above
     - 327.6 us (0 %)
     - 337.8 us (0 %)
     - 316.2 us (0 %)
   * - 15 pF, trimmed cp_code (229, 208, 255)
     - 326.9 us (0 %)
     - 336.8 us (0 %)
     - stopped (see below)

With 15 pF the trim reaches full scale at fast_hot, where one step is 59 fF and 255 steps 15.0 pF, and leaves
1.10 % of the charge and 1.99 steps against the capacitance at `in`. The step's transient operating point there
stopped ("timestep too small") in all three of its attempts, as in the record of the previous release. This is the
case of the pipette loop's gain margin (-3.65 dB at fast_hot with 15 pF and the code for 70 %, signoff/pending):
with the loop gain above one at its phase crossing there is no stable state with the code for 70 % to start from.
The membrane's figures one step either side of the trim differ from the trimmed code's by less than 1 us.

The input noise, 10 Hz to 10 kHz, with the 10 pF pipette compensated at the trimmed code (pipette_noise, .noise
estimate) is 3.91 pA at typical, 3.82 pA at slow_cold and 5.04 pA at fast_hot, against 4.79, 4.63 and 5.30 pA at
cp_code 0 (noise bench, same cells): the injection cancels the clamp node's noise through the pipette, while A1's
and A5's own noise act through the pipette and Cinj together. fast_hot misses the 5 pA stretch figure by 0.04 pA.

gm/ID (make gmid)
-----------------
make gmid sweeps sg13_hv_nmos and sg13_hv_pmos of 10 um width at a drain-source voltage of 0.6 V (magnitude) with
the body on the source, VGS from 0.1 V to 2.0 V in 5 mV steps, at the lengths the channel uses: 0.6 um (NMOS) or
0.5 um (PMOS), 1, 2, 4 and 8 um. One ngspice run a corner covers typical (tt, 27 C) and ss and ff each at 0 C and
70 C, with the kit's cornerMOShv.lib. Drain current, gm, gds and Cgg are the PSP model's own operating-point
values, so gm/ID, the current density ID/(W/L), the intrinsic gain gm/gds and the transit frequency
gm/(2 pi Cgg) need no numerical derivative. The tables are written to build/gmid/CORNER_KIND.csv, one row a bias
point, and are not committed. The whole target takes about 5 seconds.

.. figure:: gmid.png

   Current density, intrinsic gain and transit frequency against gm/ID, from make gmid.

At gm/ID = 15 /V and typical, the tables give:

.. list-table::
   :header-rows: 1

   * - device
     - L
     - ID/(W/L)
     - gm/gds
     - fT
     - gm/ID at low current
   * - sg13_hv_nmos
     - 0.6 um
     - 565 nA
     - 60
     - 1.75 GHz
     - 29.1 /V
   * - sg13_hv_nmos
     - 4 um
     - 382 nA
     - 347
     - 24 MHz
     - 28.2 /V
   * - sg13_hv_pmos
     - 0.5 um
     - 137 nA
     - 214
     - 545 MHz
     - 25.6 /V
   * - sg13_hv_pmos
     - 4 um
     - 123 nA
     - 2590
     - 7.1 MHz
     - 25.1 /V

The last column is the largest gm/ID of the sweep above 0.1 nA a square, where the curve has flattened into weak
inversion. It falls from 27.6 /V (ss, 0 C) to 21.7 /V (ff, 70 C) for the 4 um PMOS.

A1's input pair
~~~~~~~~~~~~~~~
The bench gmid simulates the schematic opamp_ln of cells/opamp_ln.spice as a follower at 1.4 V, with its bias
line from the bias cell and the other four lines loaded as in the channel, and reads gm and the drain current
of both pair devices (Xm1, Xm2, 200 um by 4 um, ten fingers). It takes about 3 seconds a corner. The drawn core's
extraction renumbers the devices, so the bench reads the schematic on purpose and says so in its log.

.. list-table::
   :header-rows: 1

   * - corner
     - gm/ID of the pair
     - drain current
     - bias line
     - weak-inversion gm/ID, 4 um PMOS
   * - typical
     - 13.6 /V
     - 8.33 uA
     - 1.03 uA
     - 25.1 /V
   * - slow_cold
     - 15.3 /V
     - 6.86 uA
     - 0.86 uA
     - 27.6 /V
   * - fast_hot
     - 11.6 /V
     - 10.6 uA
     - 1.31 uA
     - 21.7 /V

The tables, read at the pair's current density (167 nA a square at typical), give the same gm/ID within 0.1 /V.
The pair works at 53 to 55 % of the weak-inversion gm/ID at every corner, an inversion coefficient of about 1.6 by
the EKV relation, which is moderate inversion rather than weak inversion.

Model records (make model-records)
----------------------------------
The bench model_records fits the Verilog-A model at each corner from the same block simulations as the model
bench (the channel with the tia core's extracted layout, capacitance only, and the other blocks as schematics),
then sweeps the model alone. Run on the tree of commit 41b9b9c, with a third of Rf's wells on clamp (make
model-records, 22 December 2026).

The compensated membrane against alpha, test cell of 10 Mohm and 100 pF, 50 mV step. The formula's alpha_max =
1 - 2 sqrt(tau_z/tau_a) uses the model's tau_z (the pole with the transistors' -3 dB point) and tau_a = 1 ms:

.. list-table::
   :header-rows: 1

   * - corner
     - tau_z
     - alpha_max, formula
     - last alpha without overshoot (tau)
     - first alpha with overshoot (tau, overshoot)
     - transistors (make damping)
   * - typical
     - 5.289 us
     - 0.855
     - 0.859 (175.1 us)
     - 0.879 (160.7 us, 0.33 %)
     - between 0.80 and 0.85
   * - slow_cold
     - 8.042 us
     - 0.821
     - 0.831 (217.5 us)
     - 0.850 (203.1 us, 0.23 %)
     - between 0.80 and 0.85
   * - fast_hot
     - 3.173 us
     - 0.887
     - 0.889 (134.3 us)
     - 0.902 (124.4 us, 0.12 %)
     - between 0.85 and 0.90

The model's limit sits within 0.03 of the formula at every corner. The transistors reach it at or below the
formula, which the model's single pole does not follow; the runs here do not show which of the channel's further
poles moves it. The full tables of each corner are in model_alpha.txt of its run folder.

Input-referred noise density with 10 pF at in, in fA/rtHz, model beside the transistors' .noise run:

.. list-table::
   :header-rows: 1

   * - frequency
     - typical
     - slow_cold
     - fast_hot
   * - 1 Hz
     - 100.3 / 105.3
     - 74.3 / 77.7
     - 153.9 / 162.6
   * - 10 Hz
     - 40.0 / 39.0
     - 30.9 / 30.2
     - 58.0 / 56.5
   * - 100 Hz
     - 27.6 / 27.6
     - 22.5 / 22.6
     - 36.7 / 36.7
   * - 1 kHz
     - 28.2 / 28.2
     - 24.1 / 24.0
     - 35.9 / 36.1
   * - 10 kHz
     - 71.2 / 71.0
     - 71.3 / 70.9
     - 74.3 / 74.6
   * - 100 kHz
     - 597 / 639
     - 619 / 700
     - 573 / 619

From 10 Hz to 10 kHz the model gives 4.79, 4.64 and 5.30 pA rms against the transistors' 4.79, 4.63 and 5.30 pA.
The full spectra, 1 Hz to 100 kHz, are in model_noise_spectrum.txt of each corner's run folder.

The nonlinearity over +-20 nA in 0.1 nA steps, at code 0 and at the code for 70 % with vcmd at vref + 0.2 V,
is below 1e-13 % of full scale on imon and 1.4e-6 % on the electrode at every corner: the model is linear apart
from the summer's limiter, which clamp does not reach in that range. The transistors' nonlinearity comes from the
linearity bench, which the model cannot show.

The bench model_pipette (also run by make model-records) fits the model in the same way and then repeats the
pipette case on both: the test cell behind 10 pF at `in`, the code for 70 % and the cp_code that the model's own
injection step gives for the capacitance measured at `in`, the model against the transistors' step at the same two
codes. Run on the tree of commit 41b9b9c (make model-records, 22 December 2026):

.. list-table::
   :header-rows: 1

   * - corner
     - code, cp_code
     - model
     - transistors
     - difference
   * - typical
     - 143, 153
     - 326.06 us
     - 326.89 us
     - 0.25 %
   * - slow_cold
     - 108, 140
     - 335.90 us
     - 337.79 us
     - 0.56 %
   * - fast_hot
     - 211, 172
     - 315.95 us
     - 316.16 us
     - 0.07 %

Neither shows an overshoot. The specification's 10 % for the model's agreement holds on the pipette case too.

Power-down current over the supply ranges (make powerdown-range)
----------------------------------------------------------------
The powerdown bench at 70 C at each corner's process and passives with vdda at 3.0 and 3.6 V and vddd at 1.08
and 1.32 V, the routed sequencer's own vddd current included (coepac/logic_current.py, in OFF with the 1 MHz clock
running). Run on the tree of commit 642b777, 22 December 2026; the figure is vdda and vddd together, and the
sequencer's part is given after it:

.. list-table::
   :header-rows: 1

   * - corner
     - 3.0 V, 1.08 V
     - 3.0 V, 1.32 V
     - 3.6 V, 1.08 V
     - 3.6 V, 1.32 V
   * - typical (tt)
     - 0.309 (0.291) uA
     - 0.416 (0.396) uA
     - 0.309 (0.291) uA
     - 0.416 (0.396) uA
   * - slow_cold (ss, wcs)
     - 0.110 (0.106) uA
     - 0.148 (0.144) uA
     - 0.110 (0.106) uA
     - 0.148 (0.144) uA
   * - fast_hot (ff, bcs)
     - 1.481 (1.392) uA
     - 1.886 (1.787) uA
     - 1.482 (1.392) uA
     - 1.888 (1.787) uA

Every case holds the 2 uA of the specification; the worst is ff with vddd at 1.32 V, where the sequencer's leakage
sets the figure and vdda moves it by 2 nA.

Supply monitor against vref (make vref-range)
---------------------------------------------
The vdda_monitor bench (the cell alone, vref through 50 ohm) with vref from 1.36 to 1.43 V at each corner, nominal
and 10 fixed-seed mismatch samples, vdda ramped from 3.6 V down to 2.7 V and back so that a rising trip above
3.0 V is still seen. Run on the tree of commit 642b777, 22 December 2026; trips in V, the range over the nominal
run and the samples:

.. list-table::
   :header-rows: 1

   * - vref
     - rising, typical
     - rising, slow_cold
     - rising, fast_hot
     - falling, lowest over the corners
   * - 1.36 V
     - 2.837 to 2.859
     - 2.836 to 2.859
     - 2.838 to 2.859
     - 2.787
   * - 1.38 V
     - 2.879 to 2.900
     - 2.878 to 2.901
     - 2.879 to 2.901
     - 2.828
   * - 1.40 V
     - 2.920 to 2.942
     - 2.920 to 2.942
     - 2.921 to 2.942
     - 2.869
   * - 1.41 V
     - 2.941 to 2.963
     - 2.941 to 2.963
     - 2.942 to 2.963
     - 2.889
   * - 1.42 V
     - 2.962 to 2.984
     - 2.962 to 2.984
     - 2.963 to 2.984
     - 2.910
   * - 1.43 V
     - 2.983 to 3.005 (sample 5 missing)
     - 2.982 to 3.005
     - 2.984 to 3.005
     - 2.931

At 1.43 V the highest samples rise above 3.0 V, so a channel powered at 3.0 V would never leave OFF; 1.42 V is
the datasheet's maximum. Sample 5 at typical and 1.43 V stopped with "timestep too small" on vdda at 326.5 us,
on the rising ramp; that was not traced.
