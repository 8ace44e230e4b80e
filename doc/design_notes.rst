Design notes
============

Each failure met during the design is kept here with its cause and its fix.

Bias start-up stayed on
   The first start-up pull-up (0.5/40 um) against a 2/1 um pull-down held the start-up node at 1.48 V with
   the core running, so the kick device kept injecting current. The pull-up is now 0.5/80 um and the
   pull-down 10/1 um, and the node sits at 9 mV at tt.

Operating point failed with the trim divider off
   Outside trim mode the vcm string hung from an open PMOS, and source stepping met a singular matrix inside
   the rhigh models. An NMOS now holds the top of the string at ground outside trim mode.

Unity-gain frequency of 3.8 MHz at tt
   The first input pair ran at 0.25 uA per square, where the hv PMOS gives only 12 S/A, and the OTA reached
   0.48 mS. The pair is now twice as wide, the tail carries 60 uA and the sense pair 1 uA per side, which
   gives 6.0 MHz at tt and 5.1 MHz at ss_hot.

Gain of 65.96 dB at ff_hot with the output at 0.5 V
   The NMOS cascode had 36 mV of headroom at ff_hot. The cascodes are now twice as wide, in weak inversion,
   and the replica diode in the bias doubled with them, which gives 69.9 dB.

Operating points of the static benches failed at random points
   With the switch interlocks in the loop, Newton and gmin stepping failed and ngspice's transient operating
   point stopped with a too-small time step. Its default 100 ns steps are coarse against the interlocks'
   few-ns edges. With 10 ns steps the trim run on the extracted core still stopped with a too-small time
   step. The configuration sets ``optran 1 1 1 2n 10u 0``, and every point converges.

Drift figures garbled
   ngspice's own messages landed in the middle of an echoed offset. The drift command runs ngspice under
   ``stdbuf -oL``.

Level shifter powered up on at cold corners
   The first latch was symmetric and resolved on at ss -40 C. It is now skewed with a gate capacitor so that
   it powers up off.

Timestep too small in the switch drivers
   A single 1/12 um pull-down that made the break-before-make delay stopped ngspice at ss_hot. Two 0.5/3 um
   devices in series give the same delay.

Trim DAC reached only 14.6 mV each way
   The unit source was sized for a step of 0.66 mV at an assumed transconductance, and the OTA's is
   0.77 mS, so the step was 0.46 mV. The unit is now 3/4 um, a step of about 0.68 mV, and the trim bench
   holds the reach to at least 20 mV each way at every 27 C corner.

Trimmed offset one step low
   The half-step cell first fed fold_n, which lifts the output in trim mode. The search keeps a bit while
   the output is low, so the cell made it stop one code low and the follower tracked about 0.9 mV off at
   tt. The cell now feeds fold_p, and the error at tt fell to 0.30 mV.

Static benches did not converge with the level shifters
   With twelve level-shifter latches in a static bench, ngspice's operating point failed at random
   points even with the finer transient operating point. Static benches now hold the level-shifted lines
   with DC levels at vdd through 1 kohm, and the shifters are exercised by every transient bench
   (supply, startup, trim and function).

Time step too small on the kit buffers
   Gear stopped on a kit buffer's inner node as the trim line switched, and during a supply ramp while
   the buffer's supply was still at zero. The configuration sets ``chgtol=1e-16`` for every run.

Half-step cell carried no current
   When the cell moved from fold_n to fold_p its bit-0-sized source was lost, and its switch hung on a
   node that no device fed. The search truncated, so all 20 trimmed offsets at tt were negative (-0.78
   to -0.005 mV), and the trim bench still passed. The source is restored, and the DAC bench holds the
   half-step current against bit 0's with its own row.

Trim search took nine clocks
   A two-flop synchroniser and a load edge came before the six decisions, so a tester giving six clocks
   read 100000. The synchroniser is gone, trim_mode must lead the first rising edge by half a period,
   and trim_result is written on the sixth edge.

vcm followed the supply
   A 4/11 divider of vdd gave 1.09 V at 3.0 V. vcm now comes from the bias, 1.18 to 1.22 V from 3.0 to
   3.6 V at tt.

Pad swung when trim mode ended
   sw_pad closed with sw_fb while the open-loop output still sat at a rail. sw_pad now waits for sw_fb
   and a short RC delay. The pad then moves from the level that the tester left on it to the channel's
   voltage, a large step that undershoots by about 35 mV at tt.

