Recorded runs
=============

These runs sit outside CI because no row of the specification reads them. They are run by make targets, and
their results are kept here, failures too. Every figure is from the schematic.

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
