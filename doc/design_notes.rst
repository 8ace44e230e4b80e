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

Trim run over its CPU budget
   One trim run on the extracted core takes about 110 CPU seconds against the 75 s that the plan gives
   it. Three changes were tried, each on the run at tt, 3.0 V and 27 C:

   1. The pad wait after trim mode went from 1.1 us to about 100 ns (see above), from 159 to 113 s.
   2. The bench sets XSPICE's trtol to 3, where d_cosim otherwise lowers it to 1 for the whole circuit,
      which saves about 30 %. A trtol of 7 stopped the run with a too-small time step.
   3. The step guard put its breakpoints only before the tester's 22 edges, in place of every 5 us.
      The run took 6,711 time points in place of 7,550 and 104.1 s in place of 108.8 s (both run by
      hand side by side on 2026-12-25), with the same figures. It was not kept, because the gain is
      4 % and the guard at every 5 us is the form that has run clean at every corner and sample.

   The remaining time is spent at the mode changes. Of the 7,550 points, about 1,000 fall in the first
   0.1 us after en rises, 1,200 in the first 0.5 us of trim mode, 1,400 in the 0.1 us after trim mode
   ends, where the unloaded follower rings until sw_pad closes, and 270 to 570 at each clock edge.
   There, Gear with a relative tolerance of 1e-4 takes picosecond steps on the level shifters and the
   switch drivers, and every step solves the 282 devices of the extraction. The row stays open in the
   pending list.
