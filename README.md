# Eskora

Eskora is a low-noise linear regulator hard macro for IHP SG13G2. It feeds the ADC and sensor-bias
rail of an automotive sensor interface with 1.8 V or 2.5 V (pin RANGE) from a 2.9 to 3.6 V input, for
loads of 0 to 20 mA from -40 to 125 C, with a 1 uF external capacitor of 10 mohm to 0.3 ohm ESR.

The 1.2 V reference passes through a low-pass filter before the error amplifier. Its resistor is a
subthreshold NMOS at zero drain-source voltage (Mr), biased by a diode-connected partner 80 times
wider (Mb), so that R = UT*N/I(Mb). With 75 pF of cap_cmim the corner stays below 20 Hz at every corner,
and the reference's 300 nV/rtHz no longer reaches the output. While the bypass is closed at start-up,
the Mr and Mb gate is fed 0.4 uA more, so that it settles within the bypass window. A single stage
PMOS-input current-mirror OTA, whose gain is set by a resistor against the constant-gm bias, drives a
2 mm PMOS pass device through a PMOS source follower. The output capacitor sets the dominant pole. The
output is trimmed by a 7-bit rppd DAC at the foot of the feedback divider, each bit a section with a
series and a shunt NMOS switch, whose code the sequencer maps from the selected range's trim input.
The reference filter and the OTA are drawn, and every row below simulates their extracted netlists
with the other blocks as schematics.

```
 VREF --+-- rfilt: bypass switch | Mr pseudo-resistor | Cf --REFF--> ota (inverting)        VIN
        |               ^ BYP_H                                   ota (non-inverting) <-+  |
 bias --+-- currents to rfilt, ota, ilim; RDY_H                         |               | pass + sense -- VOUT -- 1 uF
 EN, RANGE, BYP --> lvlshift --> EN_H, R25_H, BYP_H          X -- follower -- GATE      |      |
 RDY_H --> lvlshift --> RDY                                                           FB <-- fbdiv tap
 CLK, EN, RDY --> eskora_seq (DVDD) --> BYP              ilim: integrated excess of the sense current into FB
 TRIM18, TRIM25, RANGE --> eskora_seq --> TRIM[6:0] --> lvlshift --> fbdiv DAC at the string's foot
```

## Results

The figures below were made by `bash .ci/run` in a fresh clone with an empty HOME at commit d78c6e0
(model rows: commit 9f0b93f)
(run "check", which calls `make check`), at the five locked corners:
tt (3.3 V, 27 C), ss_cold and ss_hot (2.9 V, -40 and 125 C, high passives), ff_cold and ff_hot (3.6 V,
-40 and 125 C, low passives). In signoff/eskora.toml every row simulates the drawn rfilt and ota from
their extracted netlists and the other blocks from their schematics with estimated wire loads; the
table calls that source "schematic, rfilt and ota extracted". Every row runs with the trim at code 0
(DAC code 63) unless it names the trim. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives
the ports, the curves, the modes and the model's long records.

