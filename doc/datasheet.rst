Eskora low-noise linear regulator
=================================

Eskora is a linear regulator hard macro for IHP SG13G2 that supplies 1.8 V or 2.5 V, chosen by the
RANGE pin, from a 2.9 to 3.6 V input, for loads of 0 to 20 mA from -40 to 125 C. It needs a 1 uF
external output capacitor with 10 mohm to 0.3 ohm ESR. The 1.2 V reference is filtered by a
subthreshold NMOS pseudo-resistor and 75 pF before it reaches the error amplifier, so the reference's
noise is removed above about 10 Hz. A start-up sequencer closes the filter's bypass for 160 clocks after
enable, so the filter capacitor is charged at once and the output is in regulation within
200 us.

Every figure in this datasheet names its source:

- schematic: ngspice on the blocks' hand-written netlists, with the drawn reference filter (rfilt) and
  error amplifier (ota) replaced by their extracted netlists, as in every row of signoff/eskora.toml;
- extracted: the configurations signoff/ota.toml and signoff/rfilt.toml, which judge one block's row
  on its extracted netlist after DRC and LVS;
- model: the real-number SystemVerilog model, rtl/eskora_ldo_model.sv.

The run that made each figure is named beside it. "check" is the last `make check` (`signoff run` on
each configuration, five locked corners), "curves" is `make curves` at the typical corner, and
"crossings" is `make crossings`.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Function
   * - VIN
     - 2.9 to 3.6 V
     - input supply of every analog block
   * - GND
     - 0 V
     - ground
   * - VOUT
     - 1.8 or 2.5 V
     - regulated output, 0 to 20 mA, 1 uF external
   * - VSENSE
     - VOUT
     - top of the feedback divider, tied to VOUT at the load
   * - VREF
     - 1.2 V
     - reference input, from a source of up to 10 kohm
   * - DVDD
     - 1.08 to 1.32 V
     - supply of the level-shifter inputs and of the sequencer
   * - EN
     - DVDD logic
     - enable, asynchronous; must be low while DVDD rises or falls
   * - RANGE
     - DVDD logic
     - 0 selects 1.8 V, 1 selects 2.5 V
   * - CLK
     - DVDD logic
     - 1 MHz clock of the sequencer
   * - RDY
     - DVDD logic
     - high once the bias current is up and VIN is above 2.2 to 2.7 V (over the corners)
   * - TRIM18[5:0], TRIM25[5:0]
     - DVDD logic
     - at the sequencer: output trim of each range, static, two's complement; 0 is the untrimmed
       output and a positive code raises it
   * - TRIM0 to TRIM6
     - DVDD logic
     - at the analog macro, from the sequencer: the divider DAC's code, 63 untrimmed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - input VIN
     - 2.9 to 3.6 V
   * - logic supply DVDD
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - load current
     - 0 to 20 mA
   * - output capacitor
     - 1 uF, ESR 10 mohm to 0.3 ohm
   * - clock
     - 1 MHz, needed for the noise figure

Electrical characteristics
--------------------------

