Design review
=============

The architecture was reviewed before any design work by reading and hand calculation, and it was changed for
every finding below. No limit was eased. The last column names the bench or run that shows each case,
and the figures of those runs are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With every non-dominant pole at 2.5 times the unity-gain frequency, the folding pole and the two
       mirror doublets of the recycling OTA cost about 42 degrees before the current-control nodes, so
       the phase margin falls below 55 degrees, worst at ff_hot. The pad switch resistance was unbounded.
     - serious
     - Phase budget of 30 degrees at the unity-gain frequency, every internal pole at 4 times the ff_hot
       unity-gain frequency, cross-mirror nodes near 0.25 pF, sw_pad at most 250 ohm and no credit for the
       pad zero.
     - loop bench at every corner, inputs 0.5, 1.2 and 1.8 V, codes 000000, 100000 and 111111, printing
       the dominant pole and the equivalent second pole of each point
   * - R2
     - Under the beta-multiplier bias the saturation voltages grow at hot corners, so the folding sink and
       its cascode leave saturation with the output at 0.5 V at ss_hot and ff_hot, and the gain drops.
     - serious
     - Sinks and cascodes near weak inversion, cascode bias from a replica that tracks the sink, diode
       overdrive below 0.15 V, low-voltage PMOS cascode at the top.
     - gain bench at every corner, printing the headroom of sink, DAC sink, cascode, tail, PMOS mirror,
       PMOS cascode and both recycled halves at 0.5 and 1.8 V
   * - R3
     - A trim DAC full scale close to a folding branch's current empties the branch near code 57, and
       gain, folding pole and slew collapse with it.
     - serious
     - A standing sink at each folding node carries the DAC's common-mode current plus margin, and the DC
       balance of each node is written beside the devices.
     - gain bench printing both recycled diode currents at codes 000000 and 111111 (diode_min_ua), see L5
   * - R4
     - Mode switching through the synchroniser needs the clock, which the tester may stop, and a search cut
       short could write a result taken from an unpowered comparator.
     - serious
     - Mode decoded without a clock, break-before-make in the analog switch drivers, trim_mode low clears
       the search, trim_result written only by a complete search, no register acting in normal mode.
     - function bench with the clock stopped before trim mode ends, printing overlap_ns of every
       conflicting switch pair, and the startup bench with en high through the vdd_logic ramp
   * - R5
     - Eight or nine clock edges at 20 kHz need about 500 us of trim sequence, longer than planned, so a
       truncated run gives no value, and CPU time exceeds the CI budget.
     - serious
     - Run lengths taken from the sequence, trim runs start from the bias operating point, drift limited
       to 10 samples, no fault on the trim or function rows.
     - trim bench printing the time of the sixth decision; make cpu measures one trim and one function run
       with /usr/bin/time
   * - R6
     - With the input pair near weak inversion the DAC step in mV is proportional to absolute
       temperature, so a 3 mV correction drifts about 10 uV/C against the stretch limit of 5.
     - minor
     - None in this design. The stretch row is printed with its figure. A DAC current that tracks the
       pair's transconductance over temperature is the later remedy.
     - drift bench, 10 samples at tt
   * - R7
     - The mux common node holds the previous channel's voltage and kicks a 100 kohm divider tap when it
       closes onto it.
     - minor
     - The kick is measured and stated in the datasheet with the tap's capacitance and the step it was
       measured with.
     - function bench, kick_mv at its 100 kohm channel
   * - R8
     - The noise budget had the flicker noise on the wrong devices and corner. hv NMOS flicker dominates
       and rises at 105 C, and sw_pad's thermal noise reaches the pad.
     - minor
     - Budget rewritten at 105 C with sw_pad, and the bench's source resistor is noiseless.
     - noise bench at every corner, printing the largest contributions
   * - R9
     - At ff_hot a plain Schmitt trigger's threshold sits near 1.8 V, and a half-step cell of the wrong size
       or sign leaves up to 1.5 steps of residual offset.
     - minor
     - Ratioed Schmitt with its mid-threshold within 0.3 V of 1.2 V at every corner. The half-step cell
       carries the full bit-0 current into fold_p in trim mode, so the search rounds.
     - row dac_half_step of the DAC bench, with its planted fault, because the trim bench alone passed
       with the half-step cell dead (L1); trim bench at tt, ss_hot and ff_hot over 20 mismatch samples
   * - R10
     - With a 0.635 mV step the DAC reaches +19.5 and -20.2 mV, so a part at +19.9 mV trims to 0.91 mV.
     - minor
     - Step of 0.66 mV, range about plus and minus 20.8 mV.
     - trim bench, offsets at codes 000000 and 111111
   * - C1
     - The trim_range row compares the untrimmed spread with a fixed 20 mV and not with what the DAC
       reaches, so a DAC of half the range passes every row while about 1 % of parts can't be trimmed.
     - serious
     - The trim bench measures the follower's offset at codes 000000 and 111111 and a project row requires
       the correction to reach 20 mV in both directions.
     - trim bench, rows trim_reach_low and trim_reach_high at tt, ss_hot and ff_hot

