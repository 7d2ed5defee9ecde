Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through the plan by hand. A second review of the plan followed. The table keeps each finding that held, with the
fix in the design and the run that covers it. A run named here is a bench of signoff/coepac.toml, on the
schematic, unless it says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - R1
     - A DC or AC analysis gives the sequencer no clock edge, so a small-signal deck would see a powered-down
       channel with zero transimpedance and a meaningless noise figure.
     - high
     - The noise, bandwidth, linearity, offset and stability benches drive the level-shifter inputs from bench
       sources at the ready-state levels through 1 kohm (benches/ready.inc), and print the DC transimpedance and
       the supply current beside their figure.
     - noise, bandwidth, linearity, offset and stability print the transimpedance and idd_ua at every corner
   * - R2
     - At +20 nA and slow_cold, imon sits 0.66 V above vref and A2 must source about 17 uA into the mDAC, its
       own feedback and the ADC load, more than a class A stage sized for 50 kohm gives.
     - high
     - A2 has its own output stage (opamp_out) standing at 40 uA.
     - transfer at every corner, with vcmd at both ends, prints a2_load_low_ua and a2_load_high_ua (estimated
       from node voltages)
   * - R3
     - The rhigh units carry about 0.8 pF along Rf. With every body on clamp the TIA peaks, with every body on
       tia_out slow_cold falls under 10 kHz.
     - high
     - Bodies of the in-side 60 % of the units on clamp, of the out-side 40 % on tia_out. Once Cinj joined
       `in`, a third on clamp and two thirds on tia_out (Design notes, Ringing of the tia with Cinj at in).
     - bandwidth at every corner prints peaking_db; stability prints A1's margin with 10 pF and the compensation
       loop's peak gain
   * - R4
     - The noise budget left out A4's resistors, its noise gain and the flicker noise of A3 and A4.
     - medium
     - A4 with 20 and 40 kohm rppd behind a buffered 200 kohm and 100 pF command filter; flicker corners near
       1 kHz in the general-purpose amplifier.
     - noise prints the integrated contribution of each block (noise_*_pa)
   * - R5
     - An ungated start-up leg injects into an NMOS line held at vss for the whole power-down.
     - high
     - The start-up leg and its detector are gated by bias_en and draw nothing in power-down.
     - powerdown at 70 C prints bias_own_na; startup toggles the enable after 60 us of power-down; the planted
       fault startup_leg_ungated must fail powerdown_current
   * - R6
     - The sequencer never sees vdda, so with vdda late it would release the reset and apply the code before any
       amplifier runs.
     - medium
     - bias_ok from the start-up detector, shifted to vddd; the wake waits for 8 cycles of it and its loss runs
       the power-down order.
     - sequencer bench (bias_ok lost while ready, then recovered); make supply-events (Recorded runs, Supply events): ready
       waits for vdda, but a dip to 2.0 V is not seen by bias_ok, which is listed in signoff/pending
   * - R7
     - Codes beyond alpha = 1 drive the electrode toward a rail.
     - medium
     - The summer's diode limiter bounds clamp (within +0.66 and -0.80 V of vref at typical); the overload
       detector is a later block.
     - make overload at typical, slow_cold and fast_hot (Recorded runs, Codes beyond the damping limit): at
       code 511 clamp flips between the limiter's bounds and is 643 to 704 mV off vcmd at the end of the record;
       the overload detector is listed in signoff/pending
   * - R8
     - The plan put a whole run at 40 CPU minutes without a measured figure.
     - low
     - The compensation bench's CPU time is measured, and the whole run's time is recorded in the README.
     - README, Run time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - case
     - failing case
     - severity
     - fix
     - covering run
   * - 1
     - With the command filter capacitor across A4's feedback, it discharges in power-down and the electrode
       moves about 47 mV when the park switches open, so wake-up takes about 130 us at any holding potential but
       vref.
     - high
     - The filter (200 kohm and 100 pF) sits ahead of a buffer, whose gate is its only load, so it rests at vcmd.
       A switch holds it at vcmd until the park switches open, because the buffer's gate capacitance kicked it by
       90 mV when the bias started.
     - wake with 10 pF, 10 nA and two wake-ups in one run, vcmd at vref - 0.2 V and vref + 0.2 V
   * - 2
     - The noise and bandwidth rows could close on the schematic while the drawn wiring adds capacitance between
       in and tia_out.
     - high
     - Both rows are judged on the extracted tia core at every corner, and the core has a configuration of its
       own (signoff/tia.toml) with its bandwidth row, DRC and LVS.
     - noise and bandwidth at every corner on the extracted core; core in signoff/tia.toml
   * - 3
     - The channel loads vcmd through A4's input resistor, and returns the mDAC's unused current (10 uA at code 0
       and 20 nA) into the shared vref.
     - medium
     - vcmd now sees only the filter capacitor and the buffer's gate. The vref port is rated for 15 uA per
       channel and a source resistance below 67 ohm divided by the number of channels (README, Ports).
     - transfer prints clamp_error_mv (clamp against vcmd at both ends) and drives vref through 10 ohm
   * - 4
     - A 20 us filter across A4's 40 kohm needs 500 pF in every channel.
     - medium
     - 200 kohm and 100 pF ahead of the buffer.
     - noise (command contribution), wake
   * - 5
     - No run reproduces the damping limit alpha_max = 1 - 2 sqrt(tau_z/tau_a).
     - medium
     - make damping raises alpha through 0.80, 0.85 and 0.90 and records the overshoot beside the formula.
     - make damping at typical, slow_cold and fast_hot (Recorded runs, Damping limit)

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - case
     - failing case
     - severity
     - fix
     - covering run
   * - 1
     - Each wake-up moves the electrode 106 to 138 mV off vcmd while the bias starts behind the closed park
       switches, and 177 mV at fast_hot with vdda at 3.0 V.
     - medium
     - The path was traced (Design notes, Electrode kick at bias start): the output stages of A3, A4 and A1
       start before their second-stage gates rise, A3 pushes clamp against its park switch and A1 copies clamp
       onto the electrode. Five changes were tried and none reached 20 mV, so the design is unchanged.
     - wake at every corner against the project's row wake_excursion (at most 20 mV), which stays listed in
       signoff/pending with its figures
   * - 2
     - CI took 25 minutes on 8 cores, 13 of them in the compensation bench waiting 1.7 ms for the membrane
       to settle after the wake-up, with the drawn core and the model still to come.
     - medium
     - The compensation step starts from the settled ready state, with the code held at the level-shifter inputs
       as the sequencer's code register holds it, and the transimpedance comes from the same ready state. The
       channel benches use KLU, which solved the extracted core's operating point five times faster than
       Sparse (the noise analysis alone stays on Sparse, which KLU cannot serve).
     - the clean-clone CI time in the README, Run time
   * - 3
     - The split of Rf's bodies (in-side units on clamp, out-side ones on tia_out) is real only if the layout
       draws two wells, and LVS does not compare resistor bodies.
     - high
     - layout/tia.py draws an n-well under the 50 in-side units tied to clamp and one under the 100 out-side
       units tied to the output (90 and 60 before Cinj). The bench bodies counts the body nets of the extraction.
     - rows rf_bodies_clamp, rf_bodies_out and rf_bodies_other in signoff/tia.toml (50, 100 and 0); the planted
       fault out_well_on_clamp must fail rf_bodies_out
   * - 4
     - The noise, bandwidth, linearity and offset benches reach their operating point through a transient, so
       a wrong state could pass unseen.
     - medium
     - Each of them prints the transimpedance and the supply current beside its figure, and so do the stability,
       compensation and mismatch benches.
     - transimpedance_mohm_dc (or transimpedance_mohm) and idd_ua in every run of those benches