Follower rang while it waited for the pad
   The first delay was 1.1 us (1 Mohm into 1.6 pF), sized for a follower that was thought to need about
   a microsecond to leave the rail. It leaves it in about 20 ns, but without the pad's 20 pF the
   load-compensated follower is unstable and rang between 1.06 and 1.42 V for the whole delay. ngspice
   took about 7,000 of the trim run's 14,000 time points there, and one trim run needed 159 CPU seconds.
   The delay is now 60 kohm into 1.6 pF, about 100 ns.

Noise wrong with KLU
   ngspice's default KLU solver gave noise densities that disagreed with the sparse solver's on the
   same circuit. The noise bench sets ``.options sparse``.

DAC array too tall for one tie ring
   One tie ring around the six rows of DAC units left the middle rows more than 20 um from a tie (LU.a).
   The array is drawn in two halves about its centre line, each with its own ring.

Trim range short with fast transistors and slow resistors
   At the crossing of ff transistors with wcs resistors and capacitors (3.0 V, 27 C) the schematic's
   DAC reached only 19.90 mV upward from mid-scale (make crossings, 2026-12-25). The unit source is now
   3.2/4 um instead of 3/4 um, and the extracted core reaches 21.18 mV there (signoff sim of the trim
   bench at that crossing, 2026-12-25).

DAC fault missed on the extracted core
   The planted fault that removes the half-step source first patched only the schematic. Once every
   bench simulated the extracted core, the drawn source was still there and the dac_half_step row
   passed with the fault in place. The fault now removes the source in both views, where the drawn
   finger becomes a dummy, and the layout is rebuilt before the row runs.

Model bench took three minutes a corner
   The first model bench ran the Schmitt inverter's input sweep in the same deck as the block runs,
   so the 40 us transient also carried both extracted cores. The sweep now runs in a deck of its own,
   and the block runs take about 30 s at tt.

Transconductance fit found a doublet that was not there
   With a doublet allowed anywhere up to 100 MHz, a gm(f) with one pole and no doublet was fitted
   with 22 % of the current behind a doublet near the top of the band, where it stood in for the
   pole. The doublet is now kept a decade below the top of the fitted band, and the test case with no
   doublet finds the whole current fast.

Model accepted a missing Schmitt trip
   The model's parameter check compared VTRIP_UP with VTRIP_DN only, so a testbench that left out
   VTRIP_DN ran with a falling trip at 0 V, where cmp never falls, and reported 1,098 failures in
   place of the check. The check now also refuses a zero VTRIP_DN, VOUT0 or VCM.

Detector too slow to release the pad
   The first vdd_logic detector had a 0.3/200 um load with its gate at vss, about 20 Mohm against some
   80 fF of channel on the sense node. The node crawled through the next inverter's threshold, and
   sw_pad stayed closed 0.75 us (tt) to 0.92 us (ff_hot) into the 1 us fall of vdd_logic. The load's
   gate is now on vdd_logic and the device 70 um long, so it strengthens as vdd_logic falls, and sw_pad
   opens 0.44 to 0.69 us after the fall starts.

Level shifters fought their reset
   With only a pull-up to clear it, a shifter whose input was high fought the reset while vdd_logic sat
   below the detector's rising trip, and on a 100 us ramp at tt the twelve drew 23 uA at 0.70 V. A
   footer in series with the set device, off during the reset, brings it under 1.4 uA.

Level shifter stuck half way
   The first clean-clone CI run with the detector failed offset_trimmed and trim_range: at ss, 3.6 V and
   27 C the en shifter of one mismatch sample and the trim shifter of another stayed half way (node a
   at 2.15 V, b at 0.07 V), so the macro never enabled or never entered trim mode, and the offsets read
   1025 and 21.9 mV. The footer added in series with the 2u set device raised the input at which the
   latch flips to 0.99 V, while the shifter's input sags to about 1.0 V as the reset device feeds b. The
   set device and its footer are now 4u each, which flips the latch at 0.89 V (sigma 6 mV over 40
   samples of a single shifter at that corner), and 67 mV below the shifter without a footer. All 40
   trim runs at ss_hot then passed.