Review of the first landed circuit
----------------------------------

The circuit that worked at the typical corner was reviewed again from its netlists, benches and
waveforms. It was changed for every finding below, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The half-step cell's switch had its source on a node that nothing fed, so the search truncated and
       all 20 trimmed offsets at tt were negative (-0.78 to -0.005 mV).
     - serious
     - The bit-0-sized source is restored.
     - row dac_half_step (DAC bench, half-step current against bit 0's) with the planted fault that
       removes the source, and the trim bench's signed trimmed offsets
   * - L2
     - A two-flop synchroniser and a load edge came before the six decisions, so trim_result appeared on
       the ninth clock edge.
     - serious
     - No synchroniser. The first trial is applied while trim_mode is high, bit 5 is decided on the
       first rising edge and trim_result is written on the sixth.
     - trim bench printing result_edge and t_sixth_us
   * - L3
     - No bench drove the pad in trim mode or while disabled, so a sw_pad drive from the wrong line
       passed every row.
     - serious
     - The function bench forces the pad through 10 kohm from the tester in both phases.
     - row pad_released (function bench, pad_release_ua)
   * - L4
     - The offset rows ran at one supply per process corner.
     - serious
     - offset_trimmed and trim_range run tt, ss and ff each at 3.0 and 3.6 V, 27 C, and so do the
       project's trim_reach_low and trim_reach_high.
     - those four rows
   * - L5
     - Gain and noise were taken at mid-scale only, and the cascode branch currents, equal in the
       follower by construction, could not fail.
     - serious
     - The gain and noise benches run codes 000000, 100000 and 111111 and report the worst. The recycled
       diode currents at the code extremes replace the cascode currents.
     - rows dc_gain, noise and noise_stretch; gain bench figure diode_min_ua
   * - L6
     - vcm was 4/11 of vdd, 1.09 V at 3.0 V and 1.31 V at 3.6 V.
     - minor
     - vcm is derived from the bias, 1.2 V at every supply at 27 C.
     - trim bench figure vcm_v
   * - L7
     - sw_pad closed at once when trim mode ended, with the open-loop output still at a rail.
     - minor
     - sw_pad closes only after sw_fb, through a delay of 530 kohm into 1.6 pF (about 0.6 us at tt
       since the compensation on out, 60 kohm and about 100 ns before), which outlasts the follower's return
       from the rail.
     - function bench figure pad_excursion_mv
   * - L8
     - The current-control path rolls off below the unity-gain frequency (Gm 0.98 mS at 10 kHz and
       0.74 mS at 6 MHz at tt), which a comment denied.
     - minor
     - The roll-off is stated beside the sense pair and steering devices. With the 2:1 steering mirrors
       at 5 uA the path's pole lies far above the crossover (1.09 mS at 10 kHz, 1.06 mS at 6 MHz).
     - loop bench figures gm_10k_ms, gm_6meg_ms and the pole figures

Review of the landed macro
--------------------------

With every row met on the drawn core, the macro was reviewed for what the rows cannot see: power
states, loads and sequences outside the benches, the model's link to the circuit, and the cost of the
sign-off run. The plan was changed for every finding, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With vdd_logic removed and vdd up, the level shifters' latches kept their state, so the macro
       stayed on (148.8 uA at tt) and drove the pad. A search cut off this way left the block in trim
       mode.
     - serious
     - pumob_logic_ok, a vdd-domain detector with hysteresis, resets all twelve level shifters to off
       through their reset input while vdd_logic is below about 0.6 V.
     - rows logic_lost_current and logic_lost_pad (supply bench, vdd_logic removed in normal mode and in
       trim mode at code 111111 with out high, both driven from kit buffers at DC, not a search in
       progress), the planted fault logic_ok_reset_removed, and the ramp bench (see N1)
   * - M2
     - One trim run took 115 CPU s on the extracted core, and the 126 trim runs alone needed about 240
       CPU minutes, so a CI machine with 2 cores could not finish within its 120 minutes.
     - serious
     - The benches simulate Magic's extraction with the fingers of each device merged (44 devices in
       place of 282), and the trim and function runs take a looser charge tolerance (1e-15 and 1e-14 C
       in place of 1e-16 C).
     - CPU seconds of every configuration printed by .ci/run (10,711 for the whole sign-off in the
       clean-clone CI run of 10a34c6, and 18,170 on a slower machine in the clean-clone CI run of
       980c436 with the resized OTA, listed as cpu_budget in the pending list); the untrimmed offset and every row at tt on
       both extractions in the design notes
   * - M3
     - The follower is compensated by the pad load alone. With sw_pad open it rings at tens of MHz, and
       with the pad unprobed a 100 mV step starts a sustained oscillation at tt, ss_cold and ff_hot.
     - serious
     - 9.6 pF of MIM on out, in the drawn core, and the tail raised from 60 to 80 uA so that the
       unity-gain frequency with the board stays above 4.5 MHz. sw_pad waits about 0.6 us after sw_fb,
       over out's slew and settling after trim mode. A transmission gate takes the capacitance off out in
       trim mode, so that the open-loop decision keeps its speed.
     - row phase_margin_open (the loop bench with sw_pad open and with sw_pad closed onto a bare pad,
       at least 45 degrees), with the planted fault compensation_disconnected; rows pad_wait and
       pad_wait_excursion (function bench, at every enable and trim exit)
   * - M4
     - While disabled, out floats, so a sw_pad closed by a wrong decode draws nothing from the tester and
       pad_released passes.
     - moderate
     - The supply bench prints how long sw_pad's gate is on while disabled and in trim mode.
     - row pad_gate_released, with the planted fault sw_pad_from_trim_b
   * - M5
     - The model's trim search was never compared with the transistors, and the SAR testbench typed in
       the tt parameters. The circuit fault was judged on a transistor row.
     - moderate
     - The model bench runs the model's search with pumob_ctrl against an operating-point search on the
       transistors, and prints the model's unity-gain frequency. The SAR testbench takes its parameters
       from block runs at tt.
     - rows model_trim_code and model_ugf, the planted fault bias_diode_doubled judged on model_ugf
   * - M6
     - The mux wells sit on vdd, so an input above vdd with vdd off forward-biases a pass device's drain
       junction and back-powers vdd.
     - moderate
     - The datasheet gives absolute maximum ratings and the power sequence that follows from them. A
       power-down-tolerant mux is not designed.
     - startup bench figure in3_off_ua, quoted in the datasheet

