Design review
=============

The plan was reviewed twice before the circuit was drawn, by reviewers who saw only the requirements
and the plan and who worked each case on paper, by reading. Every case below held for the plan as it then stood.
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

Review of the first circuit
---------------------------

The first circuit was read block by block and run at single corners by one reviewer, beside a study of
the operating-point failures. Each finding was reproduced by a run before it was entered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - No operating point at the slow corners. From zero, gmin stepping landed in a half-started bias
       core, because the start-up pull-up (gate on ncas) carried 36 nA at ss_cold against 230 nA at
       tt. The fallback transient could not charge Cf through the pseudo-resistor, so noise read
       2150 uVrms and load regulation -99% at ss_cold.
     - blocking
     - The pull-up has its gate on GND, so it releases at 14 to 48% of the unit current at every
       corner. The Mr and Mb gate is fed 0.4 uA more while BYP is closed. The decks that measure at an
       operating point reach it from a power-up transient and the nodesets that it writes, and fail
       their figure when REFF is more than 0.1 mV from VREF.
     - every row at every corner with no note of the transient fallback; error with 30 samples at
       five corners.
   * - C2
     - loop.sp read the wrapped phase, so a three-pole loop with a margin of -72.8 degrees read 287
       degrees, and a loop with swapped inputs passed.
     - masks a row
     - The unwrapped phase (cph), and no figure unless the phase at 0.1 Hz is within 5 degrees of 0
       (1 mHz for the limit loop). The output pole sits near 3 Hz at 0.1 mA, so 10 Hz is too high.
     - make measure: loop_minus_72deg reads -72.4 degrees, loop_positive gives no figure; for the
       limit loop, a stand-in crossing at 100 kHz with 45.00 degrees reads 45.0006, and the same
       stand-in with its limit output reversed gives no figure.
   * - C3
     - The filter bench fed rfilt from an ideal current and loaded REFF with a smaller PMOS than the
       OTA's input device, and no mismatch was run.
     - degrades
     - The bench feeds rfilt from ip/bias.spice and loads REFF with the OTA itself.
     - filter at every corner; the row filter_r_mismatch over 30 samples.
   * - C4
     - A 0.1 ohm short applied in 1 us at 20 mA drove the pass current to 218 mA (tt) and 297 mA
       (ff_hot) before the integrator acted.
     - degrades
     - Not built yet. The first plan failed review (D1 to D3), and eight attempts at a fast path
       into the integrator node or X did not lower the peak below 208 mA at tt (failures.rst). The
       item stands open in signoff/pending as fast_clamp.
     - short at every corner (short_peak_ma, short_recover_us), a stretch row of the project's own.
   * - C5
     - The stretch rows ran at 10 mohm only; RDY's threshold spread and the source of the filter
       figures were not stated; bias kept a node (vinlow) that drove nothing.
     - cosmetic
     - Row undershoot_esr at 0.3 ohm; the README states the spread and the sources; vinlow removed.
     - step at every corner with esr=0.3.

Review of the start-up, gate boost and clamp change
---------------------------------------------------

The change to the bias start-up, the boost of the pseudo-resistor gate and a first plan for a fast
clamp in ilim were given, with the specification and the plan, to one reviewer who had no part in
them. The reviewer ran each case in ngspice at the five corners, with ideal bias currents and an ideal
divider, and built the clamp from its description. The start-up was found sound at every corner, on an
enable step and on a 100 us supply ramp (release at 14 to 48% of the unit current, the core current
unchanged, RDY from 2.21 to 2.72 V as before, at most 0.49 uA more quiescent current).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The clamp planned into GATE cannot cut the follower off, because GATE is the follower's
       source. 30 uA into GATE lifted it 93 mV at tt, the loop gain was 0.35 to 0.75, and the short
       still peaked at 176 mA (tt) to 283 mA (ff_cold).
     - blocking
     - The plan was dropped. A fast path must act on a high-impedance node (X or the integrator),
       and none has been found that is both fast enough and stable (failures.rst).
     - short at every corner.
   * - D2
     - Taking sense current from the integrator slowed it, and the time above 60 mA grew from 9.6 to
       12.2 us at tt.
     - degrades
     - Any fast path adds to the integrator's slew and never takes its drive.
     - short (short_recover_us) with and without the fast path.
   * - D3
     - The integrator alone takes 4 to 30 us to bring a short under 60 mA, not 2 to 3 us, and 25 to
       30 us at the slow corners, where the short current is only 111 to 117 mA.
     - degrades
     - The short is budgeted from the integrator's slew.
     - short at every corner.
   * - D4
     - While the Mr and Mb gate charges, the boost's return sink draws its 0.4 uA through the 10 kohm
       reference source, so REFIN sits 3.3 to 4.3 mV low for the first 10 to 32 us after BYP closes.
     - cosmetic
     - None. It settles long before BYP opens at 160 clocks, and would matter only if the count were
       cut below about 40.
     - startup prints REFF - VREF when BYP opens.