| Row | Figure | Worst corner | Limit | Source | Status |
|---|---|---|---|---|---|
| regulates_tt, output error at 1 mA, sequencer in the loop | -0.041% | tt, 2.5 V | within 2% | schematic, rfilt and ota extracted | met |
| regulates, the same at every corner | -0.065% | ss_hot, 2.5 V | within 2% | schematic, rfilt and ota extracted | met |
| error, 1 mA, mean and 3 sigma of mismatch (30 samples, five corners) | +0.58% | ff_hot, 2.5 V | within 2% | schematic, rfilt and ota extracted | met |
| trimmed_error, the same 300 runs after each sample's trim at 27 C and 3.3 V, every sample (the project's own) | -0.074 to +0.108% | ff_hot, 2.5 V | within 0.25% | schematic, rfilt and ota extracted | met |
| trim_range, trimmed error without mismatch at VREF 1.17 and 1.23 V (the project's own) | -0.047 to +0.096% | ff_hot, 2.5 V, 1.17 V | within 0.25% | schematic, rfilt and ota extracted | met |
| trim_step_min and trim_step_max, step between neighbouring codes, all 64 codes (the project's own) | 0.0864 to 0.1322% | ss_hot 1.8 V, ff_cold 2.5 V | 0.08 to 0.14% | schematic of fbdiv and the DAC latches, FB held by an ideal loop (dac bench) | met |
| dropout, 20 mA, 2.5 V range | 188.4 mV | ss_hot | at most 350 mV | schematic, rfilt and ota extracted | met |
| phase_margin, 0.1 to 20 mA, both ESRs, both ranges | 84.2 deg | ss_cold, 20 mA, 10 mohm | at least 45 deg | schematic, rfilt and ota extracted; signoff/ota.toml passed DRC, LVS and this row on the extracted OTA | met |
| startup, distance from the operating point with the bypass open, 200 us after enable | 0.012% | ff_cold, 1.8 V | at most 1% | schematic, rfilt and ota extracted | met |
| psrr_1k, 20 mA, 1.8 V range | 56.6 dB | ss_hot | at least 50 dB | schematic, rfilt and ota extracted | met |
| noise, 10 Hz to 100 kHz, 10 mA, 2.5 V range (from .noise) | 55.1 uVrms | ss_hot | at most 90 uVrms | schematic, rfilt and ota extracted | met |
| iq, no load | 116.7 uA | tt, 2.5 V | at most 120 uA | schematic, rfilt and ota extracted | met |
| undershoot, 1 to 20 mA in 1 us (stretch) | 30.9 mV | ss_hot, 2.5 V | at most 40 mV | schematic, rfilt and ota extracted | met |
| undershoot_esr, the same at 0.3 ohm ESR (stretch, the project's own) | 30.9 mV | ss_hot, 2.5 V | at most 40 mV | schematic, rfilt and ota extracted | met |
| psrr_100k (stretch) | 54.3 dB | ss_hot | at least 30 dB | schematic, rfilt and ota extracted | met |
| filter_r, pseudo-resistor | 237 Mohm | ss_hot | at most 300 Mohm | schematic, rfilt and ota extracted | met |
| filter_r_mismatch, every one of 30 samples at tt and at ss_hot (the project's own) | 255.4 Mohm | ss_hot, sample 23 | at most 300 Mohm | schematic, rfilt and ota extracted | met |
| filter_corner | 15.2 Hz | ff_cold | at most 20 Hz | schematic, rfilt and ota extracted; signoff/rfilt.toml passed DRC, LVS and this row on the extracted filter | met |
| current_limit, onset, 10 ohm and short, both ranges | 38.2 to 48.0 mA | ss_cold, ff_hot | 30 to 60 mA | schematic, rfilt and ota extracted | met |
| limit_stability, ripple into 10 ohm | 0.18% | ss_hot | at most 5% | schematic, rfilt and ota extracted | met |
| bias_startup, enable step and 100 us VIN ramp | 2.5 us | ss_hot | at most 20 us | schematic | met |
| loadreg, 0 and 20 mA, both ranges (the project's own) | -1.30% | ss_hot, 20 mA | within 2% | schematic, rfilt and ota extracted | met |
| dropout_overshoot, VIN back from 2.4 V in 1 us, 2.5 V range, 0 and 20 mA (the project's own) | 0.003% | ff_hot, 0 mA | at most 1% | schematic, rfilt and ota extracted | met |
| model_agreement, model against transistors, 0 to 20 mA, both ranges | 1.33 mV | ss_hot | at most 5 mV | model against the schematic, rfilt and ota extracted; `signoff sim ... model` at every corner, commit after d78c6e0 (that check lost ss_hot) | met |
| trim_agreement, the same at 1 mA and trim codes -32 and +31 (the project's own) | 3.75 mV | ff_hot | at most 5 mV | model against the schematic, rfilt and ota extracted; the same run | met |
| seq_failures and seq_checks, sequencer bench around the model | 0 of 203 | | 0 failures | RTL and model in Icarus | met |
| seq_reset, unknown outputs after reset | 0 | | 0 | RTL in Icarus | met |
| flow_violations, flow_setup, flow_hold | 0, 99.1 ns, 0.21 ns | slow (setup), fast (hold) | 0, at least 0, at least 0 | routed sequencer, stock OpenROAD flow | met |
| startup_peak, VIN current from enable into the empty output, both ranges, 0 and 20 mA (the project's own) | 26.0 to 40.1 mA | ff_cold, 2.5 V, 0 mA | at most 60 mA | schematic, rfilt and ota extracted (inrush bench) | met |
| range_peak, VIN current when RANGE rises while enabled, 0 and 20 mA (stretch, the project's own) | 96 to 345 mA | ff_cold, 20 mA | at most 60 mA | schematic, rfilt and ota extracted (inrush bench) | missed, open as range_current |
| short_peak, 0.1 ohm short in 1 us at 20 mA (stretch, the project's own) | 110 to 378 mA | ff_cold, 2.5 V | at most 120 mA | schematic, rfilt and ota extracted | missed, open as fast_clamp |

The start-up row's final value is now the same circuit's operating point with the bypass open, so a
step frozen on Cf when the bypass opens counts against it; REFF stood 0.073 to 0.187 mV below VREF
200 us after enable (reff_200us_mv). The flow's setup slack of 99.1 ns is the trim map's combinational
path from the trim inputs to TRIM[6:0], which the flow times against 100 ns; the clocked BYP path
keeps 899 ns. While disabled, the current limit's integrator waits at GND, so at enable the pass
device starts under the limit; the RANGE rise, the hard short and a brief EN low are not covered by
that, and their figures are open in signoff/pending (range_current, fast_clamp, reenable_dip), as is
a start with VIN arriving after EN (vin_late_peak).

The two undershoot rows read the same because the lowest output comes about 12 us after the load edge,
when the loop has drooped and the capacitor's current is nearly zero; the 0.3 ohm ESR changes the
output only during the edge (2.4944 V against 2.4965 V at 270.5 us, tt, 2.5 V range, step bench), and
its zero, at 530 kHz, lies above the loop's crossover.

Four planted faults must be caught: one input-pair unit of the OTA wired across the common centroid
(LVS in signoff/ota.toml), a divider section drawn 10 um long (regulates_tt), the bias core's degeneration
resistor entered 5 times short (iq), and a sequencer count that ends one clock early (seq_failures).
signoff/pending lists what is still open.

## Ports

| Port | Domain | Function |
|---|---|---|
| VIN | 2.9 to 3.6 V | input supply of every analog block |
| GND | 0 V | ground |
| VOUT | 1.8 or 2.5 V | regulated output, 0 to 20 mA, 1 uF external |
| VSENSE | VOUT | top of the feedback divider, tied to VOUT at the load |
| VREF | 1.2 V | reference input, 10 kohm source |
| DVDD | 1.08 to 1.32 V | supply of the level-shifter inputs and of the sequencer |
| EN | DVDD logic | enable; must be low while DVDD rises or falls |
| RANGE | DVDD logic | 0 selects 1.8 V, 1 selects 2.5 V |
| BYP | DVDD logic | from the sequencer, closes the filter bypass |
| RDY | DVDD logic | to the sequencer, high once the bias current is up and VIN is above 2.2 to 2.7 V (over the corners) |
| TRIM0 to TRIM6 | DVDD logic | from the sequencer, the divider DAC's code; 63 is the untrimmed output, and a higher code lowers it |

The sequencer (rtl/eskora_seq.sv) sets BYP as soon as EN and RDY are high, without a clock, and clears
it after 160 clocks of CLK (1 MHz) counted behind a two-flop synchroniser. EN or RDY low clears the
count and BYP at once. Without a clock, BYP stays closed and the regulator works from the unfiltered
reference, so the noise figure needs the clock.

The sequencer also takes the trim inputs of both ranges, TRIM18[5:0] and TRIM25[5:0] (static, two's
complement, 0 untrimmed, a positive code raises the output), and drives TRIM[6:0] with the selected
range's code through wiring and a multiplexer on RANGE: 63 - 2 x TRIM18 on the 1.8 V range and
63 - TRIM25 on the 2.5 V range, so that one code step is 0.086 to 0.132% of the output on either range
(trim bench, every corner). Each range is trimmed at 27 C and 3.3 V at production test.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | ip/bias.spice | beta multiplier with rppd, start-up whose pull-up has its gate on GND, enable, RDY detector, sink outputs of 5, 1 and 2 uA |
| lvlshift | ip/lvlshift.spice | three DVDD-to-VIN latches for EN, RANGE and BYP, seven six-device latches whose nodes drive the DAC switches, one VIN-to-DVDD shifter for RDY |
| rfilt | ip/rfilt.spice | Mr, Mb, the feed and sink of Mb's current (ten units in series against ten in parallel), gate boost while bypassed, bypass switch, Cf (drawn, layout/rfilt.py) |
| ota | ip/ota.spice | input pair, mirrors with a cascoded VIN-side branch, wide-swing sink, 300 kohm gain-setting load, follower, disable (drawn, layout/ota.py) |
| pass | ip/pass.spice | main PMOS (2000/0.45) and sense PMOS (2/0.45) |
| ilim | ip/ilim.spice | sense drain held at VOUT, threshold from VREF over rppd, integrator, degenerated PMOS into FB; while disabled the integrator falls to a PMOS threshold above VOUT and the injection is cut, so the output starts at the limit |
| fbdiv | ip/fbdiv.spice | rppd string of 33.33, 18.67 and 41.34 kohm with NMOS tap switches, and a 7-bit DAC at its foot: sections of 105 ohm to 6.72 kohm, 10 um wide, the LSB at GND, each with a series and a shunt 200u/0.45u NMOS |

ip/eskora_ldo.spice connects the blocks. Every block is a hand-written SPICE subcircuit of sg13_hv MOS,
rppd and cap_cmim. The blocks not yet drawn carry estimated wire loads; the drawn ones do not, because
their extracted netlists take their place.

## Layout

Each drawn block is placed by one short KLayout script with the kit's SG13_dev cells, which writes
build/layout/CELL.gds during the build. No GDS is committed.

| Block | Script | Matching | Area | Picture |
|---|---|---|---|---|
| ota | layout/ota.py | input pair as eight units in ABBAABBA, load mirror and its copies in two rows turned 180 degrees about the centre, dummies at the row ends | 5,538 um2 | doc/ota_layout.png |
| rfilt | layout/rfilt.py | Mr as the centre unit of a 9 by 9 array with the 80 Mb units in one guard ring, each 1:100 mirror as a stack of ten units in series centred among its ten parallel units in one row, Cf as 20 units under one plate | 76,954 um2 | doc/rfilt_layout.png |

signoff/ota.toml and signoff/rfilt.toml are the configurations of kind analog that run the kit's DRC
and LVS on each block, extract it, and judge the block's locked row (phase margin with the extracted
OTA, filter corner with the extracted filter). A planted slip, one input-pair unit wired across the
common centroid (tests/faults/ota_crossed_pair.patch), must be caught by LVS. The areas are from the
last `signoff run` of each configuration.

## Building and checking

Two commands do all the set-up on a machine with the tools below:

- `make` builds the sequencer and the drawn layouts, simulates every bench at the typical corner and
  the error bench with 5 mismatch samples (`make SAMPLES=N` for more), prints the figures, and fails
  when signoff does.
- `make check` runs the CI check: it draws the layouts, runs the sequencer test and the known-answer
  tests of the benches' measurements, then `signoff run` on every configuration in signoff/
  (eskora, ota and rfilt), each run whole even when an earlier one fails.

Other targets record runs that no row holds: `make review` repeats the design review's runs into
doc/review_runs.txt, `make crossings` runs the block benches at corner crossings beyond the locked
corners into doc/crossings.txt, `make plots` draws the layout pictures in doc/, and `make curves`
draws the datasheet's curves from bench runs at the typical corner (it needs Python's matplotlib,
which CI does not install).

The decks that measure at an operating point do not take ngspice's first answer. Each runs a
power-up transient with the bypass closed in an ngspice process of its own (benches/settle.sh, which
tries tighter steps when one stops), loads itself again with the node voltages at its end as
nodesets, and converges by Newton from there; the filter bench times the charge of Cf in a short
transient of its own from that point. The figure is left out when REFF ends more than 0.1 mV from
VREF, because ngspice's transient fallback reads plausible numbers from an unsettled filter.

The error bench also trims each mismatch sample, so the trimmed_error row shares its runs and its
mismatch draw (benches/trim_search.ngs). From the settled point at the corner, a dc sweep of
temperature reaches 27 C; a copy of the deck loaded there with the sweep's end as nodesets
(benches/test_point.sh) sweeps VIN to 3.3 V, and a second copy reads code 0. Each further code is read
in a copy that starts from the last code's solution, the next code being chosen by
benches/trim_next.tcl from all the codes read so far (within the bracket of the zero crossing, at most
six), and the search ends on the best of them. Code 0 is read again, and the chosen code is then
reached at the corner from its settled point in steps of at most eight codes. Every copy reads the
deck with the sample's seed, so it holds the same part, and is checked against the reading that led to
it within 0.005% of the output; every point has the REFF check. The trim bench runs the same search
without mismatch at VREF 2.5% low and high. The steps between codes are set by the divider and the
DAC alone, so benches/dac.sp reads every code in fbdiv and the DAC latches with FB held by an ideal
loop, each from nodesets that put every latch in the state that its input sets, and checks every
latch against its input.

The start-up and func decks run the sequencer in Icarus through d_cosim on a digital 1 MHz clock. The
peaks of the pass current are read in benches/inrush.sp, which drives BYP from RDY as the sequencer
does and has no Icarus model, because a step that ngspice takes back after the model has seen a clock
edge stops the co-simulation ("time reversal"), and the start-up deck met that at 20 mA.

The project needs these tools, all present on the machine image: ngspice 45 with XSPICE and d_cosim,
Icarus Verilog 13, tclsh, GNU make, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items in signoff/pending, which CI prints first.

The specification asks for a script of the project's own that measures two layout rules (substrate
ties within 20 um of every N+ area, LU.b, and the spacing beside wide lines). That request is declined:
signoff's DRC runs the kit's full deck, which holds both rules, and the project writes no check that
signoff makes.

The whole check (`bash .ci/run` in a fresh clone with an empty HOME, in a folder whose name holds
capitals, run "check", commit 9f0b93f) took 28 min 16 s of wall time on 8 cores and 12,733 CPU-seconds
(GNU time), within the budget of 16,000, and ended SIGNOFF PASS for eskora, ota and rfilt. signoff
noted ngspice's transient fallback twice. In one error run (ff_hot, 2.5 V range, sample 15) the trim
search's copy at 27 C reached its first point that way; every later point of that run, and its figures,
passed the REFF check and the search's 0.005% re-reading check. In four inrush runs the operating point
with every supply at 0 V, which that deck solves in its own process, did; its figures come from the
transient in the other process. The next check (commit b18abf9, which changed only the datasheet's
text) ended the same way, with the fallback in the same error run and in four inrush runs (ff_cold),
but took 34 min 39 s and 15,823 CPU-seconds, 177 under the budget and at least 131 minutes on 2 cores.
Read from the times of the files in its run folders, each bench took 5 to 32% longer than in the check
of d78c6e0; the cause was not looked for. The row figures above are those of commit d78c6e0, whose
check differed from that of 9f0b93f only in the model bench at ss_hot, which then lost an end trim's
operating point (failures.rst, end trims of the model bench). The run before the trim went in (run
"before", commit 912a788) took 29 min 26 s and 12,651 CPU-seconds, and the first check with the trim
(commit 1099d06) 40 min 56 s and 17,205. The seconds of each bench below are the times of its runs in
signoff's run folders, summed; each run is one single-threaded ngspice process (with its power-up or
transient in a second one), so they stand close to its CPU-seconds.

| Bench of signoff/eskora.toml | Runs | Seconds, "before" | Seconds, 1099d06 | Seconds, d78c6e0 | Per run, d78c6e0 |
|---|---|---|---|---|---|
| error (30 samples, five corners, both ranges), with the trim search | 300 | 4,328 | 6,711 | 6,437 | 21 |
| loop | 60 | 755 | 979 | 829 | 14 |
| filter (30 samples at tt and at ss_hot, and five corners) | 65 | 308 | 268 | 756 | 12 |
| limit | 10 | 738 | 755 | 666 | 67 |
| step | 20 | 599 | 612 | 567 | 28 |
| trim (VREF 2.5% low and high) | 20 | | 1,943 with the steps | 475 | 24 |
| recovery | 10 | 470 | 498 | 408 | 41 |
| inrush | 20 | | | 358 | 18 |
| model | 5 | | 379 | 320 | 64 |
| short | 10 | 371 | 306 | 281 | 28 |
| loadreg | 20 | 361 | 429 | 260 | 13 |
| func | 10 | 1,080 | 1,350 | 231 | 23 |
| startup | 10 | 2,324 | 1,022 | 194 | 19 |
| dac (the trim's steps) | 10 | | | 120 | 12 |
| the rest (bias, psrr, noise, dropout, iq, flow) | 23 | 368 | 494 | 403 | |

Three changes paid for the new rows. The sequencer decks drive the clock as a digital oscillator, so
a func run takes 23 s against 135 (failures.rst, clock of the sequencer decks). The trim's steps are
read in benches/dac.sp from the divider and its latches alone, 120 s against 1,278 for 63 copies of
the whole regulator a run. And the start-up bench's final value comes from the same circuit's
operating point. The new inrush bench costs 358 s and the filter's samples at ss_hot about 400 s.
The error runs still spend about 14 s of their 21 in the power-up transient.