Review of the model, detectors and flow
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - R9
     - An overload window on imon trips on ordinary full-scale readings, because imon's full scale moves with Rf
       over the corners (+20 nA puts imon 0.664 V above vref at slow_cold and means 32 nA at fast_hot).
     - high
     - The overload detector (cells/overload.spice) watches clamp against vref. Its thresholds are vref times
       ratios of rhigh lengths, 455 mV either side, between the legitimate 0.34 V and the summer's limiter.
       Its output rests low while unbiased, passes the sequencer's two-flop synchroniser, and is read in READY
       and DROP, where it removes the code, drops ready and raises a flag kept until pd next rises.
     - rows overload_trip_high and overload_trip_low (overload_detector at every corner); the sequencer
       bench's overload cases; row overload_quiet_fullscale (transfer, the detector live at +-20 nA with vcmd
       at both ends); make overload, code 511 with the sequencer and the detector (Recorded runs)
   * - R10
     - A model without the 200 kohm and 100 pF command filter is 10 % short of the transistors' membrane time
       constant at slow_cold.
     - medium
     - model/coepac.va carries the command path's pole, fitted at each corner from a vcmd-to-clamp step through
       cmdamp and the summer.
     - row model_agreement (model at every corner)
   * - R11
     - A white plus flicker current noise fitted at two frequencies cannot follow the input noise, which rises
       with frequency through the 10 pF.
     - medium
     - The model holds Rf's current noise and A1's input voltage noise (white and flicker) between clamp and in,
       fitted from .noise with and without the 10 pF, so it acts through whatever capacitance is on in.
     - model prints noise_rms_pa beside transistor_noise_rms_pa at every corner
   * - R12
     - A supply-dip detector without a reference cannot hold its trip between 2.75 and 3.0 V over 0 to 70 C,
       and each loss of bias_ok re-wakes the channel 94 cycles later, so ripple across the trip point kicks the
       electrode every 94 us.
     - medium
     - The supply monitor (cells/vdda_monitor.spice) compares an rhigh divider of vdda with vref, trips near
       2.875 V falling and 2.924 V rising, and rests at vdda low while it cannot decide. After a supply fault the
       sequencer stays in OFF until vdda_ok has been high for 128 consecutive cycles.
     - rows vdda_trip_falling, vdda_trip_rising, vdda_trip_mismatch and vdda_dip_delay (vdda_monitor); the
       sequencer bench's supply cases (ripple, counted good time); make supply-events with the monitor in the
       channel (Recorded runs)
   * - R13
     - Through the synchroniser and eight cycles of DROP, park closes 10 to 11 us after the fault, after a 10 us
       dip is over, and at vdda 2.0 V the park NMOS devices are off.
     - high
     - The monitor's output holds the level shifters of the code, park, reset and bias enable at their
       power-down state without the clock (a hold input on each shifter). The park PMOS devices are 10 um
       wide, so they alone hold the electrode at vdda 2.0 V, and the amplifiers' second-stage holds and the
       bias lines' pull-ups are long, so they fade over about a microsecond instead of kicking the parked
       electrode through the Miller capacitors.
     - make supply-events at typical and slow_cold (Recorded runs, Supply events)