Review of the logic supply detector
-----------------------------------

The detector, the shifters' reset and the model's trim comparison were reviewed once they had landed,
with short runs of a shifter and the detector at ss and sf, -40 C, 3.6 V. Every finding below was
fixed, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - On a slow vdd_logic ramp the detector released the shifters at 0.811 V, and a shifter with a high
       input flipped only at 0.984 V (ss, -40 C, 3.6 V). In between, its outputs sat at half levels and
       it drew up to about 0.1 mA, so a vdd_logic parked there left the macro neither off nor on.
     - serious
     - The latch's pull-ups draw through a head on vdd_logic, the detector's load device at two sevenths
       of its length, with a MIM reservoir that feeds the edges. A high shifter's set device wins 80 to
       190 mV below the rising trip, so every shifter flips as the release comes.
     - rows ramp_window, ramp_release and ramp_stuck of the ramp bench at the four corners of
       signoff/pumob.toml and over 20 mismatch samples at sf and ss, -40 C, 3.6 V in
       signoff/pumob_ramp.toml, with the planted fault shifter_release_landed
   * - N2
     - The planted fault of the lost-supply rows removed all twelve resets and was caught through the
       enable shifter alone. With only xl_ch0's reset removed, channel 0's gate stayed closed after
       vdd_logic was lost and both rows passed.
     - serious
     - The supply bench prints the highest of the twelve shifter outputs after each loss.
     - row logic_lost_outputs, with the planted fault logic_ok_reset_ch0_removed
   * - N3
     - The nominal offset is smaller than one DAC step, so the model's search and the transistors' ended
       on 011111 at every corner whatever the model's step.
     - serious
     - Both searches run at the same injected input offsets, spread over the trim range and set in the
       middle of a step.
     - rows model_trim_code and model_trim_off_decision, and the pytest cases of a reversed and a doubled
       model step
   * - N4
     - The shifter's flip was never run at its weakest corner, slow NMOS and fast PMOS at -40 C and
       3.6 V, where it came near the 1.08 V minimum of vdd_logic.
     - serious
     - As N1. signoff/pumob_ramp.toml holds sf and ss at -40 C and 3.6 V, which no corner of
       signoff/pumob.toml has.
     - row ramp_release (at most 1.0 V) over 20 mismatch samples at both corners
   * - N5
     - Near its rising trip the detector drew 5 to 14 uA for about 1 us, and a spike of 191 to 457 uA as
       it snapped.
     - minor
     - Every stage after the sense node is long, so that its crowbar stays small.
     - ramp bench figures idd_trip_peak_ua and idd_trip_avg_ua, quoted in the datasheet
   * - N6
     - A vdd_logic dip during a search turns the analog side off while the logic may keep its state, so
       a decision can be recorded from an unpowered comparator.
     - minor
     - The datasheet's trim procedure says that a dip voids the search and the search is repeated.
     - the datasheet