Review of the signed-off circuit
--------------------------------

One reviewer read the netlists, benches, layout scripts and model of the circuit that first signed
off, and ran single benches on the schematic at tt, ff_cold, ss_hot and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At enable the pass current peaks at 220 mA (tt) to 375 mA (ff_cold), and at 197 to 344 mA
       when RANGE rises while enabled, because REFF reaches VREF within 3 to 5 us and the limit
       integrator needs microseconds to act.
     - degrades
     - While disabled, the limit integrator waits at GND and a PMOS switch cuts its injection into
       FB, so at enable FB is held high and vint rises into the limit before the pass device
       conducts.
       The start-up peak is 26.0 to 40.1 mA at every corner, both ranges, 0 and 20 mA, against 219 to
       376 mA before. The RANGE rise is not changed: 96 to 345 mA, open in signoff/pending as
       range_current. The hard short still peaks at 110 to 378 mA (fast_clamp). A fresh review of
       the change is below (F1 to F7).
     - inrush, rows startup_peak and range_peak (stretch), every corner; short at every corner.
   * - S2
     - The start-up bench takes its final value from a second copy whose bypass opens at the same
       time, so a step frozen on Cf is common to both and reads about 0.
     - masks startup
     - The second copy is gone. After the transient the deck writes its node voltages, and an
       operating point of the same circuit with BYP held low and without the sequencer, in an
       ngspice process of its own (benches/final_op.sh), gives the final value. The figure is printed
       only when REFF is within 0.1 mV of VREF there, and REFF's distance at 200 us is printed as
       reff_200us_mv. At ss_hot on the 2.5 V range the row now reads 0.0022% with REFF 0.112 mV low
       at 200 us, where the old bench read 0 (single runs, schematic); a run costs about 85
       CPU-seconds against 225.
     - startup at every corner, both ranges.
   * - S3
     - The model sets VOUT to 0 whenever its RDY, made from a fixed 2.5 V, is low, and V_READY, IQ_0
       and I_LIMIT are not fitted.
     - degrades
     - The model's output follows EN, and RDY goes only to the sequencer. V_READY, IQ_0 and I_LIMIT
       are fitted at each corner from block simulations in the model bench (the bias block's RDY in a
       VIN sweep, the limit onset from a sweep of the pass gate through bias, ilim and pass, and the
       no-load VIN current less the divider and sense currents), and the pass device in dropout from
       the follower's lowest gate. In the review's case (ss_cold, 20 mA, 2.5 V range, VIN 2.4 V) the
       model gives 2.246 V against 2.255 V on transistors, where it gave 0 V. The filter deck is now
       built from filter.sp's circuit.
     - model at every corner (model_agreement 0.42 to 1.32 mV, trim_agreement 1.22 to 3.75 mV);
       tests/model_fit_test.tcl for the new fits.
   * - S4
     - At ss_hot 30 mismatch samples of the pseudo-resistor read 243 to 294 Mohm, about 306 Mohm at
       mean plus 3 sigma, while the row runs at tt only.
     - degrades
     - Taken up. At ss_hot the spread is 2.8% from Mr against Mb, 2.1% from the bias block's IFILT
       and 0.7% from rfilt's mirror (failures.rst, pseudo-resistor spread at ss_hot), so even an exact
       match of Mr and Mb would leave mean plus 3 sigma at about 283 Mohm. Mb is now 80 units with Mr at the centre of
       a nine by nine array, which lowers R by 11% (237 Mohm at ss_hot, fc 15.2 Hz at ff_cold). The
       mismatch row runs at tt and ss_hot.
     - filter with 30 samples at tt and ss_hot (``signoff sim signoff/eskora.toml filter --samples
       30 --corner tt,ss_hot``), extracted rfilt: 183.5 to 217.6 Mohm at tt (sigma 8.4), 223.8 to
       255.4 Mohm at ss_hot (sigma 7.8, mean plus 3 sigma 261 Mohm). filter and noise at every
       corner, signoff/rfilt.toml passed.
   * - S5
     - The dropout deck trusted an unchecked operating point; REFF was 0.62 mV off at ss_cold.
     - minor
     - The deck reaches its point by the power-up continuation at 3.6 V, where the sweep starts, and
       fails its figure when REFF is more than 0.1 mV from VREF. With the new filter the old deck's
       operating point failed outright at ff_hot.
     - dropout at every corner.

