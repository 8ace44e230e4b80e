# PUMOB monitor buffer

PUMOB is a trimmed, low-noise analog monitor buffer for a power-management chip, built as a hard macro on
IHP SG13G2 with sg13_hv devices. A 4:1 transmission-gate mux picks one of four internal nodes (0.5 to
1.8 V), and a unity-gain follower drives it onto the analog test pad, which is modelled as 20 pF behind
50 ohm. The follower is built on a recycling folded cascode OTA with its current-control circuit and a
9.6 pF MIM capacitance on its output, so it is stable with the pad unprobed or sw_pad open. At
production test the follower is opened, both OTA inputs are tied to a 1.2 V common mode, and a six-step
successive-approximation search in the control logic sets a 6-bit current DAC in the folding nodes until
the OTA's offset is nulled. The analog side runs from 3.0 to 3.6 V and the logic from vdd_logic (1.08 to
1.32 V), over -40 to 105 C.

```
 in0..in3 --[ mux 4:1 ]--+-- inp ---->+-----------------+                +--------------+
                          |            | recycling folded|-- out --+      | pumob_ctrl   |<- clk, en,
      vcm --[ sw_cm_p ]---+            | cascode OTA     |         |      | mode decode  |   trim_mode,
      vcm --[ sw_cm_n ]---+-- inn ---->| + current       |         |      | SAR search   |   sel, trim_code
                          |            |   control       |         |      | code mux     |-> trim_result
                          +--[ sw_fb ]-------------------|---------+      +--------------+
                                       +-----------------+         |          | 12 lines   ^ cmp
                                          ^ fold_p, fold_n         |          v            |
                                   [ trim DAC 6 bit + half step ]  |   [ level shifters ]  |
                                                                   +--[ sw_pad ]-- pad --50 ohm-- 20 pF
   [ bias: beta multiplier on rppd, start-up, vcm ]                +--[ Schmitt, trim only ]-+
```

## Blocks

| Block | File | Function |
|---|---|---|
| pumob_bias | spice/pumob_bias.spice | Beta multiplier on rppd with start-up and power-down, bias lines for tail, sinks and cascodes, 1.2 V common mode in trim mode |
| pumob_ota | spice/pumob_ota.spice | Recycling folded cascode with split PMOS pairs, NMOS cross mirrors (K = 3), sense pair and 2:1 steering mirrors, low-voltage PMOS cascoded mirror, MIM compensation on out, switched out in trim mode |
| pumob_trim_dac | spice/pumob_trim_dac.spice | 6-bit binary current DAC steering into fold_p or fold_n, standing sinks, half-step cell for trim mode |
| pumob_mux | spice/pumob_mux.spice | Four hv transmission gates with break-before-make |
| pumob_switches | spice/pumob_switches.spice | sw_fb, sw_cm_p, sw_cm_n and sw_pad with interlocked drivers, sw_pad closing about 0.6 us after sw_fb |
| pumob_schmitt | spice/pumob_schmitt.spice | Ratioed Schmitt inverter on the OTA output, powered in trim mode only, with a level-down stage |
| pumob_level_up | spice/pumob_level_up.spice | vdd_logic to vdd level shifter with a reset input and a current-limited latch supply, twelve instances |
| pumob_logic_ok | spice/pumob_logic_ok.spice | vdd-domain detector of vdd_logic, resets every level shifter while vdd_logic is absent and releases them where every one flips at once |
| pumob_core | spice/pumob_core.spice, layout/pumob_core.tcl | OTA with its trim DAC, the drawn block |
| pumob_analog | spice/pumob_analog.spice | Analog top level |
| pumob_ctrl | rtl/pumob_ctrl.sv | Mode decode, SAR search and code mux in SystemVerilog |
| pumob_model | model/pumob.sv | Real-number model of the follower, its offset and trim DAC, the switches and the Schmitt inverter |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | Analog supply and ground |
| vdd_logic | supply | 1.08 to 1.32 V | Logic supply and low side of the level shifters, may be removed with vdd up (the macro turns off) |
| in0 to in3 | analog input | 0.5 to 1.8 V | Monitored nodes |
| pad | analog output | 0.5 to 1.8 V | Test pad, released in trim mode and when disabled |
| sel[1:0] | input | vdd_logic | Channel select |
| en | input | vdd_logic | Enable, low resets the logic and removes all analog current |
| trim_mode | input | vdd_logic | Trim mode |
| clk | input | vdd_logic | Tester clock, 20 kHz, used only by the trim search |
| trim_code[5:0] | input | vdd_logic | Programmed trim code, 100000 is mid-scale |
| trim_result[5:0] | output | vdd_logic | Result of the last complete trim search |