Limits are the specification's, except where a row is marked as the project's own. Worst corner is
the one of the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) with the figure closest to
its limit.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 26

   * - Parameter and conditions
     - Figure
     - Worst corner
     - Limit
     - Source and run
   * - Output error at 1 mA, whole circuit started by its sequencer
     - -0.065%
     - ss_hot, 2.5 V
     - within 2%
     - schematic, check
   * - Output error at 1 mA, mean and 3 sigma of 30 mismatch samples, untrimmed
     - +0.58%
     - ff_hot, 2.5 V
     - within 2%
     - schematic, check
   * - Load regulation, output error at 0 and 20 mA (the project's own)
     - -1.30%
     - ss_hot, 20 mA
     - within 2%
     - schematic, check
   * - Line regulation, VIN 2.9 to 3.6 V at 20 mA, 1.8 V range (no limit)
     - 0.54 mV
     - tt only
     -
     - schematic, line bench at tt
   * - Dropout at 20 mA, 2.5 V range
     - 188 mV
     - ss_hot
     - at most 350 mV
     - schematic, check
   * - Phase margin, 0.1 to 20 mA, 10 mohm and 0.3 ohm
     - 84.2 deg
     - ss_cold, 20 mA
     - at least 45 deg
     - extracted OTA, check (ota and eskora)
   * - PSRR at 1 kHz, 20 mA, 1.8 V range
     - 56.6 dB
     - ss_hot
     - at least 50 dB
     - schematic, check
   * - PSRR at 100 kHz, 20 mA, 1.8 V range (stretch)
     - 54.3 dB
     - ss_hot
     - at least 30 dB
     - schematic, check
   * - Output noise, 10 Hz to 100 kHz, 10 mA, 2.5 V range, estimated from .noise
     - 55.1 uVrms
     - ss_hot
     - at most 90 uVrms
     - schematic, check
   * - Quiescent current at no load
     - 116.7 uA
     - tt, 2.5 V
     - at most 120 uA
     - schematic, check
   * - Start-up, distance 200 us after enable from the operating point with the bypass open
     - 0.012%
     - ff_cold, 1.8 V
     - at most 1%
     - schematic, check
   * - Undershoot, 1 to 20 mA in 1 us, 10 mohm and 0.3 ohm (stretch)
     - 30.9 mV
     - ss_hot, 2.5 V
     - at most 40 mV
     - schematic, check
   * - Current limit, onset, into 10 ohm and into a short
     - 38.2 to 48.0 mA
     - ss_cold, ff_hot
     - 30 to 60 mA
     - schematic, check; 31.8 to 54.2 mA at the crossings
   * - Peak VIN current from enable into the empty output, both ranges, 0 and 20 mA (the project's
       own)
     - 26.0 to 40.1 mA
     - ff_cold, 2.5 V
     - at most 60 mA
     - schematic, check (inrush)
   * - Peak VIN current when RANGE rises from 1.8 to 2.5 V while enabled, 0 and 20 mA (the project's
       own, stretch)
     - 96 to 345 mA
     - ff_cold
     - at most 60 mA (missed)
     - schematic, check (inrush)
   * - Peak pass current, 0.1 ohm short in 1 us at 20 mA (the project's own, stretch)
     - 110 to 378 mA
     - ff_cold
     - at most 120 mA (missed)
     - schematic, check
   * - Filter resistance, and over 30 mismatch samples at tt and at ss_hot
     - 237 Mohm, 255 Mohm
     - ss_hot, ss_hot
     - at most 300 Mohm
     - schematic, check
   * - Filter corner
     - 15.2 Hz
     - ff_cold
     - at most 20 Hz
     - extracted rfilt, check (rfilt)
   * - Bias start-up after enable and on a 100 us VIN ramp
     - 2.5 us
     - ss_hot
     - at most 20 us
     - schematic, check
   * - Overshoot when VIN returns from 2.4 V to its corner value in 1 us, from dropout, 2.5 V range,
       0 and 20 mA (the project's own)
     - 0.003%
     - ff_hot, 0 mA
     - at most 1%
     - schematic, check
   * - Recovery after that return, until VOUT stays within 0.1% of its final value (no limit)
     - 2.1 to 72 us
     - ff_hot, 0 mA
     -
     - schematic, check (0 and 20 mA); 4.5 to 9.8 us at 1 mA in a run of the recovery bench at
       each corner before it
   * - Step on VOUT as the bypass opens after start-up, 1 mA (no limit)
     - 78 to 397 uV
     - ff_cold, 2.5 V
     -
     - model, check
   * - Settling after the bypass opens, until VOUT stays within 10 uV of its final value (no limit)
     - 39 to 57 ms
     - tt, 2.5 V
     -
     - model, check
   * - Model against transistors, 0 to 20 mA, both ranges
     - 1.33 mV
     - ss_hot
     - at most 5 mV
     - model against the schematic, model bench at every corner after the check

Typical curves
--------------

All curves are from the typical corner (3.3 V, 27 C) in the run "curves", drawn by doc/curves.py.
They come from the schematic, except the filter's settling, which comes from the model.

.. figure:: psrr_frequency.png

   PSRR against frequency at 20 mA on both ranges.

.. figure:: psrr_supply.png

   PSRR at 1 kHz and 20 mA against VIN. On the 2.5 V range at 2.9 V the pass device is within 0.4 V
   of dropout, and the rejection falls to 42 dB. The specification's row holds on the 1.8 V range.

.. figure:: noise_density.png

   Output noise density at 10 mA, estimated from .noise.

.. figure:: load_step.png

   Output after a load step from 1 to 20 mA in 1 us.

.. figure:: line_step.png

   Output when VIN steps from 2.9 to 3.6 V in 1 us at 20 mA on the 1.8 V range, and back 50 us later.

.. figure:: startup.png

   Start-up at 1 mA with the filter capacitor empty, enable at 10 us.

.. figure:: dropout_recovery.png

   Recovery from dropout: VIN falls from 3.3 V to 2.4 V in 10 us and returns in 1 us, at 20 mA on
   the 2.5 V range.

.. figure:: filter_settling.png

   The filter's settling after start-up, from the model with the parameters fitted at the typical
   corner: the bypass opens 162 clocks after enable and leaves a step on REFF, which the
   pseudo-resistor and Cf then settle with a time constant of about 17 ms.

.. figure:: current_limit.png

   Output voltage against output current as the load resistance falls from 200 ohm to 0.05 ohm in
   one dc sweep, each point continued from the last.

Modes
-----

Enable
   While EN is low, the bias is off, GATE is pulled to VIN and the pass device is off. When EN and RDY
   are both high, BYP closes at once, without a clock, and the filter capacitor charges from VREF in 3
   to 5 us (filter bench, t_charge_us). While EN is low the current limit's integrator waits at GND,
   and its injection into FB is cut. At enable the injection holds FB above REFF, the integrator rises
   into the limit, and the pass device starts under it: the VIN current peaks at 26 to 40 mA at every
   corner, both ranges, 0 and 20 mA (inrush bench, schematic, check). The output is within 1% of its
   final value 200 us after enable. BYP opens 160 clocks later, with the output in regulation, and the
   filter holds REFF from then on.

   The integrator starts from GND whatever the output holds, so EN taken low briefly costs a dip:
   with 20 mA on the 2.5 V range, 2 us off leaves the output 550 to 628 mV low before it returns,
   with the VIN current at most 37 mA (inrush bench with en_off, schematic, design review F3). With EN
   already high while VIN ramps up, the integrator rises with VIN and the start-up is not held: the
   peak is 219 to 375 mA for a 5 us ramp and 99 to 115 mA for a 100 us ramp (design review F1, the
   reviewer's runs, schematic), so EN should follow VIN.

   The VIN current with EN low is not specified, and it is more than leakage. After EN falls from
   regulation, the current limit's threshold branch keeps conducting, because with its tail current
   off nothing pulls down the gate of the transistor that sets that branch's current. After VIN rises
   with EN low, the error amplifier's output follower conducts from GATE, held at VIN, to GND until
   the 300 kohm load and the replica diodes have pulled its gate up, which at cold takes
   milliseconds. No bench of this project reads the VIN current with EN low.

RANGE changed while enabled
   The sequencer switches the DAC to the other range's code within gate delays. A rising output
   follows once the limit's integrator has slewed from VIN into the limit, so the VIN current peaks at
   96 mA (ss_hot) to 345 mA (ff_cold) for a few microseconds (inrush bench, schematic, check; the
   stretch row of 60 mA is missed). A falling output is discharged by the load and the
   100 kohm divider alone, so at no load it takes about 27 ms to fall from 2.5 V to 1.8 V (design review
   of the first circuit, schematic).

DVDD absent
   The level shifters wake with their outputs low while DVDD is absent, so the regulator stays off
   (160 runs over the corners, ramp times and seeds, recorded in doc/failures.rst).
   EN must fall before DVDD does, because a latch holds its output high if DVDD falls while it is high.
   The DAC latches may wake at any code; DVDD writes the sequencer's code as it rises, before EN can.

Stopped clock
   Without a clock, BYP stays closed and the regulator works from the unfiltered reference. The output
   is regulated, but the noise figure needs the clock. A clock that stops inside the count leaves BYP
   closed too.

Dropout and its recovery
   Below VOUT plus the dropout, the pass device is fully on and the output follows VIN less the
   pass device's drop. When VIN comes back, the output returns to regulation without overshoot: in
   the recovery bench, VIN falls to 2.4 V and returns to its corner value in 1 us on the 2.5 V range,
   and the output overshoots its final value by at most 0.003% and is within 0.1% of it 2 to 72 us
   after the edge (schematic, five corners, 0, 1 and 20 mA; the longest at no load, where only the
   divider discharges the output). The current limit does not hold the recharge of the output: with
   a load, the VIN current peaks well above the limit for a few microseconds after VIN returns,
   because the limit's integrator waits at VIN in regulation and does not reach the pass device in
   time, as on a short. The recovery bench does not read the VIN current. The bypass and filter are
   not disturbed; when VIN falls so far that RDY falls, the sequencer opens the bypass and closes it
   again for 160 clocks once RDY returns.

Overload and short
   The current limit engages between 30 and 60 mA and holds the output current through the error
   amplifier, so the limit loop shares the output pole. A 0.1 ohm short applied in 1 us from 20 mA
   passes a peak of 110 mA (ss_hot) to 378 mA (ff_cold) for 4 to 28 us (short bench, schematic, check) before the limit integrator takes over, and the
   output recovered to regulation when a 40 us short was removed at tt, ss_hot and ff_cold (a single
   run of a variant of the short bench, schematic).

Output trim
-----------

The output is trimmed at the foot of the feedback divider, below both taps, by a 7-bit DAC of rppd
sections (105 ohm to 6.72 kohm, the LSB at GND). Each bit has a series NMOS switch, on when the bit is
1, and a shunt NMOS switch across its section, on when it is 0, so seven switches are always in the
path and their resistance moves no step. A larger code raises both tap ratios and lowers the output.
Each range has its own trim input, because the two tap ratios do not match to the trim's resolution,
and the sequencer maps the selected one onto the DAC: 63 - 2 x TRIM18 on the 1.8 V range and
63 - TRIM25 on the 2.5 V range. Code 0 of either range is DAC code 63, the untrimmed output. The DAC
latches are level shifters without static current, whose nodes drive the switches' gates.

Each range is trimmed at production test at 27 C and 3.3 V with 1 mA of load, with EN low while a code
is written: a code written while the regulator is enabled can break a bit's path for about 0.2 us,
and at the major carry the output rises 16.5 mV before it settles (design review, B1). The code is
found from the output at code 0 and the expected step, then by interpolation between the codes read
on both sides of the nominal output, and the best code read is kept; it takes two to four codes.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter and conditions
     - Figure
     - Worst corner
     - Limit (the project's own)
     - Source and run
   * - Output error at 1 mA after trim, every one of 30 mismatch samples, both ranges
     - -0.074 to +0.108%
     - ff_hot, 2.5 V
     - within 0.25%
     - schematic, check
   * - Output error after trim with VREF at 1.17 and 1.23 V, no mismatch, both ranges
     - -0.047 to +0.096%
     - ff_hot, 2.5 V
     - within 0.25%
     - schematic, check
   * - Step between neighbouring codes, all 64 codes, both ranges
     - 0.0864 to 0.1322%
     - ss_hot 1.8 V, ff_cold 2.5 V
     - 0.08 to 0.14%
     - fbdiv and the DAC latches with FB held by an ideal loop, schematic, check (dac)
   * - Trim range of the output, codes -32 to +31
     - -3.07 to +3.58% (1.8 V), -3.43 to +3.75% (2.5 V)
     - tt only
     - at least -3 to +3% (the plan's)
     - schematic, ``signoff sim signoff/eskora.toml trim --corner tt``
   * - Model against transistors at codes -32 and +31, both ranges
     - 3.75 mV
     - ff_hot
     - at most 5 mV
     - model against the schematic, model bench at every corner after the check

.. figure:: trim_codes.png

   Output error against the trim code at tt and 1 mA on both ranges, from the earlier trim bench's
   sweep of every code in the whole regulator (schematic with rfilt and ota extracted, run "curves"
   of commit 1099d06). The steps are now read by the dac bench, whose steps agree with that sweep's
   within 0.0011% at every corner.

Real-number model
-----------------

rtl/eskora_ldo_model.sv models the filtered reference, the divider ratio of each range from the
DAC code, the gain and output level of the error amplifier and follower, the pass device's
source-gate voltage against current, dropout, the current limit, enable and bypass, and the quiescent
current. The model bench fits its parameters from simulations of the divider, the ilim level shift,
the pass device and the OTA with its bias block at each corner, runs the model in Icarus, and compares
its output with the whole regulator on transistors at 0, 5, 10, 15 and 20 mA on both ranges. The
worst difference is the row model_agreement above. Each tap ratio is 1 - R_ABOVE/(R_STRING +
R_FOOT_FIXED + R_FOOT_LSB x code), with the resistances above the taps and the foot's fixed part and
LSB fitted from fbdiv at DAC codes 1, 32, 63, 95 and 127 at the corner, since one output step for
every code would be 5 to 6 mV off at the end codes. The bench compares the model with the transistors
at trim codes -32 and +31 on both ranges at 1 mA as trim_agreement. At 1 mA the model is already 1.2
to 3.2 mV off at code 0 (tt and ss_hot, single runs of the model bench), because the pass device's fit
has no point at 1 mA; the trim's own share of trim_agreement is within about 0.3 mV. The filter's
parameters come from the filter bench's own circuit (the reference filter fed by the bias block and
loaded by the error amplifier): the step on REFF 100 us after the bypass opens, and from the operating
point the offset of REFF, the resistance at 1 mHz and the capacitance from the corner frequency.

The output follows EN as the circuit does. RDY, high with EN once VIN is above V_READY, goes only to
the sequencer, and with VIN below the regulation level the output is VIN less the drop of the pass
device at its lowest gate. Each constant is fitted at the corner:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Fit
   * - V_READY
     - VIN at which the bias block's RDY_H crosses VIN/2 in a dc sweep up from 1.5 V
   * - I_LIMIT
     - load current at which the limit's current into FB holds the output 5% low, from one nested
       sweep of the pass gate through the bias block, ilim and the pass device, the lower of the two
       ranges
   * - IQ_0
     - VIN current at the whole regulator's no-load point less the divider and sense currents
   * - GATE_LOW, G_ON_0 to G_ON_2
     - lowest gate of the follower with FB 0.1 V below REFF, and the pass conductance against gate
       drive at a 0.15 V drop
   * - VSG_REFF, GAIN
     - the error amplifier's output referred to VIN with FB at REFF, and its gain

At ss_cold, 20 mA, 2.5 V range and VIN 2.4 V the model gives 2.246 V against the transistors' 2.255 V
(model bench fit and the dropout deck read at 2.4 V). Near the start of dropout it is up to about
20 mV high (2.479 V against 2.458 V at VIN 2.6 V), because it takes the lower of the regulated and
the dropout output where the circuit rounds the corner.

The model makes the records that are too long for the transistors: with eskora_seq on a 1 MHz clock
it starts the regulator at 1 mA on each range and records VOUT for 150 ms, from which the bench
prints the step that the opening bypass leaves on VOUT and the time until VOUT stays within 10 uV of
its final value. The sequencer's self-checking bench runs eskora_seq around the same model.

Layout
------

.. figure:: ota_layout.png

   The error amplifier and follower (layout/ota.py), 5,538 um2.

.. figure:: rfilt_layout.png

   The reference filter (layout/rfilt.py), 76,954 um2, with Cf as 20 cap_cmim units above the
   mirrors and the pseudo-resistor array.