Shifters released before they could flip
   On a 120 us vdd_logic ramp at ss, -40 C, 3.6 V the detector released the shifters at 0.811 V, and
   a shifter with a high input flipped only at 0.984 V (0.798 and 0.961 V at sf), because its set
   device had to beat a pull-up in strong inversion. In between, its outputs sat at half levels and it
   drew up to about 0.5 mA (design runs of one detector and two shifters, not kept). The latch's
   pull-ups now draw through a 0.3/20 um head with its gate on vdd_logic, the same device as the
   detector's load, so the current that the set device must beat tracks the detector's trip. A high
   shifter then flips 84 to 193 mV below the rising trip over tt, ss_cold, ss_hot, ff_hot and sf and ss
   at -40 C, 3.6 V, and reaches 90 % of vdd within 30 ns of the release. With a 0.3/10 um head the
   margin at ss_cold was 50 mV, and a set device of 6u in place of 4u gained only 5 to 7 mV.

Shifter turned off after the mux closed
   With the head alone, node a rose through the head's 0.1 to 1 uA, so a shifter turned off 66 to
   130 ns after its input fell, which outlasts the mux's 40 ns hold after a channel's ch rises. At trim
   exit at tt, mux gate 0 and sw_cm_p were on together for 0.59 ns (function bench). Outputs taken
   from b turned off in 7 ns but on in 30 to 55 ns, and a trim run then took 17 % more time points,
   about 50 more at every DAC code change. A 5 by 5 um MIM reservoir on the latch supply now feeds each
   edge, so the shifter switches in 6 to 13 ns with its outputs on a as before. A trim run at tt and
   3.0 V takes 7,498 time points against 7,372 with the landed shifter, but its operating point costs
   far more (see the cost of the sign-off run with the ramp bench, below).

Detector's crowbar at its trip
   The detector's inverters drew 270 to 390 uA for a few ns as it snapped at its rising trip, and 2.4
   to 4 uA on average within 20 mV of it (the same design runs). Each stage is now long, 0.3/4 um
   after the sense node, 0.3/2 um next and 0.5/1 and 1/1 um at the output. The peak fell to 46 to
   111 uA, most of it the charge of the reset line, and the average to 0.6 to 1.9 uA. The reset line's
   fall in a 1 us removal of vdd_logic moved from 690 to 734 ns at ff_hot.

Longer head failed the trim run's operating point
   A 0.3/100 um head would have put the shifter's own flip 41 to 120 mV below the detector's falling
   trip, so that a released shifter could never hold the wrong state. With it the trim run's operating
   point at tt failed gmin and source stepping, and the transient operating point had not finished
   after 16 minutes. The head stays 0.3/20 um, where a high shifter's latch can still hold either
   state in a band of up to about 20 mV just above the falling trip.

Trim and supply runs spent a minute on their operating point
   With the head in the level shifter's latch, the operating point of the trim and supply runs, with
   both supplies up at time zero, failed dynamic and true gmin stepping and source stepping, and
   ngspice fell back to the configuration's 10 us transient operating point: 55 of the supply run's
   134 CPU s at tt, and about 50 s of each trim run. Runs at tt on commit d03d2ea's tree found the
   two failures apart. Gmin stepping fails with the core and the switches in place, where the follower's
   loop is closed, and passes with either removed; it failed on the landed shifter too. Source stepping
   failed with two shifters and the detector alone (one passed), since scaling both supplies together
   walks the latches and the detector through their folds, and it passed on the whole macro without
   the head. More gmin or source steps, itl1 = 1000, and a nodeset on the latch supplies did not help.
   With vdd_logic at zero the detector holds every shifter reset and the operating point converges
   by dynamic gmin stepping in 3 CPU s. Both benches now bring vdd_logic up in the first microsecond,
   after vdd, as the macro's own supply order allows. The supply run at tt takes 68 s of wall time
   against 90, with every figure the same except the lost-supply current (0.0058 against 0.0094 uA),
   and the trim run at tt, 3.0 V, gives the same code and offsets to five digits in the eight samples
   compared. Sample 1 of that run took 124.5 CPU s against 171.1 with the two decks side by side beside
   other runs, and 107.8 s alone. Its transient takes 6,723 time points against 6,536, as the
   shifters' release at 0.6 us takes the switch drivers' settling that the first nanosecond took before.

