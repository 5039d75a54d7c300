Design review
=============

The plan was reviewed twice before the circuit was drawn, by reviewers who saw only the requirements
and the plan and who worked each case by hand. Every case below held for the plan as it then stood.
The first ten changed the plan before any design work. The last three were found on a second reading
and were taken up with the first circuit. A case is closed only by the run in its last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - REFF on the input that is non-inverting to X gives positive feedback, and VOUT stays at 0 V.
     - blocking
     - FB drives the input that is non-inverting to X, REFF the inverting one.
     - loop at tt (phase margin with a positive low-frequency gain), func at tt.
   * - R2
     - An uncascoded branch into the VIN-side mirror makes X move about twice VIN, so the 1 kHz
       PSRR falls to 31 to 43 dB.
     - blocking
     - Cascoded branch, residue abs(1 - k + gds/gm) of at most 0.05, beta times A of at least 20.
     - psrr at every corner, which also prints v(GATE)/v(VIN) at 1 kHz (gate_tracking).
   * - R3
     - With a gain set by output resistance the crossover spreads 3.5 times and the margin at
       ff_cold, 1.8 V, 20 mA and 0.3 ohm falls to 23 to 36 degrees.
     - blocking
     - Gain of 30 to 34 dB set by a resistor ratio, follower at 30 uA, non-dominant poles at least
       six times the crossover.
     - loop at every corner, both ESR values; make review prints the OTA and follower poles.
   * - R4
     - The pseudo-resistor formula carried the slope factor, so R was 0.7 of the value meant and the
       corner reached 22 to 26 Hz at ff_hot.
     - blocking
     - R = UT*N/I(Mb), N sized from R at ss_cold, Cf from fc at ff_hot.
     - filter at every corner (r_mohm, fc_hz).
   * - R5
     - A voltage injection at FB reads a true 45 degrees as 48 to 51 degrees and hides the FB pole.
     - masks a row
     - The loop is broken at VOUT, between the output node and the divider top.
     - make review compares the break at VOUT with double injection at ss_cold.
   * - R6
     - The limit fought a saturated OTA on an integrating node: 7 degrees of margin, 65 to 71 mA.
     - blocking
     - ilim feeds its excess into FB, through its own integrator.
     - limit at every corner; make review breaks the limit loop in limit.
   * - R7
     - With VIN arriving after EN, the bypass window ended before VIN existed and VOUT was 8 to 10%
       low at 200 us.
     - blocking
     - RDY from the bias block, shifted to DVDD, gates the count.
     - make review runs start-up with VIN after EN at every corner.
   * - R8
     - At ff_hot the pass device leaked more than a 250 kohm divider drew, so VOUT rose 11% at no
       load.
     - blocking
     - Divider of about 100 kohm, 18 to 25 uA.
     - loadreg at 0 mA, both ranges, every corner.
   * - R9
     - With no clock at enable the synchroniser never set BYP, and VOUT was 8 to 10% low at 200 us.
     - degrades
     - BYP is set by EN and RDY without a clock and cleared only by the count.
     - make seq-sim (clock stopped before EN and in the window); make review runs func with the clock
       stopped.
   * - R10
     - BYP opened during the ramp, and 2 to 7 mV of input-device charge was frozen on Cf.
     - degrades
     - COUNT = 160, so BYP opens with the output settled.
     - startup prints REFF - VREF when BYP opens and at 200 us.
   * - S1
     - The limit engaged at 45 mA but let 76 to 99 mA flow into 10 ohm or a short, because lifting
       FB through the 22 kohm tap needs 54 uA of excess.
     - blocking
     - The excess is integrated inside ilim, so the limit is exact at DC. The bench reports the
       current at the onset, into 10 ohm and into a short.
     - limit, three ilim_ma figures on both ranges at every corner.
   * - S2
     - The limit loop through the OTA has a gain of 60 or more and no dominant pole.
     - blocking
     - The integrating node vint inside ilim is the dominant pole, outside the main loop.
     - limit (ripple_pct after a step into 10 ohm); make review breaks the limit loop at vint.
   * - S3
     - Phase margin and 1 kHz PSRR are required on the extracted circuit, but the configuration of
       kind models simulates the schematic, so a layout that costs margin would pass.
     - masks a row
     - Both rows stay open until the extracted ota and rfilt are simulated in a configuration of
       kind analog.
     - listed in signoff/pending until then.

Review runs
-----------

``make review`` repeats the runs that no row holds and writes them to review_runs.txt, all on the
schematic. In the last recorded run:

- R2: v(GATE)/v(VIN) at 1 kHz was 1.006 to 1.015 over the five corners, and the 1 kHz PSRR 58.1 to
  67.5 dB.
- R3: the OTA and follower gave 29.7 to 33.8 dB, with the first pole at 5.6 to 7.3 MHz and the phase
  45 degrees past it at 8.1 to 10.3 MHz, against a worst crossover of 0.59 MHz (ff_cold, 0.3 ohm).
- R5: at ss_cold, 20 mA, 10 mohm, the break at VOUT and double injection both read 84.97 degrees.
- R6, S2: the limit loop, broken at the current it feeds into FB, crossed at 19 kHz to 1.2 MHz with
  83 to 128 degrees, except into a short at ss_cold, where no crossing was found.
- R7: with VIN arriving 30 us after EN, func read -0.083% to +0.026% at every corner.
- R8: at ff_hot and no load the output was 0.57% to 0.61% high.
- R9: with the clock stopped after 5 and after 100 cycles, func read -0.058% and -0.050% at tt.
- R10: at ss_hot and ss_cold on the 2.5 V range, REFF - VREF was -0.002 mV when BYP opened and 0.017
  to 0.027 mV at 200 us.