Review of the release with the detectors
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - case
     - failing case
     - severity
     - fix
     - covering run
   * - 1
     - At ff, 3.6 V and 0 C with wcs passives the wake-up took 100.55 us against 100 us, and imon overshot its
       final value by 10 to 26 % at every corner before it crept back with the command filter's time constant.
     - high
     - The command filter's hold lets go about 4 us after the park switches open, so the filter capacitor follows
       the vcmd port once the parked amplifiers no longer load it (Design notes, Wake-up tail from the command
       filter).
     - signoff/wake_crossing.toml, rows wake_crossing (at most 100 us) and wake_crossing_margin (at most 90 us)
       at that crossing; make crossings (Recorded runs, Crossings)
   * - 2
     - With code 511 the code was removed only through the sequencer's synchroniser, 3 us after the detector
       tripped, and clamp reached 0.93 to 1.1 V from vref.
     - high
     - A trip holds the code's level shifters at code 0 without the clock, through a pulse-stretched hold that
       outlasts the trip by more than the sequencer needs to remove the code.
     - rows overload_clamp_peak (at most 600 mV) and overload_hold_stretch (at least 5 us), overload_recovery
       bench at every corner
   * - 3
     - With 10 pF more at in and the code for 70 %, the channel latched with clamp inside the window and A1's
       output at its rail, so nothing removed the code.
     - high
     - A second window watches imon against vref at 850 mV, beyond full scale at every corner, while a code is
       applied.
     - make overload, latch case at every corner (Recorded runs, Codes beyond the damping limit)
   * - 4
     - Each wake-up moved the electrode 110 to 134 mV off vcmd while the bias started.
     - medium
     - A3 reaches clamp through a switch that closes once its start is over, and a switch ten times the park
       switch's width holds tia_out through A1's start (Design notes, Electrode kick at bias start).
     - row wake_excursion (at most 20 mV), wake bench at every corner; make crossings records the two crossings
       that still miss it, which signoff/pending lists
   * - 5
     - The clean-clone CI run took 145 CPU minutes on a second machine and 89 to 110 here, against 100.
     - medium
     - The channel's clock is a sine through the bridge's threshold, and the ready-state starts take larger steps
       first (Design notes, Ready-state starts and the clock, for CPU time).
     - the clean-clone CI run's time and CPU minutes in the README
   * - 6
     - The stability bench's class wrote every ready-state deck, and the model and compensation benches rewrote
       its text.
     - low
     - coepac/ready_deck.py writes the ready-state decks, and each bench passes its own title, code, load, start
       and operating point.
     - stability, compensation and model at typical and the model at slow_cold gave the same figures to every
       printed digit before and after the move (signoff sim on both trees)
   * - 7
     - The command benches that assemble a deck from benches/ ran at 3.3 V and 1.2 V at every corner, because the
       deck's own supply parameters followed the kit header's (found here).
     - medium
     - coepac/deck.py repeats the header's parameters after the deck's (Design notes, Command benches at 3.3 V at
       every corner).
     - tests/test_deck.py; noise, bandwidth, linearity, compensation and mismatch benches at every corner
   * - 8
     - The datasheet named the bias start at 3.6 V as missed and quoted old wake-up times.
     - low
     - The README and the datasheet take every figure from the clean-clone CI run that they name.
     - the README's results and the datasheet's characteristics
   * - 9
     - Power-down counted no sequencer current: with it, 4.75 uA at fast_hot.
     - high
     - Clock gated in OFF, leaner routed block (Design notes, Power-down current of the sequencer).
     - rows powerdown_current and active_current, sequencer included; make powerdown-range