Ramp bench put latches in their other state
   With 100 ns maximum steps the ramp bench failed ramp_stuck in 2 of 20 mismatch runs at ss, -40 C,
   3.6 V (112 and 126 ns). In one accepted step of 9.6 ns, just above the falling trip, the latches of
   four high shifters landed in their other stable state while nothing in the circuit moved, and they
   drew 0.5 mA until logic_ok reset them. Rerun with 20 and 50 ns steps, the same sample kept every
   latch, and the bench took 50 ns steps. In the clean-clone CI run of d03d2ea the high shifters of
   some runs still turned over 20 to 60 ns before logic_ok fell (59.6 ns at sf, -40 C, 3.6 V, sample
   13, and 19.0 ns at tt), with up to 64 uA on average within 20 mV of the falling trip. Rerun with
   10 ns steps throughout, that sample gave 3.0 ns and 3.4 uA and the tt run 3.2 ns and 2.8 uA, but
   at 35 CPU s a run against 16 s. A train of breakpoints over the fall was then tried; the design
   notes of d03d2ea say it did not help. Rerun here, a pulse of zero width gives ngspice no
   breakpoints at all (a 10 ns train on a resistor left 419 time points in 20 us, as without it),
   while a pulse with 20 ns of rise, width and fall gives one at each corner. Such a train every 20 ns
   from 0.80 to 0.45 V of the fall, around every falling trip of the sign-off corners (0.51 to
   0.73 V), gives sample 13 2.98 ns and 3.38 uA in 13 CPU s, and 0.78 to 0.46 V or 10 ns apart give
   the same figures. With it in the bench, signoff sim at tt gave 3.19 ns and 2.84 uA, and over the
   40 skewed runs of signoff/pumob_ramp.toml the longest half level was 2.41 to 3.77 ns and the
   average current near the falling trip 3.20 to 3.39 uA.

