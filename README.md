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
top plate taken to the compensation switch on TopMetal1 and its Metal5 bottom plate on vss. The kit
allows at most 5625 um2 in one MIM. The core measures 139.1 by 307.0 um (42,704 um2). `make layout`
writes build/layout/pumob_core.gds, which is never committed. `make extracted` takes Magic's
capacitance-only extraction of that layout (`signoff extract`, with the schematic's net names) and
merges the fingers of each device into one instance with tools/merge_fingers.py, which leaves 48
transistors and the two MIM plates in place of 305 fingers and keeps every capacitance. Every bench of
signoff/pumob.toml simulates that merged extraction, and the other blocks as schematics. The kit
scales each device's mismatch with its whole w times l, so the merged netlist keeps the statistics of
the drawn fingers.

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
resistance and capacitance (with the compensation switched out in trim mode), slew currents, mirror doublet and second pole into sw_pad and the pad load,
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

The figures come from the CI run of 2026-12-26 on a clean clone of commit 980c436 (`.ci/run`), whose
`signoff run` simulated the extraction of the drawn core (pumob_core, capacitance only, fingers merged)
and every other block from its SPICE schematic. Its verdicts were SIGNOFF PASS on signoff/pumob.toml,
with all 37 gating rows met and the nine planted faults caught (half-step cell, bias diode, late trim
result, detector reset removed, channel 0 reset removed, landed shifter and release restored, sw_pad
decoded from trim_b, compensation disconnected, landed vbnc lift), SIGNOFF PASS on
signoff/pumob_core.toml with its layout fault caught, and SIGNOFF PASS on signoff/pumob_ramp.toml,
which holds the ramp rows over 20 mismatch samples at each of sf and ss at -40 C and 3.6 V. The typical
column is the bench's tt run, and the worst column is the worst of its corners (tt, ss_cold, ss_hot and
ff_hot, or for the trim rows tt, ss_hot and ff_hot each at 3.0 and 3.6 V and 27 C). The margin is the
distance from the worst figure to the limit. The model and logic rows come from the real-number model
and from Icarus and OpenROAD, not from a transistor netlist.

That run took 17,160 CPU seconds for signoff/pumob.toml, 405 for signoff/pumob_core.toml and 605 for
signoff/pumob_ramp.toml, 18,170 in all, in 52 minutes of wall time, against the budget of 9,000
(150 CPU minutes). For its first 30 minutes `make crossings` ran beside it with three workers. The
budget is not met, and the item stays in signoff/pending (cpu_budget). This machine runs unchanged
benches about 1.5 times slower than the machine of the landed run's 10,711 s, and the landed commit
71c9aef took 18,251 here. A trim run at tt, 3.0 V, nominal sample, still takes about 100 CPU s on the
schematic: its time points crowd into the logic edges, not into ringing (doc/design_notes.rst).