Review of the divider DAC trim
------------------------------

The trim by tap trees held its accuracy but doubled the MOS count and the check's time, so the plan's
trim became a 7-bit DAC at the divider's foot with a map for each range in the logic. One reviewer
read the specification, the new trim section and the circuit of that time, worked the cases by hand,
and ran single devices (a 200u/0.45u sg13_hv_nmos over the corners, rppd sections over mismatch).
The first review of the trim plan (T1 to T5) was made against the tap trees; the rows below keep the
cases that still apply to the DAC.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - With the kit's rppd mismatch the two tap ratios differ by 0.07% sigma, so a part trimmed on
       one range reads 0.26% off on the other before drift.
     - blocking
     - A code for each range, TRIM18 and TRIM25, mapped by eskora_seq onto the one DAC.
     - trimmed_error, where each sample's search runs on the range of its run; the map at all 64
       codes of both ranges in the sequencer bench.
   * - T2
     - A search that stops on its last decision leaves up to a whole step, and 0.25% of REFF leakage
       at 125 C cannot be trimmed at 27 C.
     - blocking
     - The search ends on the best of all the codes it measured, within a budget of 0.06% residual,
       0.04% switch and head drift, 0.03% line, 0.03% leakage and 0.08% offset drift.
     - tests/trim_next_test.tcl (the best of two unequal neighbours in both orders, every offset
       within half a step, at most six codes), the known-answer cases of the error and trim decks in
       tests/measure.tcl, and trimmed_error.
   * - T3
     - Short sections are ruled by rppd heads, whose temperature coefficient is opposite to the
       body's, and codes near 0 would hide the drift.
     - degrades
     - Every DAC section is one rppd 10 um wide, with 7 ohm of heads against 105 ohm for the LSB. A
       row with VREF 2.5% low and high uses codes near +-25.
     - trim_range at every corner.
   * - T4
     - The switch path was budgeted at the wrong corner; NMOS on-resistance peaks at ss_hot.
     - degrades
     - Seven switches of 200u/0.45u in the path, 6.9 ohm each at tt and 11.4 ohm at ss_hot, 0.08%
       of the string in all. Loop, PSRR, noise and limit loop are repeated at codes -32 and +31.
     - ``make review`` (loop_trim, psrr_trim, noise_trim, limit_loop_trim).
   * - T5
     - A search could judge another mismatch draw than the one that it trimmed.
     - masks trimmed_error
     - Every copy of the deck that the search loads reads it again with the sample's seed, and is
       checked against the reading that led to it within 0.005% of the output; code 0 is measured
       again at 27 C after the search.
     - benches/trim_search.ngs in every error run; the copy at 27 C moved 0.0009% from the end of
       its temperature sweep at ss_hot (single run, schematic).
   * - D1
     - A second power-up at 27 C in each of the 300 error runs, and 98 more MOS, would take the check
       to about 20,000 CPU-seconds.
     - breaks the check time
     - No second power-up: a dc sweep of temperature and then of VIN from the corner's operating
       point, each in a copy loaded from the last, and six-device latches whose nodes drive the
       switches, so the circuit grows by 56 MOS. A loadreg run at tt took 12.3 CPU-seconds against
       10.6 before the DAC.
     - The README's record of the check's CPU-seconds.
   * - D2
     - A re-measure of code 0 that must agree within 1 uV fails good runs, because two solutions of
       the same point from other nodesets differ by up to 0.0015%.
     - breaks trimmed_error
     - The re-measure and every copy's check fail at 0.005% of the output.
     - benches/trim_search.ngs in every error run.
   * - D3
     - Ending on the nearer of the last two codes misses the best measured code in a quarter of the
       cases, with a residual up to 0.116%.
     - breaks the budget
     - The search ends on the best of all the codes it measured.
     - tests/trim_next_test.tcl.
   * - D4
     - With the MSB at GND the on-switches' gates couple VIN into 48.2 kohm of foot on the 2.5 V
       range at TRIM25 = -32, 38.7 dB at 100 kHz against 40 dB.
     - degrades
     - The LSB at GND, the MSB at the foot.
     - psrr at every corner and at codes -32 and +31 in ``make review``.
   * - D5
     - At DAC code 127 the 1.8 V output moved only -2.9%, and a model with one step a corner was 5 to
       6 mV off at the end codes.
     - degrades
     - A 105 ohm LSB with the string at 33.33, 18.67 and 41.34 kohm (-3.07% to +3.58% and -3.43% to
       +3.75% at tt), and a model ratio from the foot resistance with its fixed part and LSB fitted.
     - trim_step_min and trim_step_max, trim_agreement at every corner.

