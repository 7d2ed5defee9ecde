Recorded runs
=============

These runs sit outside CI because no row of the specification reads them. They are run by make targets, and
their results are kept here, failures too. Every figure is from the schematic. All of them were made before the
amplifiers' power-down holds and the bias soft start were added (Design notes), and none has been repeated since.

Supply events (make supply-events)
----------------------------------
The bench vdda_late powers vddd from the start and releases pd at 5 us, ramps vdda from 0 at 200 us to its corner
level at 220 us, and dips it to 2.0 V from 450 us to 460 us while the channel is ready. The code is 143 and the
electrode is the compensation test cell.

.. list-table::
   :header-rows: 1

   * - corner
     - ready rises
     - largest electrode excursion before 440 us
     - ready falls in the dip
     - largest electrode excursion from 440 us
   * - typical
     - 287.5 us
     - 537 mV
     - no
     - 676 mV

The sequencer waits for bias_ok, so nothing opens before vdda is up, and ready follows the ramp by 67 us. While
vdda is absent nothing holds the electrode, because the park switches are driven from vdda. The dip to 2.0 V
is not seen by the start-up detector, so bias_ok stays high, ready stays high, and the amplifiers, out of headroom,
move the electrode by 676 mV. This misses the intent of the review finding R6 and is listed in signoff/pending
(vdda_dip).

Codes beyond the damping limit (make overload)
----------------------------------------------
The compensation bench measures the transimpedance, then applies a fixed code (overload_code_511) or the code
for alpha 0.95 (overload_alpha_95) and steps the command by 50 mV into the test cell at 200 us. The figures are
the largest excursion of clamp from vcmd after the step and its value at the end of the 1.5 ms record.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - code
     - alpha
     - clamp peak from vcmd
     - clamp at the end
   * - overload_code_511
     - fast_hot
     - 511
     - 1.70
     - 852 mV
     - -690 mV
   * - overload_alpha_95
     - fast_hot
     - 286
     - 0.95
     - 439 mV
     - -0.06 mV

At code 511 the loop has a right-half-plane pole and clamp runs into the summer's diode limiter, where it stays
690 mV below vcmd, so the cell is held 0.69 V off its command until the code is removed. The limiter bounds the
excursion but not at the planned 0.55 V, and nothing removes the code yet: the overload detector is listed in
signoff/pending. At alpha 0.95, past the damping limit, the electrode rings up to 439 mV from vcmd and recovers.

Damping limit (make damping)
----------------------------
The compensation bench is run at typical with the code for alpha 0.80, 0.85 and 0.90 of the 10 Mohm access
resistance. The specification's damping limit is alpha_max = 1 - 2 sqrt(tau_z/tau_a), with tau_a = 10 Mohm x
100 pF = 1 ms and tau_z = 3.56 us taken from the -3 dB point of the bandwidth bench at typical (44.7 kHz), which
includes the drawn-to-be Rf's schematic parasitics. That gives alpha_max = 0.88.

.. list-table::
   :header-rows: 1

   * - alpha
     - code
     - membrane time constant
     - overshoot
   * - 0.801
     - 164
     - 224 us
     - 0 %
   * - 0.850
     - 174
     - 181 us
     - 0 %
   * - 0.899
     - 184
     - 146 us
     - 2.9 %

The response turns underdamped between alpha 0.85 and 0.90, which brackets the formula's 0.88. Neither later
change acts while the channel is ready. The other corners have not been run.
