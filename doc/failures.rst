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
The gate of Mb is charged by 10 nA, so after enable it takes milliseconds at cold corners to reach
its operating point. The bypass holds REFF at VREF for the first 160 us and Cf holds it after that,
so the output is not affected, but the filter corner is not reached until the gate has settled. The
gate is now fed 0.4 uA more while the bypass is closed (see "Pseudo-resistor gate after the
bypass"), and a design review run found it settled within 10 to 32 us of the bypass closing at every
corner.

Operating point at the slow corners
-----------------------------------
With the bias block in place, the operating point of the whole regulator failed to converge in some
load and range cases at ss_cold and ss_hot. ngspice then fell back to a transient operating point of
10 us, which cannot charge Cf through the pseudo-resistor (a 15 ms time constant) or the output
capacitor, so the decks read the regulator as off (the load regulation deck read -99%). Nodesets,
tolerances, KLU, rshunt, gmin and source stepping and optran were tried on the first circuit, one at a
time, and each mended some cases and broke others.

Two causes were found. The start-up pull-up of the bias block had its gate on ncas and carried 36 nA at
ss_cold, so it let go at 4% of the unit current and gmin stepping settled in a half-started core. Its
gate is now on GND, and in a sweep of 50 operating points (five corners, both ranges, 0 to 20 mA,
schematic) every ss_cold case then converged, but 5 ss_hot cases still fell back. Removing ilim made
all 50 converge, but no single part of ilim did, and the failing cases moved with every change of
options, so no circuit fix was found for those. The decks now reach their point by continuation inside
the run: a power-up transient with BYP closed for 150 us and the load applied after 100 us writes its
node voltages, the deck is loaded again with them as nodesets, and the analysis converges by Newton.
The same sweep then converged in 50 of 50 cases with REFF within 35 uV of VREF.

Hold of the filter while not ready
----------------------------------
A switch from REFF to REFIN and another from the Mb gate to REFIN, closed while RDY was low, were tried
to give both nodes a defined state at low supply. In the sweep of 50 operating points, 27 then fell back
instead of 5, because the ready signal sits inside the loop that the solver must find. The switches were
removed.

Pseudo-resistor gate after the bypass
-------------------------------------
Nodesets taken at the end of a 300 us power-up left the Mb gate at 0.72 V against 1.83 V at ss_hot,
because 10 nA charges its 17 pF in milliseconds, and Newton failed from there. The gate is now fed 0.4 uA
more while BYP is closed, and a matched sink returns that current from REFIN. The gate then settles
within the bypass window at every corner.

Power-up transients
-------------------
The first continuation transients stopped with a time step too small. With all nodes at 0 V and VIN
at its full value at the first time point, the failure was at node vref at tt; with the load current
sink applied from the start, the output was dragged below ground before enable and the failure came
at 25 us at ss_cold. VIN now ramps over 20 us, EN rises from 25 to 30 us, and the load is applied at
100 us. In a later full check, 18 of about 500 runs still stopped at the enable edge with a time
step too small at node vref. The one retried ran through with a maximum step of 5 us, and also with
the slower enable, and both changes are now in the decks. A further full check still stopped 4 of
300 mismatch samples of the error bench the same way at 27.5 us. All four ran through with
reltol=1e-4, but the next full check stopped one more sample at 150 us, as the bypass opened. The
power-up now runs in an ngspice process of its own (benches/settle.sh), which tries reltol=1e-4 with
a 5 us step, then a 1 us step, then reltol=1e-5, and keeps each try's log. That sample passed on its
second try. The analysis itself still runs once, from the nodesets of the first try that ran
through. The func and startup decks start the same way (uic with a VIN ramp), which also mended
their operating point at ff_cold.

Final value of the start-up deck under a power-up
-------------------------------------------------
Once the start-up deck began from all nodes at 0 V, its second copy, whose bypass closed for the first
20 us only, had not charged its Cf before the bypass opened, because its bias was still starting. Its
output read 0.34% low at ff_cold. The copy's bypass now stays closed for 100 us.

Filter bench with the OTA disabled
----------------------------------
The first filter bench with the OTA as the load of REFF tied the OTA's enable low, so its input pair
carried no current. The enable is now on the bias block's enable, at VIN.

Filter bench nodesets
---------------------
With a 700 us power-up, the filter bench's operating point from the nodesets fell back at tt and ff_hot,
because the Mb gate had not relaxed to its 10 nA point after the bypass opened at 300 us. The power-up
now runs for 1.5 ms.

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

Fast path of the current limit
------------------------------
A 0.1 ohm short applied in 1 us at 20 mA on the 1.8 V range drives the pass current to 110 mA (ss_hot)
to 378 mA (ff_cold) before the integrator of ilim brings it back under 60 mA, 4 to 26 us later (short,
schematic). A first plan mirrored the excess sense current into GATE. The design review showed that
GATE, the source of the OTA's follower, moves only 0.1 V for 30 uA, so the peak fell only to 176 mA at
tt (D1). The review also tried the excess into X, where the current cycled between 70 and 150 mA, and
into the integrator node, where it fell under 60 mA within 1.1 us and then to 0 mA. Six attempts on
the integrator node followed, all at tt on the 1.8 V range:

1. The excess over twice the threshold discharged vint through an NMOS diode, with a guard that
   recharged vint below half the limit. The two chattered during the start-up inrush.
2. 200 kohm between vint and its 7.5 pF, the excess sunk at vint through an NMOS diode: 216 mA,
   4.2 us, no undershoot. The diode stops vint at 0.95 V, above the 0.81 V that a short needs.
3. The same with 600 kohm, and with twice the gain and 300 kohm: 209 mA, both oscillating.
4. The excess through an NMOS mirror that takes vint down to 0.2 V, 200 kohm: 209 mA, oscillating
   between 40 and 205 mA for 3 us.
5. The same with 600 kohm, or with 1 pF from vint to VIN: 210 and 214 mA, both oscillating down to
   13 mA and 1 mA.
6. The same with 100 kohm: 208 mA and 3.2 us, smooth at tt and ss_hot, but at ff_cold 345 mA, with an
   oscillation that fell to 0.04 mA before settling at 43 mA.

In every attempt the pass current was already 137 mA (tt) to 240 mA (ff_cold) 0.1 us into the short,
because the main loop pulls GATE from 2.17 to 1.23 V as VOUT sags, before any limit path can act. ilim
was left as it was, and the item stands open.

Current limit at the corner crossings
-------------------------------------
make crossings read a limit onset of 29.3 mA with fast transistors, high passives, -40 C and 3.6 V,
under the 30 mA bound, while ss at 125 C with low passives read 50.2 mA into a short. The threshold
resistor was shortened from 462 to 430 um (240 to 223 kohm), which moved the two crossings to 31.8 and
54.2 mA and the locked corners to 38.2 to 47.9 mA.

Operating point of the limit bench into a short
-----------------------------------------------
With the new start-up, the limit bench's operating point into 0.1 ohm at ss_hot landed at 3.6 mA, a
second solution with the output stage nearly off, while a transient into the same short settled at
40.6 mA. The bench now reaches its point by the power-up continuation, sweeps the load from 200 ohm
down to 0.05 ohm in one dc sweep so that each point continues from the last, and steps the load for
the ripple run with a conductance ramp in place of an altered resistor, which had stopped with a time
step too small at ss_hot.

Recovery bench outside dropout
------------------------------
The first recovery bench took VIN down to 2.6 V. On the 2.5 V range at tt and 20 mA the output fell
only to 2.458 V, 0.7% low, so the regulator never left regulation, and at 1 mA it never left the 1%
band in which the recovery time was read, which then found no crossing. VIN now falls to 2.4 V,
below the output at every load, and the recovery time is read against a 0.1% band.

Filter figures of the model bench lost between analyses
-------------------------------------------------------
The model bench's filter deck computed the capacitance from the corner frequency after a second ac
analysis, but each analysis starts a plot of its own, so fc_hz was no longer in scope and ngspice
stopped with an invalid expression; the bench failed as it should. The corner is now carried across
in a variable.

Filter operating point at ss_cold, mismatch sample 6
----------------------------------------------------
make review ran the filter bench's 30 mismatch samples at ss_cold, which the rows hold at tt only.
Sample 6 gave no resistance: from the nodesets of its power-up, Newton did not converge within
ngspice's default 100 iterations, gmin and source stepping failed after it, and the REFF check left
the figure out. With 500 iterations allowed, all 30 samples converged, at 194 to 255 Mohm.

Extracted filter too slow to simulate
-------------------------------------
The first drawn rfilt built its 1:100 feed and sink mirrors from 1u/5u unit devices, 100 diode units
against one copy, with 40 more units for the gate boost. Extraction keeps every gate region as a
device, so the filter alone held 507 MOS instances against 163 in the rest of the regulator, and
every run that simulated it paid for them: a clean-clone check took 50 min 50 s and 20,561
CPU-seconds (run "baseline" below), and one loadreg run at tt took 62 s against 15 s with every block
as a schematic. The copies are now ten units in series against ten in parallel, and the boost four
units against the ten of each diode. A long-channel series stack behaves as one device of the summed
length (C. Galup-Montoro, M. C. Schneider and I. J. B. Loss, "Series-parallel association of FETs
for high gain and high frequency applications", IEEE JSSC, 1994), so each ratio is still a ratio of
identical units, and the feed averages its mismatch over ten units where it had one. The extracted
filter has 171 devices and the loadreg run above takes 14 s. With the same bias, the resistance fell
by 1.1% at tt and 1.4% at ss_hot (222.3 against 224.8 Mohm, 266.4 against 270.1 Mohm, filter bench,
schematic). The diode and copy units now carry ten times the current density, and these runs do not
separate that from the other causes.

Series pseudo-resistor
----------------------
The mismatch run of the new filter (30 samples at tt and at ss_hot, extracted) gave a sigma of 12.6
Mohm at tt and 11.5 Mohm at ss_hot, as before the change, so the spread of R is set by Mr's own
threshold mismatch and not by the feed. Mr was then drawn as three 6u/20u units in series among 30 Mb
units of the same size, which keeps N = 90 with nine times Mr's area and cuts the array from 105 to
39 devices. The wider drains and two inner nodes leaked more onto REFF: at ss_hot REFF sat 0.119 mV
under REFIN (0.065 mV with one 2u/20u unit), over the filter bench's 0.1 mV check, and the bench gave
no corner there. Mr and Mb went back to the single unit among 90.

Operating point from nodesets without a power-up
------------------------------------------------
The power-up transient of settle.sh was tried behind an op at reltol 1e-6 from nodesets on REFF, FB
and VOUT. On the loadreg bench (20 runs) it converged at 14 of them and gave the same figures within
0.001%, but at ss_cold and ss_hot and once at tt Newton failed, and gmin stepping, source stepping and
the transient fallback took 10 to 15 s before the power-up transient could start, longer than the
transient itself. A first power-up at reltol 1e-3 saved about a third of the transient, but two of
six error runs then left REFF more than 0.1 mV from VREF and the figures moved by up to 0.0015%.
settle.sh was left as it was.

Dropout operating point at ff_hot
---------------------------------
With the new filter mirrors the dropout deck's plain operating point at ff_hot failed, the
transient fallback stopped with a time step too small, and the row gave no figure (check run
"new1"). The deck now reaches its point by the power-up continuation at 3.6 V, the start of its
sweep, and fails its figure when REFF is more than 0.1 mV from VREF. The five corners then read 96.6
to 187.9 mV, against 95.8 to 186.3 mV at the other four corners from the old deck, which took REFF
as it found it.

Error row after the filter's mirrors were redrawn
-------------------------------------------------
The error row's worst figure moved from -0.58% (ss_hot, 2.5 V range, before the redraw) to +0.70%
(ff_hot, 2.5 V range, run "check"), within its 2% limit. The kit draws each sample's mismatch device
by device, so a circuit with another device list gets other draws under the same seed: the 30 samples
at ff_hot on the 2.5 V range, run again on the circuit before the redraw (commit 296a11d, error
bench, schematic with rfilt and ota extracted), correlate with the new ones at -0.06. Their standard
deviation was 0.168% there and is 0.212% now, with means of +0.020% and +0.065%. The ratio of the
variances, 1.59, lies under 1.86, the 5% point for 29 and 29 degrees of freedom, and the shift of the
mean is 1.3 times its standard error, so these runs do not separate a change of the circuit from a
new draw. Only that one condition was run on both circuits.

Output trim by tap trees too slow to simulate
---------------------------------------------
The trim of the plan was drawn up as a schematic: a fine section of 64 rppd segments around each tap
(l = 3 um, 12.8 and 17.7 um wide, about 66 and 48 ohm), a binary tree of 126 sg13_hv_nmos 4u/0.45u
switches for each range, and twelve more upshift latches. Code 0 held the loadreg figures at tt within
0.004% of the untrimmed circuit. With one unit for each fixed section, the 2.5 V tap at code 0 drifted
0.06% from -40 to 125 C, because the fine section above it has 8% heads (-950 ppm/K) against 0.2% in
the long units; splitting the fixed sections into 7, 1 and 12 units spreads the heads with the
resistance and left 0.014% (fbdiv alone, tt, -40 to 125 C).

The regulator went from 358 to 754 MOS instances, and its simulation grew far more than that. The
first 25 us of the power-up took 2.4 s of analysis against 0.45 s (matrix load 2.7 against 1.05 s,
factorisation 0.63 against 0.13 s, loadreg deck at tt), and the power-up continuation's first try
stopped with a time step too small at the enable edge (26.4 us) or the bypass edge (150.4 us) in most
runs. It passed with either the latches or the tree switches replaced by resistors, so neither alone
is the cause. A current tolerance of 1e-12 A in the power-up transient, in place of the decks' 1e-14,
mended three of four runs; KLU passed one run and stalled for over 15 minutes on others. An error run
with the successive-approximation search (nine operating points) took about 60 CPU-seconds at tt
against 14 before, and the search ended where expected (+0.152% untrimmed, code -1, +0.050% after).
Scaled over every bench, the check would take about 36,000 CPU-seconds against 12,651, well past its
30 minutes. The trim is not part of the circuit until a cheaper tree or a cheaper way to simulate it
is found, and it stays open in signoff/pending.

Sequencer decks in a folder with capitals
-----------------------------------------
A clone in a folder whose name held a capital letter hung in seq-sim: ngspice lowercases the netlist,
so the d_cosim model's path to the compiled sequencer no longer named a file, and the co-simulation
waited without using the processor instead of failing. func and startup read the sequencer the same
way. The three decks now copy eskora_seq.vvp into their run folder from the control section and
name it without a path (Icarus opens it at the first analysis), and seq-sim fails after 600 s.

Trim code swept by a dc analysis
--------------------------------
The first search at the production test point swept the DAC code with one dc analysis, the seven trim
pins being decoded from one swept source. Every code that flipped a DAC latch made Newton fail and
fall back to gmin stepping: 74,510 iterations for the 33 codes of one half of the 2.5 V range and
19,000 for the other (167 and 49 s, ss_hot, one mismatch sample). An operating point after an alter
of the code, from the nodesets of code 0, took 32 iterations when one bit changed and 2,100 to 2,500
when two or more did (codes 1, 31, 32, 95 and 126 against 63), because the nodesets hold the latch
nodes in their old state until Newton lets them go. Leaving the latch nodes without nodesets made
even code 0 take 2,100 iterations. The search now loads, for each code, a copy of the deck that starts from the last code's
solution, with latch nodesets that are expressions of the copy's trim code: about 30 iterations and
1.2 s a code, most of it the reading of the deck.

Two things in those copies mattered. At reltol 1e-6 Newton sometimes needs more than its default
100 iterations (232 for one code at ff_hot); gmin stepping after it failed and the transient
fallback left REFF 0.6 mV off, so every operating point of the search allows 500. And the DAC's own
nodes must keep nodesets, even from another code: without them an operating point at ss_cold fell to
gmin stepping in about half of the codes, even at the code that its nodesets came from (2,134
iterations), and with them every code took 31 to 53.

Continuation to the production test point
-----------------------------------------
A dc sweep of temperature from the corner to 27 C restores the corner's temperature when it ends,
and the next analysis starts again from the nodesets, so a following dc sweep of VIN ran at 125 C.
An operating point at 27 C and 3.3 V from the nodesets of ss_hot took 2,050 iterations, and a
nested sweep of VIN inside temperature jumped to a second solution at 111 C (VOUT at -0.69 V) and
took 40,287 iterations. The search now writes the node voltages at the end of the temperature sweep,
loads a copy of the deck at 27 C with them as nodesets (benches/test_point.sh), sweeps VIN there,
and loads a second copy at 27 C and 3.3 V the same way. Each copy reads the deck again with the
sample's seed, so it holds the same mismatch draw, and each is checked against the sweep that led
to it within 0.005% of the output.

Control-language traps in the search
------------------------------------
A dc sweep of one point (tt, where the corner is the test point) gives scalars, and indexing its
last point stopped the run; such a sweep is now read without an index. A shell command's output
redirection is not passed to the shell, and a sourced file without the first line ``*ng_script`` is
read as a netlist whose first line is its title, so the search's arithmetic (benches/trim_next.tcl)
writes its answer as an ngspice script of its own. The copies of the deck were first named with the
.sp suffix, so a second run of the known-answer cases in the same folder found them beside the deck
and the power-up script refused to choose; they are named .cir, and each case's folder is emptied
first.

The trim search met the same trap in a clone whose folder held a capital letter: its scripts were
named through a control variable set to the project's root, which ngspice's set lowercases, so
every known-answer case of the search gave no figure. The decks set it with setcs, which keeps the
case.

Filter power-up at ss_cold
--------------------------
At ss_cold, 6 of 30 mismatch samples of the filter bench stopped with a time step too small, five at
115 us and one at 3.5 us, and ngspice named node refin. The circuit does not run away: the same sample
with a 0.2 us maximum step settles cleanly, and refin is only the first node in the deck whose value
became NaN. After a rejected step of 7 us, the retry started from the rejected solution; Newton threw
boostp, between the gate boost's current source and its switch, to 8.8 V and the Mb gate to 9.6 V,
and then the inner nodes of the series feed stack to hundreds of volts, where the kit's PSP model has
no voltage limiting and returns NaN. The boost switch (1u/0.45u) has its well on VIN, so at ss_cold
body bias leaves it a saturated stage and boostp a high-impedance node. The failure at 3.5 us came
from the bench, which drove EN_H and BYPB_H at the full supply while VIN ramped from 0.

A filter bench that drives EN_H, ENB_H, BYPB_H and VREF as the circuit does during the VIN ramp, with
a 2 us maximum step in its power-up, passed 90 of 90 samples at ss_cold on two seeds and 30 of 30 at
tt, and moved r_mohm and fc_hz by at most 0.04% (single runs of signoff sim on the extracted rfilt).
It is kept off the signed-off decks until a whole check has run with it. Tying the boost switch's
well to its source, tried on the extracted netlist only, passed 30 and 29 of 30 samples with the old
step; it needs its own n-well in rfilt's layout, which has not been drawn. A whole-circuit power-up
at ss_cold with 20 mA stops the same way at the bypass edge in about 1 of 20 first tries, starting in
the BYP level-shifter latch; settle.sh's tighter second try passes it.

Filter power-up at ss_hot
-------------------------
The filter bench that drives EN_H, ENB_H, BYPB_H and VREF with the VIN ramp, with a 2 us maximum step
in its own power-up, ran 30 of 30 mismatch samples at ss_cold, but at ss_hot it stopped 2 of 30
(samples 17 and 19) with a time step too small at 28.7 us, inside the enable edge, and every node
voltage it wrote was NaN. A 0.5 us step passed those two and took half as long again, and then
stopped sample 3 of the circuit with 80 Mb units the same way. Tying the boost switch's well to its
source, on the extracted netlist by hand, passed samples 17 and 19 but stopped sample 16, so 59 of 60
at ss_hot and ss_cold. No setting of a single transient was found that never stops.

The power-up now runs through benches/settle.sh, whose tries run in processes of their own (2 us,
then 0.5 us, then 0.5 us at reltol 1e-5). Since the power-up no longer runs inside the deck, the charge
time of Cf comes from a transient after the analyses: the pwl sources start at their dc values and
.ic sets REFF and the Mb gate to 0 V, as they stand 70 us after enable. It reads 5.161 us at ss_hot
and 3.826 us at tt against 5.159 and 3.828 us from the power-up. Since then every run has given its
figures (the five corners, 30 samples at ss_cold, and 30 at tt and at ss_hot in each of two calls,
158 runs on the extracted rfilt), and only sample 19 at ss_hot needed the second try, both times.

Filter operating point after the power-up
-----------------------------------------
With Mb at 80 units, 2 of 30 samples at ss_hot (schematic) left the figures out: Newton from the
nodesets did not converge within 500 iterations, gmin and source stepping failed, and the transient
fallback left REFF 120 mV from REFIN. The nodesets were within 4.4 mV of the solution. REFF is still
about 0.1 mV from its final value at the end of the 1.5 ms power-up, because Cf and Mr have a time
constant near 18 ms, and the OTA, open loop in this bench, carries that error to its own nodes.
Sample 5 converged in 1,343 iterations, and the bench now allows 5,000.

Pseudo-resistor spread at ss_hot
--------------------------------
The 30 samples at ss_hot were run again on the extracted rfilt with the kit's mismatch switched off
(mm_ok=0) everywhere except one group of devices. The spread of R was 2.8% with Mr and Mb alone,
2.1% with the bias block alone (its IFILT output) and 0.7% with rfilt's mirrors alone, against 4.4%
with all of them (26 to 28 samples each, as some power-ups stopped). With the kit's 7 mV um for
sg13_hv_nmos, Mr (2u/20u) has a threshold sigma of 1.11 mV and Mb 0.12 mV, so Mr sets that part.
Even an exact match of Mr and Mb would leave mean plus 3 sigma near 283 Mohm at ss_hot, because
R follows the feed current, so the fix must also lower R.

Mr as a series stack of 2u/20u units keeps its drain width, and Mb then needs fewer units. On the
schematic at ss_hot, three units among 28 Mb units put REFF 0.071 mV under REFIN and five among 16
put it 0.093 mV under, against 0.031 mV with one unit. The inner nodes leak through the part of
the stack on the REFIN side, and the extracted filter already sat at 0.065 mV, so neither leaves room
under the filter bench's 0.1 mV check. Mr stays one unit, and Mb is now 80 units around it in a nine
by nine array. R falls by 11%, to 237 Mohm at ss_hot, and the 30 samples read 223.8 to 255.4 Mohm
(sigma 7.8 Mohm, mean plus 3 sigma 261 Mohm). The filter corner rises to 15.2 Hz at ff_cold, and the
noise row moves from 55.05 to 55.14 uVrms at ss_hot.

Clock of the sequencer decks
----------------------------
The func and startup decks drove CLK as an analog pulse with 1 ns edges through 1 kohm into the
sequencer's input bridge. After every edge ngspice cut its step to a tenth of the edge and grew it
again, so a 300 us run of func took about 18,800 time points, 60 a clock cycle, and 135 CPU-seconds
at tt. The clock is now a digital oscillator (d_osc) on the sequencer's input, gated off after
clock_cycles edges for the review runs, and the maximum step is 0.5 us. The same run takes 2,100
points and 33 CPU-seconds, and func and startup print the same figures to five digits (tt, both
ranges).

Trim step sweep
---------------
The step rows first read every code of the range in the whole regulator, each in a copy of the deck
that started from the last code's solution: 63 copies a run and 128 CPU-seconds, 1,278 in the check.
One dc sweep of the code in place of the copies took 150 to 440 CPU-seconds a run, because each code
flips latches under Newton from the last point. The steps are set by the divider and the DAC alone,
so benches/dac.sp simulates fbdiv and the DAC latches with FB held by an ideal loop, and solves each
code from nodesets that put every latch in the state its input sets (alterparam and reset). Ten runs
take 138 CPU-seconds. At every corner and range its smallest and largest steps agree with the whole
regulator's within 0.0011% (0.0864 to 0.1322% against 0.0856 to 0.1322%, run "check" of the earlier
bench).

Start-up at the current limit
-----------------------------
At enable the limit integrator sat at VIN, so the error amplifier took GATE to its floor and the pass
device drove 219 mA (tt) to 376 mA (ff_cold) into the empty output for about 5 us. The integrator now
waits at GND while disabled, with no current into FB, and the pass current at enable stays at 26 to
40 mA (inrush bench, every corner, both ranges, 0 and 20 mA).

The start-up deck was the first home of the new row, run at 0 and 20 mA as well. Two of its 30 runs
(ss_cold and ss_hot, 20 mA, 2.5 V range) printed "time reversal in Icarus Shim VPI" at 172 us: a
step that ended on a clock edge, which the sequencer had already taken, was rejected after the
bypass opened. A slower BYP bridge, a tighter tolerance, a file-driven clock and a clock stopped
after the bypass opened each left one of the two failing. The peaks are now read in benches/inrush.sp,
which has no sequencer: RDY closes BYP through a smooth behavioural source, as the sequencer's
asynchronous set does, and it opens at 172 us. With BYP closed at the EN edge instead, one run
(ss_cold, 0 mA, 2.5 V range) stopped with a time step too small at the pass device's turn-on.

RANGE rise at the current limit
-------------------------------
When RANGE rises while enabled, the tap drops FB by the ratio of the two taps, the error amplifier
takes GATE down within a few tenths of a microsecond, and the pass current peaks at 96 to 345 mA
before the integrator, starting from VIN, slews into the limit. Three attempts set the integrator by
the RANGE edge, each with a one-shot of two NMOS in series from vint to GND, gated by R25_H and by
R25B_H behind 200 kohm and 1 pF (inrush bench, range 0 at 0 and 20 mA, every corner, schematic):

- Both 4u/0.45u, so vint reaches GND within 0.1 us: the peak fell to 29 to 50 mA, but the pass
  device then stayed off until vint had risen into the limit, and with 20 mA the output dipped 410
  to 485 mV below 1.8 V before it rose.
- The lower device 1u/20u, about 17 uA for about 0.3 us: vint moved too late, and the peaks stayed
  at 96 to 345 mA.
- The lower device 1u/3u: 96 to 336 mA, and a dip of 130 mV at ff_cold with 20 mA.

The peak comes within the first few tenths of a microsecond, so vint must move at once, and only to
the level where the injection device starts to conduct. That needs a clamp to a replica of its
threshold, which has not been built. The row range_peak is a stretch row and stays missed.

Hold of the limit integrator
----------------------------
With vint held at GND while disabled, EN taken low for only 2 us at 20 mA restarts the integrator
from GND, and the pass device stays off until vint has risen into the limit, so the output falls
about 0.55 V (design review, F3). Three holds that let vint fall only as far as the output needs were
tried (inrush bench and the reviewer's decks, schematic):

- An NMOS from vint to VOUT on ENB_H brought the dip after 2 us off to 53 to 223 mV.
- The same with a diode-connected PMOS in series, so that vint stops a threshold above VOUT,
  brought it to 54 to 95 mV. While enabled the node between the two floated between two leakages,
  and in a whole check 119 of the 300 error runs fell to gmin and source stepping at ss_cold and
  gave no trimmed figure; a PMOS that ties the node to vint while enabled mended that. But the NMOS
  to VOUT, off with its gate at 0 V while enabled, turns on when a current load pulls VOUT below
  about -0.5 V, and so gave the regulator a second operating point: in one error run at ff_hot the
  temperature sweep of the trim search ended with VOUT at -1.99 V and a regulator held off by its own
  limit, which passed the REFF check.
- A PMOS from vint to VOUT on EN_H cannot turn on while enabled, but into an empty output it leaves
  vint a threshold above GND, and two of 25 inrush and re-enable transients stopped with a time
  step too small.

The hold is at GND again, and the dip is open.

The integrator capacitor was also returned to GND, so that vint stays low while VIN ramps up with EN
already high (design review, F1); the peak of that case fell from 219 to 375 mA to 35 to 40 mA for a
5 us ramp. In a whole check three runs then lost their operating point: one error run at ff_hot,
whose operating point at 27 C fell through gmin and source stepping to a failed transient fallback,
the model bench's regulator at ss_hot, which converged only by the transient fallback, and the iq
transient under the planted bias fault, which stopped with a time step too small at the bypass edge,
so the fault was no longer caught. With the capacitor on VIN all three pass, and it is back there. The inrush transient now runs in a process of its
own (benches/transient.sh), which tries a 0.1 us step and then a tighter tolerance when one stops,
as the power-up continuation does: with the hold at GND two of its 20 first tries stopped at the
enable edge or at the pass device's turn-on.

End trims of the model bench
----------------------------
The model bench read each end trim in a copy of its regulator deck that started from the solution at
code 63 with the latches set to the end code. In two whole checks at ss_hot the copy at DAC code 127
(trim -32 on the 1.8 V range) lost its operating point to the transient fallback, while single runs
of the same bench passed; the extracted rfilt comes out of each check with its devices in another
order, which moves such marginal points. The bench now solves half the trim first and starts the end
code from there; on the failing check's own netlists at ss_hot it ran through (err_mv 1.31,
trim_agreement_mv 3.50).