Review of the trim as built
---------------------------

One reviewer who had no part in the work read the specification, the plan, the DAC review above and
the trim as built (fbdiv, the DAC latches, the map, the decks and the search), and ran single benches
and decks of its own on the schematic at tt, ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A code written while enabled flips its latches with a fast fall through the 6u pull-down and a
       slow rise through the 0.3u/3u PMOS, so for about 0.2 us both switches of a bit are off. At the
       major carry (63 to 64, 2.5 V range) the falling gates kick the foot to -0.77 V (tt) and -0.79 V
       (ss_cold, below -0.4 V for 14 ns), and the output first rises 16.5 mV (tt, 1 mA) before it
       settles 2.8 mV lower. One LSB shows no glitch.
     - minor
     - None in the circuit. The trim inputs are static and written at production test, where EN can
       be low; the only write while enabled is a RANGE change, whose own output step of 0.7 V covers
       the glitch. The datasheet says so. Buffers on the latch nodes would cost 28 MOS in every run.
       Open in signoff/pending as trim_write_glitch.
     - the reviewer's transient decks (tt and ss_cold, 1 and 20 mA).
   * - B2
     - The trimmed error at the corner was read by one operating point at the chosen code from the
       corner's code-0 nodesets; at ff_hot with VREF at 1.23 V (code -25) Newton failed, gmin and
       source stepping failed, and the transient fallback left REFF off, so trim_range had no figure.
     - breaks trim_range
     - The corner is reached from code 0 in steps of at most eight codes, each in a copy that starts
       from the last solution. The same run then failed on its last step of one code, because Newton
       at reltol 1e-6 needs more than its default 100 iterations (232 there); every operating point
       of the search and the sweep allows 500, and the copies keep the DAC nodes' nodesets
       (failures.rst, trim code swept by a dc analysis).
     - trim_range and the step rows at every corner.
   * - B3
     - If DVDD falls while enabled, EN_H stays latched and the regulator keeps regulating; the DAC
       latches hold their code.
     - minor
     - None; the mode is open as dvdd_collapse, and the latch's comment no longer claims that the
       regulator is off whenever DVDD is absent.
     - the reviewer's DVDD-fall deck.
   * - B4
     - The step rows allowed 0.05% to 0.15%, wider than the budget, and a step of 0.15% leaves a
       residual of 0.075% against the 0.06% budgeted.
     - masks a budget
     - The rows hold 0.08% to 0.14%. Over 60 mismatch seeds the major carry stayed at 0.87 to 1.10
       LSB from -40 to 125 C (the reviewer's rppd runs).
     - trim_step_min and trim_step_max at every corner.
   * - B5
     - PSRR at 100 kHz read 37.3 dB at ss_cold on the 2.5 V range at TRIM25 = +31 (20 mA), under the
       plan's 40 dB.
     - minor
     - None. A typical part at code +31 sits 3.75% high, at 2.59 V from 2.9 V, near dropout; a part
       that needs code +31 is trimmed to 2.5 V. The stretch limit of 30 dB holds.
     - psrr_trim in ``make review``.

The reviewer also found sound: the map at codes 0, -1, -32 and +31 on both ranges, the power-up with
DVDD absent (the latches woke at random codes with the regulator off, and DVDD then wrote code 63),
the off switches' leakage at ff_hot (0.0003% at code 63, 0.0017% at code 64), the search's
arithmetic for untrimmed errors from -4% to +4% (at most four codes, residual at most 0.060%), and 30
samples of the error bench at tt on the 2.5 V range (trimmed -0.053% to +0.053%).

Review of the start-up at the current limit
-------------------------------------------

Before the start-up change was built into the signed-off circuit, one reviewer who had no part in it
read the specification, the plan and the proposal (vint held at GND while disabled through an NMOS on
ENB_H, and the injection into FB cut by a PMOS on ENB_H), and ran the inrush bench and decks of its
own on the schematic at every corner, against the previous ilim. Revisions for F1 and F3 were then
tried and withdrawn (failures.rst, hold of the limit integrator), so the circuit stands as proposed;
the figures below come from the reviewer's runs and from the inrush bench with the review's
conditions.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With EN high before VIN ramps, nothing held vint: the integrator capacitor, then returned to
       VIN, carried vint up with VIN to 2.15 to 2.64 V at RDY, and the inrush was the old one (219 to
       375 mA with a 5 us ramp, 99 to 115 mA with a 100 us ramp).
     - blocks the mode
     - Not mended. With the capacitor returned to GND, vint stayed near 0 V and the peak was 35 to
       40 mA for a 5 us ramp and 56 to 80 mA for a 100 us ramp (20 mA, 2.5 V range, every corner),
       but in a whole check three runs then lost their operating point, and the change was
       withdrawn. Open in signoff/pending as vin_late_peak.
     - the reviewer's decks; inrush ``--at vin_delay=15u --at vin_ramp=5u,100u --at range=1 --at
       iload=0.02`` for the withdrawn change.
   * - F2
     - The model bench and the limit-loop review deck still instantiated ilim with its old ports, so
       the model rows read "not measured" and the deck did not run.
     - blocks rows
     - Both pass ENB_H. The model bench now reads each end trim in a copy of its deck whose latches
       start in the code's state, because a fresh operating point after the code change fell to the
       transient fallback at three corners.
     - model at every corner; limit_loop's known answers in tests/measure.tcl.
   * - F3
     - Any time off restarted vint from GND, so on the 1.8 V range at 20 mA EN low for 2 us left the
       pass device off for 24 to 26 us and the output 512 to 554 mV low (50 to 56 mV before the
       change), and 0.2 us off 526 mV.
     - degrades
     - Not mended. A hold to VOUT or to a threshold above it brought the dip back to 54 to 95 mV, but
       gave the circuit a second operating point under a current load and a floating node, and was
       withdrawn. On the 2.5 V range at 20 mA, EN low for 2 us leaves the output 550 to 628 mV low,
       and for 50 us 1.36 to 1.44 V low, most of it the fall while disabled; the peak after enable
       stays at 33 to 40 mA. Open in signoff/pending as reenable_dip.
     - inrush ``--at en_off=2u,50u --at range=1 --at iload=0.02``, every corner.
   * - F4
     - No row read the inrush bench, it started only from all nodes at 0 V, and it printed no figure
       when the output missed its window.
     - masks
     - Rows startup_peak and range_peak (stretch) read it. The deck takes vin_delay, vin_ramp and
       en_off for the two cases above, and prints the re-enable dip and peak, with known answers. A
       missing figure fails its row, as signoff reads it.
     - inrush at every corner; tests/measure.tcl.
   * - F5
     - The start-up is paced by vint's climb at about 0.07 V/us, a soft start under the limit (26 to
       40 mA against an onset of 38 to 48 mA), and at 20 mA the output is within 1% at 123 to 142 us
       against 65 to 67 us before.
     - minor
     - None. The start-up row reads at 1 mA and holds at every corner (0.0117% at worst).
     - startup at every corner.
   * - F6
     - The iq bench read 116.66 uA against 115.48 uA at tt on the 2.5 V range, because the slower
       start-up leaves the output still settling in the bench's window at 300 to 350 us; averaged at
       0.9 to 1 ms the same run reads 114.30 uA.
     - minor
     - None; the row holds (limit 120 uA).
     - iq at every corner.
   * - F7
     - The shutdown current rose from 2.35 to 2.56 uA at ff_hot (63.6 to 66.7 nA at ss_hot), from the
       leakage of the threshold copy and the injection switch with vint low.
     - minor
     - None; no row bounds the shutdown current.
     - the reviewer's shutdown decks.