Ramp bench stopped on a kit buffer
   With 200 ns steps 3 of 20 mismatch runs at sf, -40 C, 3.6 V stopped with a too-small timestep on a
   kit buffer as the detector tripped. 10 fF of input route on each buffer output, about 100 um,
   brought that to 2 of 40, and 100 ns steps to none in 120 runs. With 50 ns steps one of 40 runs at
   ss, -40 C, 3.6 V stopped again on the en buffer's inner node as the shifters flipped at the release.
   That sample passed with a charge tolerance of 1e-15 C, with 30 fF of route and with trtol 1, and the
   bench takes 1e-15 C, as the trim run does. All 40 runs then passed (signoff run of
   signoff/pumob_ramp.toml on commit d03d2ea's tree, 657 CPU s).

Model trim sweep forced fresh operating points
   The transistors' side of the model bench's trim comparison sweeps all 64 codes with the output
   held at each Schmitt trip. With three points per code the sweep's extrapolation guessed badly, and
   at ff_hot nearly every code needed a fresh operating point (77,000 iterations, 168 s). Six points
   that ramp the DAC lines between codes bring it to 3,320 to 4,220 iterations per corner.

Supply and startup benches stopped on the new ramps
   The supply bench stopped with a too-small time step on kit buffer nodes during the 1 us fall of
   vdd_logic, with 100 to 200 ns steps on the ramp. Each ramp now has a point every 50 ns. The slow
   vdd_logic ramp of the startup bench stopped at ff_hot with 200 ns steps as the detector released
   the shifters, and again with 100 ns steps once the set device was widened. It runs with a 50 ns
   maximum step, which costs about 10 CPU s at ff_hot. The trapezoidal method also passed there.
   In the second clean-clone CI run both planted faults of the supply bench stopped the same way at
   ss_cold, as en and trim rose together at 36 us, so neither fault was seen. With a 50 ns maximum
   step all twelve supply runs (four corners, without a fault and with each fault) finish; the default
   charge tolerance failed seven of them.

Supply bench too slow
   The first sequence with the lost-supply phases had five transitions and took 65 CPU s at tt. With the
   disabled phase placed where vdd_logic returns, four transitions take 48 s.

Model search left the logic unknown
   The model's trim testbench drove en and trim_mode low from time zero, so Icarus never saw an edge on
   the asynchronous reset and trim_result came out unknown. Both start unknown and are driven low at
   1 ns.

Transistor search ran on after a failed operating point
   With gmin and source stepping both off, an operating point of the open-loop follower failed with a
   too-small time step, ngspice went on with an invalid v(out), and the search walked to code 63 in
   483 CPU s. The search keeps the default stepping and skips only the plain Newton step, the bench
   fails on any error line of the log, and every trial is checked against the SAR rule.

SAR testbench rounding cases tied to the half step
   Once the testbench took its parameters from block runs, its rounding cases failed 10 checks with a
   step halved alone, because they hold only while the half step is close to minus half a step. The
   dac_half_step row holds that ratio on the transistors.

Trim run over its CPU budget
   One trim run on the extracted core took about 110 CPU seconds against the 75 s that the plan then gave
   it, and the 126 trim runs alone needed about 240 CPU minutes. Five changes were tried, each on the
   run at tt, 3.0 V and 27 C:

   1. The pad wait after trim mode went from 1.1 us to about 100 ns (see above), from 159 to 113 s.
      Kept.
   2. The bench sets XSPICE's trtol to 3, where d_cosim otherwise lowers it to 1 for the whole circuit,
      which saves about 30 %. A trtol of 7 stopped the run with a too-small time step. Kept.
   3. The step guard put its breakpoints only before the tester's 22 edges, in place of every 5 us.
      The run took 6,711 time points in place of 7,550 and 104.1 s in place of 108.8 s (both run by
      hand side by side on 2026-12-25), with the same figures. Not kept, because the gain is 4 % and
      the guard at every 5 us is the form that has run clean at every corner and sample.
   4. The benches simulate Magic's extraction with the fingers of each device merged into one
      instance and the shorted dummies dropped (tools/merge_fingers.py, ``make extracted``), 44
      devices in place of 282, with every capacitance kept. Each time point then evaluates the core
      once per device instead of once per finger. The run fell from 110 to 57.5 s with 7,568 accepted
      time points, and its figures agree with those on Magic's netlist to 0.1 uV. Kept.
   5. The trim and function decks set a looser charge tolerance than the configuration's 1e-16 C.
      With 1e-16 C the local truncation error of every femtofarad node is held to about 0.1 mV, so
      ngspice took picosecond steps through each switching event of the level shifters, the switch
      drivers and the kit buffers: 492 time points between 50 and 60 ns after en rose, and 975 in the
      first 25 ns of trim mode. With the default 1e-14 C the trim run took 3,914 time points and
      31.4 s, and 1e-15 C took 43.5 s, both with every figure of the trim bench the same to six
      digits. The function run fell from 111 to 58 s at 1e-14 C with the same figures at tt, and
      passed at every corner. In the second clean-clone CI run, one of the 126 trim runs at
      1e-14 C (tt, 3.0 V, sample 1) stopped with a too-small timestep 0.45 us after a search edge.
      It passed at 1e-15 and 1e-13 C and with the trapezoidal method, but the trapezoidal method
      stopped in 13 of 109 trim runs of a sweep over every corner and sample. The trim deck keeps
      1e-15 C and the function deck 1e-14 C. The supply and startup benches keep 1e-16 C, because their
      supply ramps stopped with a too-small time step without it. Kept.

   With the fourth and fifth changes a trim run takes about 44 CPU seconds and a function run about
   62 s at tt, within the 60 and 75 s of the plan.

Cost of the sign-off run
   The table gives each bench's runs in a whole ``signoff run`` of signoff/pumob.toml, counted from the
   run folders of the clean-clone CI run of commit 10a34c6, and the CPU seconds of one run at tt. The
   trim, supply, startup and function figures are reruns of that CI run's tt decks, four side by side,
   and the others come from ``make cpu`` on commit 0a0686a with the machine otherwise idle.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU s per run at tt
        - CPU s
      * - gain
        - 4
        - 25.1
        - 100
      * - loop
        - 4
        - 23.8
        - 95
      * - noise
        - 4
        - 10.4
        - 42
      * - settle
        - 4
        - 9.1
        - 36
      * - dac
        - 4, and 4 of the half-step fault
        - 1.0
        - 8
      * - supply
        - 4, and 8 of the two supply faults
        - 34.6
        - 415
      * - startup
        - 4
        - 94.1
        - 376
      * - trim
        - 126: 20 samples and the nominal run at each of tt, ss_hot and ff_hot at 3.0 and 3.6 V
        - 51.9
        - 6,539
      * - function
        - 4
        - 64.7
        - 259
      * - drift
        - 10 samples at tt
        - 13.4
        - 134
      * - model
        - 4, and 4 of the bias fault
        - 30.4
        - 243
      * - sar
        - 1, and 1 of its fault
        - 26.5
        - 53
      * - sar_reset
        - 1
        - 1.4
        - 1
      * - flow
        - 1
        - 42.6
        - 43

   The 192 runs add up to 8,346 CPU seconds at the tt figures. The CI run printed 10,456 CPU
   seconds for signoff/pumob.toml and 255 for signoff/pumob_core.toml, 10,711 in all against the 10,800
   of the budget. The difference from the sum is the slower corners, signoff's own work and the eight
   runs side by side, which raise the CPU time of each. The trim runs take about three quarters of the
   whole.

Cost of the sign-off run with the ramp bench
   The clean-clone CI run of d03d2ea took 30,365 CPU seconds for signoff/pumob.toml, 398 for
   signoff/pumob_core.toml and 838 for signoff/pumob_ramp.toml, 31,601 in all, in 70, 2 and 2 minutes
   of wall time on eight cores. Against the run of 10a34c6 in the table above, signoff/pumob.toml adds
   8 ramp runs (4 corners and the restored-shifter fault), 4 supply runs of the channel 0 reset fault
   and the model bench's five injected offsets, and drops the startup bench's slow vdd_logic ramp
   (about a third of each startup run). signoff/pumob_ramp.toml is 40 ramp runs of about 15 CPU s. On
   the same machine the new shifter adds 1.7 % of time points to a trim run at tt (7,498 against
   7,372) and 6.6 % to a function run (10,265 against 9,633 with the head alone, before the
   reservoir), and the model bench's run fell by about 4 CPU s. This machine runs the unchanged
   benches 1.48 to 1.54 times slower than the table above when idle (gain 37.1, noise 16.0 and settle
   13.9 CPU s at tt, make cpu's method), and more under the run's eight-way load. A clean-clone CI run
   of the landed commit 71c9aef on the same machine took 17,913 CPU seconds for signoff/pumob.toml and
   338 for signoff/pumob_core.toml, 18,251 in all, so the change adds about 13,350. Its spec check ran
   3,640 s of wall time against 2,220, and its faults 560 s against 219. Trim runs took 201 s of wall
   time on average against 118, at every corner alike, and supply runs 158 s against 65, although the
   tt trim run at 3.0 V takes 22,485 iterations against 22,002. The time goes into the operating
   point: with the head in the latch, gmin and source stepping fail and ngspice falls back to the
   configuration's 10 us transient operating point, 55 to 67 CPU s of the trim run at tt and about 50
   s of the supply run, where the landed shifter converges by gmin stepping in a few seconds. Outputs
   taken from b let the trim run's operating point converge, but not the supply run's. The cost is
   listed in signoff/pending (cpu_budget).

Results table called the extracted core a schematic
   Since the merged extraction came in, the datasheet's results table named every transistor row
   "schematic (pumob_core not extracted)", because tools/datasheet_table.py looked only for the label
   that signoff gives Magic's extraction, and the ramp rows named the core that their bench does not
   hold. The tool now also takes the label of the project's own extraction and names only drawn cells
   that the bench holds. Its pytest case fails on the old code (run here with the old tool restored).

Cost of the sign-off run with the operating point repaired
   The clean-clone CI run of b03c658 took 17,190 CPU seconds for signoff/pumob.toml, 364 for
   signoff/pumob_core.toml and 761 for signoff/pumob_ramp.toml, 18,315 in all, in 45 minutes of wall
   time with nothing else running. Its spec check ran 2,046 s of wall time against 3,640 for d03d2ea
   and 2,220 for the landed commit 71c9aef, and its faults 300 s. The landed commit took 18,251 CPU
   seconds on the same machine, so the budget of 10,800 is missed here by the landed macro too, and
   stays listed in signoff/pending. A trim run at tt, 3.0 V, nominal sample, spends about 720 of its
   5,925 time points at the shifters' release near 0.6 us. Bringing vdd_logic up in 100 ns in place
   of 1 us gave 5,933 time points and 109 CPU s against 107 s, so the release costs what it does
   whatever the ramp, and the 1 us ramp stays.

Merged extraction against Magic's
   Merging fingers changes the mismatch draws but not their statistics, because the kit's sigma scales
   with the instance's m times w times l. The trim bench at tt over its 20 mismatch samples (signoff
   sim of commit 56ed958, on each netlist) gave:

   .. list-table::
      :header-rows: 1

      * - Figure at tt
        - Magic's extraction
        - Merged extraction
      * - Untrimmed offset at 3.0 V, mean and sigma
        - 0.73 and 0.83 mV
        - 0.48 and 0.90 mV
      * - Untrimmed offset at 3.6 V, mean and sigma
        - 0.79 and 0.83 mV
        - 0.54 and 0.90 mV
      * - Untrimmed offset of the nominal sample, 3.0 V
        - 0.4267 mV
        - 0.4267 mV
      * - Largest trimmed offset, both supplies
        - 0.36 mV
        - 0.46 mV
      * - trim_range, mean plus and minus three sigma
        - -1.75 to 3.27 mV
        - -2.22 to 3.24 mV
      * - CPU seconds of the 40 runs, eight side by side on a machine shared with other runs
        - 4,312
        - 2,628

   With 20 samples the standard error of the mean is about 0.2 mV and that of sigma about 16 %, so
   both netlists give the same spread. Every other row at tt, on both netlists:

   .. list-table::
      :header-rows: 1

      * - Row at tt
        - Magic's extraction
        - Merged extraction
      * - dc_gain
        - 76.05 dB
        - 76.05 dB
      * - ugf
        - 5.647 MHz
        - 5.648 MHz
      * - phase_margin
        - 77.62 deg
        - 77.63 deg
      * - noise
        - 21.70 nV/rtHz
        - 21.74 nV/rtHz
      * - settling
        - 0.4282 us
        - 0.4284 us
      * - supply_current
        - 148.9 uA
        - 148.9 uA
      * - logic_lost_current
        - 0.0078 uA
        - 0.0055 uA
      * - logic_lost_pad
        - 566.7 ns
        - 566.7 ns
      * - pad_gate_released
        - 0 ns
        - 0 ns
      * - startup
        - 1.17 us
        - 1.17 us
      * - dac_half_step
        - 1.000
        - 1.000
      * - function_typical
        - 0.3224 mV
        - 0.3223 mV
      * - pad_released
        - 4.47 pA
        - 4.47 pA
      * - model_settling
        - 5.94 %
        - 5.97 %
      * - model_trim_code
        - 0 codes
        - 0 codes
      * - model_ugf
        - 5.943 MHz
        - 5.943 MHz
      * - offset_drift (stretch), 10 samples
        - 0.45 to 3.78 uV/C
        - 0.85 to 5.80 uV/C

   These come from signoff sim of each bench at tt on commit f416c9c, both netlists in one batch with six runs
   side by side. Every figure agrees within its last printed digit except the two that come from
   the mismatch draws or from nA currents. The drift samples draw other offsets on the merged netlist,
   and two of its ten samples pass the stretch limit of 5 uV/C. The same runs give each bench's CPU
   seconds at tt on both netlists:

   .. list-table::
      :header-rows: 1

      * - Bench
        - Magic's extraction
        - Merged extraction
      * - gain
        - 81.7 s
        - 34.1 s
      * - loop
        - 69.6 s
        - 32.8 s
      * - noise
        - 29.4 s
        - 13.9 s
      * - settle
        - 27.3 s
        - 19.5 s
      * - supply
        - 60.1 s
        - 38.0 s
      * - startup
        - 148.5 s
        - 103.3 s
      * - dac
        - 5.6 s
        - 4.3 s
      * - function
        - 105.7 s
        - 75.8 s
      * - model
        - 70.3 s
        - 35.9 s

Loop gain above unity at 1 GHz without the board
   The first loop bench with sw_pad open read the loop gain from the probe's voltage alone, and at
   ss_hot and ss_cold it rose again above 50 MHz to +1.3 dB at 1 GHz. That voltage ratio is the loop
   gain plus sw_fb's resistance over the impedance of the inverting input, whose gate capacitance
   shunts it at high frequency. Every point now also injects a current at the probe, and the post
   combines both runs by Middlebrook's double injection. The margins without the board came out about
   3 degrees under the voltage ratio's near the crossover (schematic runs at tt, ss_hot, ss_cold and
   ff_hot), and with the board the unity-gain frequency about 1 % lower (5.39 against 5.43 MHz at tt on
   the extracted core).