Review of pipette-capacitance compensation
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - R14
     - A5's lag leaves a residual (Cp + Cinj) jf/f_A5 on `in`, a negative conductance above the TIA's closure. At
       fast_hot, code 211, 15 pF and cp_code 255, a 3 MHz A5 brings the loop through A2, the mDAC, A3, A5 and Cinj
       to a gain of about 0.94 at 0 degrees near 160 kHz.
     - high
     - A5 at 1.6 to 1.75 times A1's gain-bandwidth (row cpamp_gbw_ratio). The loop's gain margin is printed and
       held to 6 dB, and misses: its peak sits at the tia's own resonance with 23.4 pF at `in`, near 45 kHz, not at
       A5's lag (Design notes, Gain margin of the pipette loop). Cinj also took the summer's loop at code 511 to
       21.5 degrees, which a 0.5 us lag across rsf restores (Design notes, A lag across the summer's feedback).
     - row pipette_loop_gain_margin (stability at every corner), in signoff/pending with its figures; row
       stability (every loop, A5's own included)
   * - R15
     - A glide of cp_code at power-down keeps the channel biased through the power-down bench's window.
     - high
     - No glide at power-down or on a loss of bias_ok: the code goes to 0, the reset and park switches close 8
       cycles later, cp_code_out goes to 0 one cycle after that, and bias_en falls on the next cycle.
     - the sequencer bench's power-down, glide and bias_ok cases (row sequencer_bench); powerdown at every corner
   * - R16
     - At a supply fault, zeroing cp_code and parking vinj through a park-sized switch kicks `in` by about 78 mV.
     - medium
     - The channel's analog hold leaves cp_code alone, vinj is parked through about 400 kohm, and A5 reaches vinj
       through a switch that opens with started, which falls with park, and at once when the vdda monitor trips,
       so vinj then moves only through the 400 kohm. A5's second-stage gate has the same slow hold as A1's.
     - the sequencer bench's supply-fault cases; make supply-events and make overload with cp_code set (Recorded
       runs, Supply events with the pipette compensation)
   * - R17
     - A trim with filter_fast high gives the run at cp_code 0 a different filter from the others and bends the
       line, 4.8 pF over-compensated.
     - medium
     - Every trim run keeps filter_fast low (coepac/pipette.py), and its window holds the whole transient (Design
       notes, Trim window).
     - rows cp_trim_residual and cp_trim_code (compensation_pipette at every corner)
   * - R18
     - The pipette benches as first planned add about 70 CPU minutes to a run that already takes 89 to 145.
     - medium
     - One pipette run per corner (the trim, then the slow filter's step with a 1 ms record) and the fast filter's
       step at typical; the fast filter at every corner, 15 pF, the noise with cp_code set and a cp_code one step
       either side go to make pipette. A transfer bench shortened to 940 us failed the full-scale row at slow_cold
       and went back to 1200 us (Design notes, A shorter transfer bench).
     - the clean-clone CI run's time and CPU minutes in the README