The reviewer found sound: the RANGE fall (no undershoot), the 0.1 ohm short and its release (the same
as before the change), the 10 ohm overload and the limit rows, the limit loop's margin with the
corrected instance (82.0 to 125.4 degrees), the main loop on the 1.8 V range, and load regulation.

Review runs
-----------

``make review`` repeats the runs that no row holds and writes them to review_runs.txt, on the
schematic with rfilt and ota extracted from their drawn layouts. The last recorded run was made on the
circuit with the trim DAC. Its shift lines failed, because the shift deck still had the level
shifter's old ports; they were rerun alone with the same command after the deck was mended and put in
their place. In it:

- R2: v(GATE)/v(VIN) at 1 kHz was 1.006 to 1.015 over the five corners, and the 1 kHz PSRR 56.6 to
  65.7 dB (54.3 to 56.9 dB at 100 kHz).
- R3: the OTA and follower gave 29.7 to 33.8 dB, with the first pole at 5.1 to 6.7 MHz and the second
  at 7.2 to 9.4 MHz, against a worst crossover of 0.58 MHz (loop, ff_cold, 20 mA, 0.3 ohm).
- R5: at ss_cold, 20 mA, 10 mohm, the break at VOUT and double injection both read 84.22 degrees.
- R6, S2: the limit loop, broken at the current it feeds into FB, crossed at 0.42 to 1.25 MHz with
  81.7 to 122.8 degrees at every corner, into 10 ohm and into 0.1 ohm; the phase at 1 mHz was within
  0.0001 degrees of 0 in every run.
