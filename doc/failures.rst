Design failures
===============

Each failure met while the circuit was built, with its cause and its fix. Figures are from the
schematic, at the typical corner unless a corner is named, and come from runs of the project's decks
with ngspice made while the block was designed. Those runs are not kept. The figures of the finished
design are in the README and in review_runs.txt.

Tap switch clamped FB in a short
--------------------------------
The first tap select of fbdiv was a transmission gate whose PMOS well sat on VOUT. With the output
shorted, the current limit lifts FB to about 1.2 V while VOUT is near 0 V, so the PMOS drain junction
conducted and held FB down, and the limit let 66 mA flow into 1 ohm while it held 37 mA into 11 ohm. The taps sit at 0.86 to 1.67 V,
so NMOS switches with VIN on the gate are enough. The PMOS halves were removed.

Current limit without gain
--------------------------
The first ilim scaled the sense current down by ten, compared it with the threshold, and mirrored the
excess up by ten into FB. The net gain from the sense current to FB was one, so lifting FB through the
22 kohm tap took 54 mA above the threshold: the current rose from 31 mA at the onset to 62 mA into
11 ohm. Raising the output mirror to a hundred held it between 31 and 37 mA down to 11 ohm, and
between 31 and 38 mA down to a short once the tap switch was mended.

Current limit oscillated
------------------------
With a gain of a hundred ahead of FB, the limit loop through the OTA, follower and pass device had a
gain near a thousand and no dominant pole. Into 10 ohm it oscillated at about 430 kHz, with FB swinging
between 0.6 and 3.2 V. The excess now charges an integrating node (vint, 7.5 pF) that drives a
degenerated PMOS into FB. The integrator is the dominant pole and makes the limit exact at DC.

Output dragged below ground before enable
-----------------------------------------
The start-up and func decks first loaded the output with a 1 mA current sink. While the regulator
was disabled, the sink pulled VOUT to -12 V through the divider, and the transient stopped at enable
with a time step too small. The load in those decks is now a resistor that draws 1 mA at the nominal
output.

OTA gain short of its budget
----------------------------
With a 140 kohm gain-setting load the OTA and follower gave about 24 dB, not 30 to 34 dB, because the
input pair at 5 uA is in moderate inversion (gm about 60 uS, not the 140 uS of weak inversion). The
load was raised to 300 kohm.

Noise analysis without an AC input
----------------------------------
The first noise deck named VIN as the noise input without an AC value, so ngspice aborted the analysis
with "ac input not found". VIN now carries ac 1 in that deck.

Time step too small at the sense level shift
--------------------------------------------
The gate node gc of the sense level shift in ilim had no capacitance but two small devices, and a
transient stopped at enable. A wire load estimate of 5 fF was added to it, as on every other node.

Reference noise followed the corner
-----------------------------------
The noise deck held its 300 nV/rtHz reference noise at 27 C with temp=27 on the noise resistor. The
known-answer case of the noise measurement read 13.44 uVrms for a 100 kohm resistor whose answer is
12.87 uVrms: ngspice 45 reads a resistor's temp as an offset from 27 C, so the resistor sat at 54 C.
The decks now give temp=0, which the same case reads back as 12.87 uVrms at every corner.

Final value of the start-up deck
--------------------------------
The start-up deck first took the final output from an operating point after the transient, with EN
forced high and BYP forced low. ngspice runs an Icarus model once per process, so the sequencer
printed "This VVP simulation has already run" and took no part in that point. A second copy of the
regulator, enabled from the start, then gave the final value, but at ss_cold the operating point of
the disabled copy does not converge (REFF and the pseudo-resistor bias have no DC path while the bias
is off), ngspice fell back to a transient operating point, and the second copy started with REFF and
the gate of Mb near 0 V. Its output read 0.06 V and the figure 2,800%. The second copy now closes its
own bypass for the first 20 us, as the sequencer would, and reads 0.003% at ss_cold.

Slow bias of the pseudo-resistor
--------------------------------
The gate of Mb is charged by 10 nA, so after enable it takes milliseconds at cold corners to reach its
operating point. The bypass holds REFF at VREF for the first 160 us and Cf holds it after that, so the
output is not affected, but the filter corner is not reached until the gate has settled.

Operating point at the slow corners
-----------------------------------
With the bias block in place, the operating point of the whole regulator failed to converge in some
load and range cases at ss_cold and ss_hot, although every block converges alone and the regulator
converged everywhere with ideal bias currents. Replacing any single block by an ideal one also made
the failing case converge, so no one block is at fault. ngspice then falls back to a transient
operating point of 10 us, which cannot charge Cf through the pseudo-resistor (a 15 ms time constant)
or the output capacitor, so the decks read the regulator as off (the load regulation deck read -99%).

These were tried on the failing cases, one at a time:

1. Nodesets on the filter, bias and loop nodes, with values from a converged run. No case converged.
2. itl1, gmin, abstol, KLU, rshunt from 1e12 to 1e16 ohm, noopiter, gminsteps=0, srcsteps=0, and a
   longer fallback transient (optran). Each mended some cases and broke others, and a failed
   fallback prints an error that voids the run.
3. Removing the 40 mV hysteresis of the bias block's supply detector, a bistable loop, took the load
   regulation misses from 4 to 1 of 20 with reltol=1e-4.
4. The default reltol (1e-3) in place of 1e-4 for every deck. All 60 loop runs and all noise runs then
   converged. The decks that measure at an operating point now try again with reltol=1e-4 when REFF
   is more than 10 mV from VREF after the first try. That mended the current limit at ss_cold and
   ss_hot and the load regulation at ss_hot.

What still fails is listed in signoff/pending with the case.

Bypass leakage onto REFF
------------------------
The first bypass switch of rfilt had its PMOS well on VIN. At ff_hot the drain junction put 16.7 pA
onto REFF, above the 10 pA that keeps the leakage error below 0.25% through the pseudo-resistor. The
well is now tied to REFIN, and the leakage onto REFF is 0.1 pA or less at every corner.

Level shifter woke up high
--------------------------
With equal pull-downs, the DVDD-to-VIN latches woke with their outputs high in 5 of 6 mismatch runs
at ff_hot with a 10 ms VIN ramp and DVDD absent. A 25 fF cap_cmim from VIN lifts one latch node on a
fast ramp, and the pull-down on the other node is now the wider one, so it leaks harder on a slow
ramp. 160 runs over the corners, four ramp times and eight seeds then all woke low.

Time step at the enable edge of the bias block
----------------------------------------------
Early versions of the bias block stopped at ss_hot with "timestep too small" inside the core at a
sharp falling edge of EN, and the failure came and went with small unrelated changes. The final
netlist passes its bench at every corner, but the edge remains a weak point of the transient decks.