| Row | Limit | Typical (tt) | Worst, where | Margin | Bench |
|---|---|---|---|---|---|
| dc_gain | at least 66 dB | 72.1 dB | 69.4 dB, ff_hot | 3.4 dB | gain |
| core_dc_gain (signoff/pumob_core.toml, Magic's extraction) | at least 66 dB | 72.1 dB | 69.4 dB, ff_hot | 3.4 dB | gain |
| cascode_headroom (project row), NMOS cascode above saturation at 0.5 V out | at least 50 mV | 160 mV | 72 mV, ff_hot | 22 mV | gain |
| ugf | at least 4 MHz | 5.39 MHz | 4.50 MHz, ss_hot | 0.50 MHz | loop |
| phase_margin | at least 55 deg | 79.1 deg | 78.7 deg, ff_hot | 23.7 deg | loop |
| phase_margin_open (project row), sw_pad open or closed onto a bare pad | at least 45 deg | 61.6 deg | 59.2 deg, ff_hot, sw_pad open | 14.2 deg | loop |
| noise at 100 kHz (.noise estimate, mux and trim DAC included) | at most 35 nV/rtHz | 17.6 nV/rtHz | 21.9 nV/rtHz, ss_hot | 13.1 nV/rtHz | noise |
| noise_stretch | at most 25 nV/rtHz | 17.6 nV/rtHz | 21.9 nV/rtHz, ss_hot, met | 3.1 nV/rtHz | noise |
| offset_trimmed, 20 mismatch samples | at most 1.0 mV | largest 0.54 mV | 0.55 mV, ss_hot 3.6 V sample 2 | 0.45 mV | trim |
| trim_range, mean plus and minus 3 sigma | within 20 mV | -2.6 to 4.0 mV (3.0 V) | 4.1 mV, ff_hot 3.6 V | 15.9 mV | trim |
| trim_reach_low and trim_reach_high (project rows) | at least 20 mV each way | 25.8 and 25.0 mV (3.0 V) | 25.4 and 24.7 mV, ss_hot 3.0 V | 4.7 mV | trim |
| dac_half_step (project row) | 0.8 to 1.2 | 1.001 | 1.001, ff_hot | 0.2 | dac |
| settling, 0.5 to 1.5 V step to 0.1 % | at most 3 us | 0.36 us | 0.49 us, ss_cold | 2.51 us | settle |
| supply_current, both supplies | at most 300 uA | 191.9 uA (trim mode 203.5 uA, off 0.145 uA) | tt only | 108 uA | supply |
| supply_budget (project row) | at most 220 uA | 191.9 uA | tt only | 28 uA | supply |
| logic_lost_current (project row), vdd_logic removed in normal and trim mode | at most 1 uA | 0.0051 uA | 0.028 uA, ff_hot | 0.97 uA | supply |
| logic_lost_outputs (project row), highest of the twelve shifter outputs after either loss | at most 10 % of vdd | 2.2e-7 % | 8.9e-6 %, ff_hot | 10 % | supply |
| logic_lost_pad (project row), sw_pad closed after vdd_logic starts to fall | at most 1000 ns | 613 ns | 740 ns, ff_hot | 260 ns | supply |
| pad_gate_released (project row), sw_pad's gate on while disabled and in trim mode | 0 ns | 0 ns | 0 ns at every corner | none below the limit | supply |
| ramp_window (project row), release to the flip of the last high shifter | at most 10 mV | 0.14 mV | 0.30 mV, ss_hot; 0.20 mV, ss at -40 C and 3.6 V sample 13 | 9.7 mV | ramp |
| ramp_release (project row), vdd_logic at the release | at most 1.0 V | 0.722 V | 0.774 V, ss_cold; 0.825 V, ss at -40 C and 3.6 V sample 17 | 0.175 V | ramp |
| ramp_stuck (project row), longest half level of a shifter output while released | at most 100 ns | 3.19 ns | 6.20 ns, ss_hot; 3.77 ns, ss at -40 C and 3.6 V sample 13 | 93.8 ns | ramp |
| function_typical and function_corners | at most 2.5 mV | 0.34 mV (channels 0.18, 0.24, 0.30, 0.34 mV) | 0.47 mV, ss_hot | 2.03 mV | function |
| pad_wait (project row), sw_fb closing to sw_pad starting to close, enable and trim exit | at least 300 ns | 594 ns | 340 ns, ff_hot | 40 ns | function |
| pad_wait_excursion (project row), out beyond the input's settled level during the pad wait | at most 100 mV | 41 mV | 47 mV, ff_hot | 53 mV | function |
| pad_released (project row) | at most 1 uA | 4.6 pA | 147 pA, ff_hot | 1 uA | function |
| startup, both supply orders | at most 50 us | 1.33 us | 1.37 us, ss_cold | 48.6 us | startup |
| model_settling, model against transistors (model bench) | at most 15 % | 9.7 % (0.356 us transistors, 0.322 us model) | 10.9 %, ss_cold | 4.1 % | model |
| model_trim_code and model_trim_off_decision (project rows), model's search against the transistors' at the nominal and five injected offsets | at most 1 code, and 0 offsets apart away from a decision | 0 and 0 | 0 and 0 at every corner | 1 code | model |
| model_ugf (project row), model with the pad load | at least 4 MHz | 5.68 MHz | 4.72 MHz, ss_hot | 0.72 MHz | model |
| sar_bench and sar_checks (project row) | 0 failures, at least 4900 checks | 0 failures in 4958 checks | no corner | 58 checks above the floor | sar |
| sar_reset | 0 unknown outputs | 0 | no corner | none below the limit | sar_reset |
| flow_slack_slow and flow_slack_fast, 5 % derate | at least 0 ns | 0.318 ns slow, 0.133 ns fast (hold; setup about 12.5 us) | 0.133 ns, fast | 0.133 ns | flow |
| flow_violations | 0 | 0 (121 cells) | no corner | none below the limit | flow |
| offset_drift (stretch), 10 samples | at most 5 uV/C | 6.07 uV/C worst sample | 6.07 uV/C, tt sample 4, missed | -1.07 uV/C | drift |

The excursion of the pad wait is taken after out first reaches the input's level at the end of the
wait. At trim exit the compensation's held charge brings out back from the rail before sw_fb closes,
and out then undershoots that level by 32 to 47 mV as the input settles from the common mode to the
channel. At enable the bias is still starting when sw_pad closes, and out is 0.40 to 0.43 V from its
input there (function bench figures pad_wait0_left_mv). The pad follows out as the bias comes up.

The model bench printed both 0.1 % settling times at every corner (transistors, then model): tt 0.356
and 0.322 us, ss_cold 0.476 and 0.424 us, ss_hot 0.349 and 0.350 us, ff_hot 0.260 and 0.245 us. The
model takes the compensation capacitance as part of out's node, with no series resistance for its
switch, and settles about 10 % faster than the transistors at tt and ss_cold. The datasheet lists the
model's parameters and the testbench's cases.

The trimmed offsets spread about zero. Over the 20 samples and the nominal run the signed trimmed
offset lies between -0.55 and +0.41 mV at the six combinations (tt -0.48 to +0.37 mV at 3.0 V and
-0.54 to +0.40 mV at 3.6 V), and trim_result is written on the sixth clock edge in every run whose code
moves. The largest, 0.55 mV at ss_hot, 3.6 V, sample 2, is a search that ends on 011111 next to the
major carry, where that sample's step is 0.96 mV against 0.81 mV on average. The trim bench's vcm is
1.18 and 1.22 V at tt (3.0 and 3.6 V), 1.15 and 1.19 V at ss_hot and 1.22 and 1.26 V at ff_hot. The
pad current of the pad_released row is below what the run resolves: the few pA printed are the shunt
leakage of the bench's own relay nodes.

The drift stretch row misses, with two of its ten samples above 5 uV/C (6.07 uV/C at worst). The DAC
step is referred through the pair's transconductance, which falls with temperature.

The runs that show the findings of the design review (doc/design_review.rst), all at tt from the same
CI run of 980c436, on the extracted core, unless named otherwise:

| Case | What the run printed |
|---|---|
| R1 | loop bench at codes 000000, 100000 and 111111 and inputs 0.5, 1.2 and 1.8 V, with the board: dominant pole 1.47 to 1.97 kHz, equivalent second pole 28.2 to 32.7 MHz (ff_hot 30.3 to 33.6 MHz), worst phase margin 78.7 deg at ff_hot |
| R2 | gain bench, least headroom over 0.5 and 1.8 V output and the three codes: folding sink 0.045 V, DAC sink 0.051 V, NMOS cascode 0.160 V, PMOS mirror 0.289 V. The folding sink keeps 0.039 V at ss_cold. At ff_hot the NMOS cascode keeps 0.072 V at 0.5 V output, where the gain is its least, 69.4 dB |
| R3, L5 | gain bench, recycled diode currents at codes 000000 and 111111: least 5.46 uA at tt, 3.99 uA at ss_cold |
| R4 | function bench with the clock stopped before trim mode ends: overlap 0 ns for every conflicting switch pair at every corner; startup bench with en high through the vdd_logic ramp: settled in 1.33 us |
| R5, L2 | trim bench: sixth decision at 315.0 us, trim_result written on edge 6 |
| R6 | drift bench, 10 mismatch samples at tt: worst 6.07 uV/C, sample 4 |
| R7 | function bench: kick of 206 mV at the channel behind 100 kohm with 1 pF, 0.5 V from the previous channel, when the mux closes onto it |
| R8 | noise bench, largest contributions at 100 kHz on the merged extraction: the cross-mirror diode xm4b (7.4 nV/rtHz), the recycled half-pairs xm1a and xm2a (5.2 and 5.1), the folding side xm4a (4.4), the diode xm3b and the steering diode xm8a (4.3 each); the merged netlist names its devices xm0 to xm47, and the schematic names here are read from their nets |
| R9, L1 | DAC bench: half-step current 1.001 times bit 0's; with the planted fault the row reads 0 |
| L3 | function bench: 4.6 pA drawn from the tester's 10 kohm source |
| L7 | function bench: the pad undershoots by 6.5 mV when it moves from the tester's 1.5 V to channel 0's 0.5 V after trim |
| L8 | loop bench: transconductance 1.09 mS at 10 kHz and 1.06 mS at 6 MHz |
| M1 | supply bench, vdd_logic removed with vdd up: 0.0051 uA in normal mode and 0.0049 uA in trim mode at code 111111 with out high (static levels from kit buffers, not a search in progress), sw_pad open 613 ns after the fall starts; with the detector's reset removed (planted fault) the current row reads 149 to 283 uA |
| M2 | .ci/run of 980c436: 18,170 CPU seconds for the whole sign-off on this machine, over the budget (see above); doc/design_notes.rst has the cost by bench and the trim run's time points |
| M3 | loop bench without the board: least phase margin 61.6 deg at tt and 59.2 deg at ff_hot, both with sw_pad open (bare pad 62.2 and 59.9 deg); with the compensation disconnected (planted fault) it reads -11.1 to -8.5 deg; function bench: pad wait 594 ns at tt and at least 340 ns, out's excursion in it at most 47 mV |
| M4 | supply bench: sw_pad's gate on for 0 ns while disabled and in trim mode; with sw_pad decoded from trim_b (planted fault) 12,000 ns |
| M5 | model bench: model unity-gain frequency 5.68 MHz at tt; with the bias diode doubled (planted fault) it reads 0.81 to 1.21 MHz; the trim codes are in N3 |
| N1, N4 | ramp bench: release at 0.722 V (tt) to 0.774 V (ss_cold) and at most 0.825 V over 40 samples at sf and ss, -40 C, 3.6 V; the last high shifter flips at most 0.30 mV of vdd_logic after the release; with the landed shifter and release restored (planted fault) the window reads 126 to 162 mV |
| N2 | supply bench: highest of the twelve shifter outputs after either loss 2.2e-7 % of vdd at tt; with xl_ch0's reset removed (planted fault) it reads 100 % at every corner, while logic_lost_current and logic_lost_pad still pass |
| N3 | model bench at tt: model and transistor codes 31/31 at the nominal offset and 58/58, 41/41, 29/29, 20/20, 9/9 at -21.6, -7.8, +1.9, +9.2 and +18.1 mV, residuals 0.44 to 0.49 of a step; the same codes at every corner; a model with its step doubled gives other codes (pytest) |
| N5 | ramp bench: average vdd current near the rising and the falling trip, over every corner and sample, in the datasheet's detector table |
| N6 | the datasheet's trim procedure: a vdd_logic dip voids the search, which is repeated |
| M6 | startup bench: 801 uA drawn from in3 at 1.8 V through 1 kohm while vdd is off (746 to 905 uA over corners) |
| New headroom | gain bench: with the landed vbnc lift restored (planted fault) the cascode keeps 0.024 V at ff_hot and cascode_headroom fails |

The crossings of the corner ranges are in doc/crossings.rst, from `make crossings` of 2026-12-26 on the
tree of 980c436 with the merged extraction of the core, outside CI: 38 of the 40 runs met every row.
The two others miss only supply_budget, which is a budget for the typical corner, with fast
transistors at 105 C (260.8 uA with bcs passives at 3.0 V, 263.9 uA with ss transistors and bcs
passives at 3.0 V), where supply_current's 300 uA is met. The thinnest margins there are dc_gain,
68.7 dB with ss transistors and bcs passives at 3.0 V and 105 C, the NMOS cascode's 72 mV above
saturation at the same crossing, and 57.6 degrees of phase margin without the board with ff
transistors at -40 C and 3.6 V.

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