- R7: with VIN arriving 30 us after EN, func read -0.065% to +0.040% at every corner.
- R8: at ff_hot and no load the output was 0.60% to 0.67% high.
- R9: with the clock stopped after 5 and after 100 cycles, func read -0.030% and -0.040% at tt.
- R10: at ss_hot and ss_cold on the 2.5 V range, REFF - VREF was 0.001 to 0.002 mV when BYP opened
  and -0.072 to -0.112 mV at 200 us, the step that the opening bypass leaves; the start-up row, now
  against the same circuit's operating point, read 0.0022% and 0.0045%.
- T4, D4: at codes -32 and +31 on both ranges at every corner, the loop (20 mA, 10 mohm and 0.3 ohm)
  kept 84.0 to 129.2 degrees; the noise (10 mA) read 25.2 to 56.4 uVrms, the most at ss_hot, 2.5 V
  range, code +31; and the limit loop crossed at 0.41 to 1.48 MHz with 74.9 to 122.9 degrees, the
  least at ff_cold, 2.5 V range, code -32, into 0.1 ohm. On the 1.8 V range PSRR read 55.7 to 66.1 dB
  at 1 kHz and 55.1 to 63.6 dB at 100 kHz. On the 2.5 V range at 20 mA it read 52.7 to 61.5 dB at tt
  and the fast corners, but 30.3 to 47.8 dB at ss_cold and ss_hot, where 2.9 V of VIN leaves 0.3 to
  0.5 V across the pass device: at code +31 a typical part sits at 2.59 V (B5). The 1 kHz row holds
  the 1.8 V range, as the specification does.
- The DAC latches (shift, every corner) rise in 52 to 138 ns and fall in 1.6 to 5.5 ns into one
  switch gate, the slow rise that B1 is about.
- C3: the filter read 225 Mohm at ss_cold and 202 Mohm at ff_hot; with 30 mismatch samples at ff_hot
  every sample gave a figure, but at ss_cold 6 of 30 stopped with a time step too small at 115 us
  (node refin) and gave no figure. The cause is numerical, in the boost switch's node and the feed
  stack after a rejected step, and a mended bench passed all 90 samples of two seeds in single runs
  (failures.rst, filter power-up at ss_cold); it is open in signoff/pending as
  filter_mismatch_ss_cold until a whole check has run with that bench. The rows hold these samples at
  tt only.