## Drawn core

The OTA and its trim DAC (pumob_core) are drawn by one Magic script, layout/pumob_core.tcl, which places
the kit's sg13_hv device generators in rows and wires them on Metal2 to Metal4. The compensation
capacitance is two 40 by 80 um MIM plates in a column beside the rows, clear of every strap, with its
top plate taken to out on TopMetal1 and its Metal5 bottom plate on vss. The kit allows at most
5625 um2 in one MIM. The core measures 139.1 by 292.8 um (40,728 um2). `make layout` writes
build/layout/pumob_core.gds, which is never committed. `make extracted` takes Magic's capacitance-only
extraction of that layout (`signoff extract`, with the schematic's net names) and merges the fingers of
each device into one instance with tools/merge_fingers.py, which leaves 44 transistors and the two MIM
plates in place of 293 fingers and keeps every capacitance. Every bench of signoff/pumob.toml simulates that merged extraction, and the
other blocks as schematics. The kit scales each device's mismatch with its whole w times l, so the
merged netlist keeps the statistics of the drawn fingers.

| Group | Placement |
|---|---|
| Input half-pairs xm1a, xm1b, xm2a, xm2b | one row of 16 fingers, ABCD DCBA ABCD DCBA, with a dummy at each end |
| Sense pair xm9, xm10 | beside the input pairs in the same well, ABBA ABBA around shared sources |
| Steering mirrors xm7, xm8 | three rows, outputs crossed between the outer rows, diodes ABBA in the centre row |
| Cross mirrors xm3, xm4 | interleaved with their partners, dummies at the ends |
| Standing sinks xk_p, xk_n | one row, PNNP three times, common centroid |
| DAC unit sources | 63 units and the half-step unit, 4/4 um fingers, each bit spread about the array's centre line, in two halves with their own tie rings and dummy rows at the outer edges |
| Compensation xcc and its switch | two MIM plates in parallel, in a column right of the rows; the switch's NMOS beside the cascodes, its PMOS beside the DAC switches |

Every group is ringed by its substrate or well ties, and the ports are labelled on metal in the top
cell. signoff/pumob_core.toml checks the layout on its own (DRC in the kit's decks, LVS and the row
core_dc_gain on the extraction). doc/pumob_core_layout.png shows it and is written from the built GDS by
tools/layout_png.py (`make layout-png`).

![pumob_core layout](doc/pumob_core_layout.png)

## Model and logic

The real-number model (model/pumob.sv) describes the follower by its transconductance, output
resistance and capacitance, slew currents, mirror doublet and second pole into sw_pad and the pad load,
with the offset, the DAC step and half-step, the Schmitt trips and the mode switches. The model bench
(`python3 -m pumob_meas.model`, bench `model`) takes every parameter from block runs at its corner
(benches/model.spice and benches/model_schmitt.spice), runs the model's step in Icarus
(benches/model_settle_tb.sv) and the settle bench's step on the transistors, and prints the difference of
the two 0.1 % settling times. It also runs the model's trim search with pumob_ctrl
(benches/model_trim_tb.sv) at the nominal offset and at five input offsets placed mid-step across the
trim range, and replays the same search on the transistors' decision levels, which one DC sweep over
all 64 codes at both Schmitt trips finds (benches/model_trim.spice).

## Logic supply detector

pumob_logic_ok resets the twelve level shifters while vdd_logic is absent and releases them at its
rising trip. Each shifter's latch draws its pull-up current through a long PMOS head whose gate is on
vdd_logic, the same device as the detector's load, with a small MIM reservoir that feeds its edges, so
a shifter with a high input can always flip at the release. The ramp bench (benches/ramp.sp, bench
`ramp`) holds the detector and the twelve shifters wired as in the macro, ramps vdd_logic slowly with
parks near the trips, and prints the trips, the window from the release to the last flip, the longest
half level of any shifter output and the current near the trips. signoff/pumob.toml runs it at the
four corners, and signoff/pumob_ramp.toml over 20 mismatch samples at each of sf and ss at -40 C and
3.6 V, the shifter's weakest corners, which signoff/pumob.toml does not hold.

The search logic has a self-checking testbench around the model (benches/sar_tb.sv, bench `sar`) and a
reset test (benches/sar_reset_tb.sv, bench `sar_reset`), both in Icarus. The datasheet lists their
cases. flow/ takes rtl/pumob_ctrl.sv through the kit's stock OpenROAD flow on sg13g2_stdcell with the
slow and fast corners and a 5 % derate (`make flow`, bench `flow`). Its GDS and database stay in
build/flow.

doc/datasheet.rst is the user guide: pins, modes, the trim procedure, the electrical characteristics
over corners and mismatch, and the reasons for the OTA's sizes.

## Results

The figures come from the CI run of 2026-12-26 on a clean clone of commit b03c658 (`.ci/run`), whose
`signoff run` simulated the extraction of the drawn core (pumob_core, capacitance only, fingers merged)
and every other block from its SPICE schematic. Its verdicts were SIGNOFF PASS on signoff/pumob.toml,
with all 32 gating rows met and the seven planted faults caught (half-step cell, bias diode, late trim result,
detector reset removed, channel 0 reset removed, landed shifter and release restored, sw_pad decoded from
trim_b), SIGNOFF PASS on signoff/pumob_core.toml with its layout fault caught, and SIGNOFF PASS on
signoff/pumob_ramp.toml, which holds the ramp rows over 20 mismatch samples at each of sf and ss at
-40 C and 3.6 V. The typical column is the bench's tt run, and the worst column is the worst of its
corners (tt, ss_cold, ss_hot and ff_hot, or for the trim rows tt, ss_hot and ff_hot each at 3.0 and
3.6 V and 27 C). The margin is the distance from the worst figure to the limit. The model and logic
rows come from the real-number model and from Icarus and OpenROAD, not from a transistor netlist.

That run took 17,190 CPU seconds for signoff/pumob.toml, 364 for signoff/pumob_core.toml and 761 for
signoff/pumob_ramp.toml, 18,315 in all, in 45 minutes of wall time with nothing else running, against
the budget of 10,800 (180 CPU minutes). The budget is not met on this machine, which ran unchanged
benches 1.48 to 1.54 times slower than the machine of the landed run's 10,711 s when idle, and more
under a run's load. A clean-clone CI run of the landed commit 71c9aef here took 18,251 (17,913 and
338), so with the new shifter, the detector's long inverters, the ramp bench and its skewed runs, the
new supply fault and the model's injected offsets the sign-off costs about what the landed commit's
did on the same machine (1.004 times). The item is listed in signoff/pending (cpu_budget). The run of
commit d03d2ea took 31,601: with the head in the level shifter's latch, the trim and supply runs'
operating point with both supplies up failed gmin and source stepping and fell back to the 10 us
transient operating point. Both benches now bring vdd_logic up after vdd in the first microsecond,
where gmin stepping converges at once (doc/design_notes.rst).