Cascode 24 mV above saturation after the resize
   With the 80 uA tail and the 2:1 steering the NMOS cascode kept 24 mV at 0.5 V out at ff_hot
   (schematic gain bench). Lowering the lift of vbnc from 50 to 42 kohm gave it 72 mV but left the
   standing DAC sinks, 72/2 um at 1 uA per square, 33 mV above saturation. The unit NMOS reference and
   the sinks now run at 0.5 uA per square (20/2 um per bias unit, sinks 144/2 um), and the sinks keep
   62 mV with the cascode at 72 mV and the gain at 69.4 dB.

Compensation plate over the kit's MIM limit
   One 80 by 80 um MIM plate for the 9.6 pF is 6,400 um2, and the kit's deck allows at most 5,625 um2
   in one MIM device (MIM.g). The capacitance is two 40 by 80 um plates in parallel, in the schematic
   and in the drawn core, beside the rows so that no Metal5 plate lies over the folding nodes' straps.

Search bench failed with the compensation on out in trim mode
   With the 9.6 pF left on out in trim mode, the CI run of 3950eae failed sar_bench with 230 failures
   at tt. The model's open-loop output has a time constant of A0 times its capacitance over Gm, tens
   of us, so with the offset placed 0.3 of a step from a decision it was still between the Schmitt
   trips at the sixth edge (1.25 to 1.62 V). The transistors showed the same dead band: the worst
   trimmed offset rose to 0.649 mV (ss_hot, 3.6 V, sample 19) from 0.39 mV. A 30/60 um transmission
   gate, driven from trim_b and a minimum inverter inside the OTA, now takes the capacitance off out in
   trim mode, where it holds its level, and the model switches its output capacitance from COUT to
   COUT_TRIM (a third block run, the output admittance in trim mode) and shares the held charge when
   trim mode ends. The gate's resistance in series with the capacitance also raised the margin without
   the board, from 56.6 to 60.2 degrees at ff_hot (schematic loop bench).

Pad wait short at ff_hot
   With 400 kohm into 1.6 pF the pad wait was 256 ns at ff_hot against at least 300 ns, and 715 ns at
   ss_cold (CI run of 3950eae). The rhigh resistor is now 0.5/192 um, about 530 kohm, which gives
   340 ns at ff_hot (schematic function bench).

Pad wait excursion read the input's own settling
   The first excursion figure measured out against the follower's input from the moment out first
   reached it. At trim exit the input itself falls from the common mode through out as sw_cm_p opens
   and the channel closes, so at ff_hot the figure read 249 mV of input settling, not ringing. Out is
   now held to the input's level at the end of the wait, from the moment it first reaches that level,
   and the same run reads 41 mV.

Pad closes before the follower is up after enable
   The pad wait of 0.45 us covers the trim exit, where out slews from a rail and settles in about
   0.25 us. At enable the bias starts in about 1.3 us, so when sw_pad closes out is still about
   0.45 V from its input (function bench at tt on the schematic). The pad then follows as the bias
   comes up, within the startup row, and no wait longer than the start-up is drawn.

Trim run no cheaper without the ringing
   With the compensation the follower no longer rings after enable and trim exit, but a trim run at
   tt, 3.0 V, on the schematic still took 5,997 time points and about 100 CPU s. Binned by 10 ns the
   points crowd into the logic edges: about 660 in 40.01 to 40.02 us at trim entry, 530 at trim exit,
   360 where the detector releases the shifters and 200 at each clock edge. There the step stays at 1
   to 10 ps while the trim shifter's latch and then, one after another, the mode decode and the switch
   drivers swing 3 V in 0.3 to 0.5 ns, and the truncation-error check on the PSP devices' internal
   charges sets it. No step was rejected for Newton's iteration limit. Looser tolerances cut the
   points but stop runs where a slow ramp meets a regenerative edge (the detector's release, the sw_pad
   drive at start-up, the mux closing delay after trim exit). Runs of the trim deck by hand, one thread
   each:

   .. list-table::
      :header-rows: 1

      * - Change to the deck
        - Run
        - Time points
        - Result
      * - none (chgtol 1e-15, xtrtol 3)
        - tt
        - 5,997
        - reference, about 110 CPU s
      * - xtrtol 5, 7, 10
        - tt
        - 5,277, 4,848, 4,437
        - same figures
      * - reltol 3e-4
        - tt
        - 4,617
        - same figures
      * - chgtol 1e-14
        - tt, and tt sample 2
        - 4,204 and 4,438
        - same figures
      * - chgtol 1e-13
        - tt
        -
        - stopped at the detector's release
      * - reltol 3e-4 with xtrtol 7
        - tt
        -
        - stopped at the detector's release
      * - chgtol 1e-14 with xtrtol 10
        - tt
        -
        - stopped at the sw_pad drive at start-up
      * - chgtol 1e-14 with xtrtol 7
        - tt, ss_hot and ff_hot at 3.6 V, tt sample 1
        - 3,501 to 3,576, 46 to 77 CPU s
        - same figures, but tt sample 2 stopped at the mux closing delay after trim exit

   Device evaluation is 87 of the 114 s, at about 3.5 ms an iteration. The deck is unchanged, since
   every loosening that cut the points by more than a third stopped a run, and a single stopped run
   fails the sign-off. chgtol 1e-14 alone has stopped a mismatch sample before (see the deck's comment).

Supply run at ff_hot fell back to the transient operating point
   In the CI run of 980c436 the supply bench's operating point at ff_hot failed dynamic and true gmin
   stepping and source stepping, and ngspice took the configuration's transient operating point. The
   other corners converged by dynamic gmin stepping, and every figure of the run is within its row.
   The cause was not looked into.