| Row | Limit | Typical (tt) | Worst, where | Margin | Bench |
|---|---|---|---|---|---|
| dc_gain | at least 66 dB | 76.0 dB | 68.3 dB, ff_hot | 2.3 dB | gain |
| core_dc_gain (signoff/pumob_core.toml, Magic's extraction) | at least 66 dB | 76.0 dB | 68.3 dB, ff_hot | 2.3 dB | gain |
| ugf | at least 4 MHz | 5.65 MHz | 4.80 MHz, ss_hot | 0.80 MHz | loop |
| phase_margin | at least 55 deg | 77.6 deg | 77.2 deg, ss_cold | 22.2 deg | loop |
| noise at 100 kHz (.noise estimate, mux and trim DAC included) | at most 35 nV/rtHz | 21.7 nV/rtHz | 27.8 nV/rtHz, ss_hot | 7.2 nV/rtHz | noise |
| offset_trimmed, 20 mismatch samples | at most 1.0 mV | largest 0.38 mV | 0.39 mV, ff_hot 3.0 V sample 2 | 0.61 mV | trim |
| trim_range, mean plus and minus 3 sigma | within 20 mV | -2.5 to 3.4 mV (3.0 V) | 3.5 mV, ff_hot 3.6 V | 16.5 mV | trim |
| trim_reach_low and trim_reach_high (project rows) | at least 20 mV each way | 23.5 and 22.7 mV (3.0 V) | 23.2 and 22.5 mV, ss_hot 3.0 V | 2.5 mV | trim |
| dac_half_step (project row) | 0.8 to 1.2 | 1.000 | 1.001, ff_hot | 0.2 | dac |
| settling, 0.5 to 1.5 V step to 0.1 % | at most 3 us | 0.43 us | 0.52 us, ss_cold | 2.48 us | settle |
| supply_current, both supplies | at most 300 uA | 148.9 uA (trim mode 160.3 uA, off 0.145 uA) | tt only | 151 uA | supply |
| logic_lost_current (project row), vdd_logic removed in normal and trim mode | at most 1 uA | 0.0058 uA | 0.023 uA, ff_hot | 0.98 uA | supply |
| logic_lost_outputs (project row), highest of the twelve shifter outputs after either loss | at most 10 % of vdd | 2.3e-7 % | 9.0e-6 %, ff_hot | 10 % | supply |
| logic_lost_pad (project row), sw_pad closed after vdd_logic starts to fall | at most 1000 ns | 613 ns | 740 ns, ff_hot | 260 ns | supply |
| pad_gate_released (project row), sw_pad's gate on while disabled and in trim mode | 0 ns | 0 ns | 0 ns at every corner | none below the limit | supply |
| ramp_window (project row), release to the flip of the last high shifter | at most 10 mV | 0.14 mV | 0.30 mV, ss_hot; 0.20 mV, ss at -40 C and 3.6 V sample 13 | 9.7 mV | ramp |
| ramp_release (project row), vdd_logic at the release | at most 1.0 V | 0.722 V | 0.774 V, ss_cold; 0.825 V, ss at -40 C and 3.6 V sample 17 | 0.175 V | ramp |
| ramp_stuck (project row), longest half level of a shifter output while released | at most 100 ns | 3.19 ns | 6.20 ns, ss_hot; 3.77 ns, ss at -40 C and 3.6 V sample 13 | 93.8 ns | ramp |
| function_typical and function_corners | at most 2.5 mV | 0.32 mV (channels 0.22, 0.26, 0.30, 0.32 mV) | 0.43 mV, ss_hot | 2.07 mV | function |
| pad_released (project row) | at most 1 uA | 4.5 pA | 147 pA, ff_hot | 1 uA | function |
| startup, both supply orders | at most 50 us | 1.17 us | 1.25 us, ss_cold | 48.8 us | startup |
| model_settling, model against transistors (model bench) | at most 15 % | 6.0 % (0.428 us transistors, 0.403 us model) | 6.4 %, ff_hot | 8.6 % | model |
| model_trim_code and model_trim_off_decision (project rows), model's search against the transistors' at the nominal and five injected offsets | at most 1 code, and 0 offsets apart away from a decision | 0 and 0 | 0 and 0 at every corner | 1 code | model |
| model_ugf (project row), model with the pad load | at least 4 MHz | 5.94 MHz | 5.09 MHz, ss_hot | 1.09 MHz | model |
| sar_bench and sar_checks (project row) | 0 failures, at least 4900 checks | 0 failures in 4958 checks | no corner | 58 checks above the floor | sar |
| sar_reset | 0 unknown outputs | 0 | no corner | none below the limit | sar_reset |
| flow_slack_slow and flow_slack_fast, 5 % derate | at least 0 ns | 0.318 ns slow, 0.133 ns fast (hold; setup about 12.5 us) | 0.133 ns, fast | 0.133 ns | flow |
| flow_violations | 0 | 0 (121 cells) | no corner | none below the limit | flow |
| offset_drift (stretch), 10 samples | at most 5 uV/C | 5.80 uV/C worst sample | 5.80 uV/C, tt sample 2, missed | -0.8 uV/C | drift |
| noise (stretch) | at most 25 nV/rtHz | 21.7 nV/rtHz | 27.8 nV/rtHz, missed at ss_hot and ff_hot | -2.8 nV/rtHz | noise |

The trim figures differ from the landed run's mostly because the shifters' new devices move every later
mismatch draw of the macro.

The model bench printed both 0.1 % settling times at every corner (transistors, then model): tt 0.428
and 0.403 us, ss_cold 0.509 and 0.477 us, ss_hot 0.453 and 0.438 us, ff_hot 0.372 and 0.349 us. The
datasheet lists the model's parameters and the testbench's cases.

The trimmed offsets spread about zero. Over the 20 samples and the nominal run the signed trimmed
offset lies between -0.39 and +0.38 mV at the six combinations (tt -0.30 to +0.33 mV at 3.0 V and
-0.36 to +0.38 mV at 3.6 V), and trim_result is written on the sixth clock edge in every run. The trim
bench's vcm is 1.18 and 1.22 V at tt (3.0 and 3.6 V), 1.15 and 1.19 V at ss_hot and 1.22 and 1.26 V
at ff_hot. The pad current of the pad_released row is below what the run resolves: the few pA printed
are the shunt leakage of the bench's own relay nodes.

The drift stretch row now misses. Its ten samples draw other offsets on the merged netlist than on
Magic's, and two of them exceed 5 uV/C (5.76 and 5.80), where Magic's netlist gave at most 3.78 uV/C
with its own draws. doc/design_notes.rst compares both netlists at tt row by row.

The runs that show the findings of the design review (doc/design_review.rst), all at tt from the same
CI run of b03c658, on the extracted core, unless named otherwise:

| Case | What the run printed |
|---|---|
| R1 | loop bench at codes 000000, 100000 and 111111 and inputs 0.5, 1.2 and 1.8 V: dominant pole 1.46 to 1.84 kHz, equivalent second pole 25.9 to 32.0 MHz (ff_hot 30.5 to 41.2 MHz), worst phase margin 77.2 deg at ss_cold |
| R2 | gain bench, least headroom over 0.5 and 1.8 V output and the three codes: folding sink 0.102 V, DAC sink 0.075 V, NMOS cascode 0.117 V, PMOS mirror 0.311 V. At ff_hot the NMOS cascode keeps only 0.013 V at 0.5 V output, where the gain is its least, 68.3 dB |
| R3, L5 | gain bench, recycled diode currents at codes 000000 and 111111: least 3.37 uA at tt, 2.43 uA at ss_cold |
| R4 | function bench with the clock stopped before trim mode ends: overlap 0 ns for every conflicting switch pair at every corner; startup bench with en high through the vdd_logic ramp: settled in 1.17 us |
| R5, L2 | trim bench: sixth decision at 315.0 us, trim_result written on edge 6 |
| R6 | drift bench, 10 mismatch samples at tt: worst 5.80 uV/C, sample 2 |
| R7 | function bench: kick of 166 mV at the 100 kohm channel when the mux closes onto it |
| R8 | noise bench, largest contributions at 100 kHz on the merged extraction: the sense pair xm9 and xm10 (9.8 and 9.0 nV/rtHz), the cross-mirror diode xm4b (7.1) and the steering diodes xm8a and xm7a (6.4 and 5.8); the merged netlist names its devices xm0 to xm43, and the schematic names here are read from their nets |
| R9, L1 | DAC bench: half-step current 1.0005 times bit 0's; with the planted fault the row reads 0 |
| L3 | function bench: 4.5 pA drawn from the tester's 10 kohm source |
| L7 | function bench: the pad undershoots by 39 mV when it moves from the tester's 1.5 V to channel 0's 0.5 V after trim |
| L8 | loop bench: transconductance 0.98 mS at 10 kHz and 0.74 mS at 6 MHz |
| M1 | supply bench, vdd_logic removed with vdd up: 0.0051 uA in normal mode and 0.0058 uA in trim mode at code 111111 with out at 3.26 V (static levels from kit buffers, not a search in progress), sw_pad open 613 ns after the fall starts; with the detector's reset removed (planted fault) the current row reads 118 to 222 uA |
| M2 | .ci/run of b03c658: 18,315 CPU seconds for the whole sign-off on this machine, over the budget (see above); doc/design_notes.rst has the cost by bench and the merged extraction against Magic's at tt |
| M3 | open: the follower is compensated by the pad load alone; phase_margin_open in signoff/pending |
| M4 | supply bench: sw_pad's gate on for 0 ns while disabled and in trim mode; with sw_pad decoded from trim_b (planted fault) 12,000 ns |
| M5 | model bench: model unity-gain frequency 5.94 MHz at tt; with the bias diode doubled (planted fault) it reads 1.07 to 1.47 MHz; the trim codes are in N3 |
| N1, N4 | ramp bench: release at 0.722 V (tt) to 0.774 V (ss_cold) and at most 0.825 V over 40 samples at sf and ss, -40 C, 3.6 V; the last high shifter flips at most 0.30 mV of vdd_logic after the release; with the landed shifter and release restored (planted fault) the window reads 126 to 162 mV |
| N2 | supply bench: highest of the twelve shifter outputs after either loss 2.2e-7 % of vdd at tt; with xl_ch0's reset removed (planted fault) it reads 100 % at every corner, while logic_lost_current and logic_lost_pad still pass |
| N3 | model bench at tt: model and transistor codes 31/31 at the nominal offset and 58/58, 41/41, 29/29, 20/20, 9/9 at -19.6, -7.1, +1.8, +8.4 and +16.5 mV, residuals 0.44 to 0.49 of a step; the same codes at every corner; a model with its step doubled gives 45, 36, 30, 26 and 20 (pytest, and one run at tt on a copy of the project with the step doubled) |
| N5 | ramp bench: average vdd current within 20 mV of the rising trip 2.0 to 3.6 uA and of the falling trip 2.3 to 3.4 uA over every corner and sample |
| N6 | the datasheet's trim procedure: a vdd_logic dip voids the search, which is repeated |
| M6 | startup bench: 801 uA drawn from in3 at 1.8 V through 1 kohm while vdd is off (746 to 905 uA over corners) |

The crossings of the corner ranges are in doc/crossings.rst, from `make crossings` of 2026-12-25 on
Magic's extraction of the core, before the merged extraction, the detector and the reset input of the
level shifters: all 35 runs met their rows. They were not run again. The ramp bench, now the shortest
bench of the level shifter and the detector, ran once at each of the five crossings on 2026-12-26 on the
tree of d03d2ea and again with its step guard over the falling trips, on a tree that differs from
62f2e80 only in comments (signoff sim of crossings/pumob_crossings.toml), outside CI and outside
doc/crossings.rst: every ramp row met both times, and with the step guard the release lay at 0.606 to
0.774 V, the falling trip at 0.476 to 0.689 V, the window at most 0.28 mV and the longest half level at
most 5.9 ns. `make crossings` includes it from now on. The thinnest margin there is dc_gain, 67.5 dB
with ss transistors and bcs passives at 3.0 V and 105 C, where the NMOS cascode keeps 0.013 V of
headroom.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog, Magic, KLayout, OpenROAD with
Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with the packages in requirements.txt, and the
sign-off tool `signoff`, which judges every figure against the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`.

Set up and run the main job, the whole circuit at the typical corner with the control logic trimming it and
the four channels tracked to the pad. It ends with a table of each channel's tracking error against the
limit and names the files that hold every figure of the run:

    make demo

Run the tests of the measurement code:

    make test

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=loop CORNER=ss_hot` | one bench at one corner (benches: gain loop noise dac trim settle supply function startup ramp drift model sar sar_reset flow; corners: tt ss_cold ss_hot ff_hot) |
| `make flow` | the control logic through the OpenROAD flow, with its slack at both corners and its violations |
| `make plots` | the datasheet's plots in doc/plots from the runs of the last `signoff run` in build/signoff |
| `make datasheet RUN="label"` | the datasheet's generated tables from the same run, labelled with RUN |
| `make layout` | the drawn core's GDS, build/layout/pumob_core.gds, from layout/pumob_core.tcl in Magic |
| `make extracted` | the merged extraction of the drawn core, build/extracted/pumob_core_merged.spice, which the benches simulate |
| `make layout-png` | doc/pumob_core_layout.png from that GDS, by tools/layout_png.py in KLayout |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make crossings` | the shortest bench of each block at the crossings of the corner ranges, outside CI, written to doc/crossings.rst |
| `make cpu` | CPU seconds of one run of each bench at tt (one logic run for sar, sar_reset and flow) |

Benches are plain ngspice decks in benches/, and their measurement code is the Python package pumob_meas.
The logic runs in the sequence benches through ngspice's d_cosim with Icarus, and every logic output reaches
the analog side through a kit buffer cell (sg13g2_buf_1). Design decisions and failures are recorded in
doc/design_review.rst and doc/design_notes.rst.
