PUMOB monitor buffer datasheet
==============================

PUMOB is a trimmed, low-noise analog monitor buffer for a power-management chip, delivered as a hard
macro on IHP SG13G2 with sg13_hv devices. A 4:1 transmission-gate mux picks one of four internal nodes
(0.5 to 1.8 V), and a unity-gain follower drives it onto the analog test pad. The pad and board are
taken as 20 pF behind 50 ohm. A 9.6 pF MIM capacitance on the OTA's output compensates the follower,
so it is also stable with the pad unprobed or unbonded and with sw_pad open.

The follower is built on a recycling folded cascode OTA with its current-control circuit. Split PMOS
input pairs and NMOS cross mirrors (K = 3) reuse the folding devices, and a sense pair with 2:1
steering mirrors takes quiescent current away from the recycled branch, which raises both the
transconductance and the output resistance. A low-voltage PMOS cascoded mirror gives the single-ended
output. A beta multiplier on rppd biases the OTA and the trim DAC, and has its own start-up circuit.

The OTA's offset is trimmed at production test by a 6-bit binary current DAC that steers each bit into
one of the two folding nodes. In trim mode the follower is opened, both OTA inputs are tied to a 1.2 V
common mode, a Schmitt inverter reads the sign of the open-loop output, and a successive-approximation
search in the control logic sets the code in six tester clocks. A half-step cell adds the bit-0 current
to fold_p during the search only, so the search rounds to the nearest code instead of truncating. The
control logic (mode decode, search and code mux) runs from its own supply, vdd_logic, and reaches the
analog side through twelve level shifters.

The drawn core of the macro is the OTA with its trim DAC (pumob_core). Its input half-pairs sit in one
common-centroid row, and the DAC's 63 unit sources and the half-step unit form one array about its
centre line.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Analog supply vdd
     - 3.0 to 3.6 V
   * - Logic supply vdd_logic
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Monitored inputs in0 to in3
     - 0.5 to 1.8 V
   * - Pad load
     - 20 pF behind 50 ohm for the rated figures, stable down to an unprobed pad
   * - Tester clock clk
     - 20 kHz, in trim mode only

The corners below are the ones that every figure of this datasheet is judged at. The passives (rppd,
rhigh and MIM capacitors) and the bipolars follow the transistors' corner, and the trim rows run at
27 C with the supply at both ends of its range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - vdd_logic
     - Temperature
     - Passives
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - slow
     - 3.0 V
     - 1.08 V
     - 105 C
     - wcs
   * - ff_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 105 C
     - bcs

Absolute maximum ratings
------------------------

Stresses beyond these values can damage the macro. They are not operating conditions.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Rating
     - Note
   * - vdd to vss
     - -0.3 to 3.6 V
     - The kit's process specification gives the sg13_hv devices 3.3 V of gate voltage at 27 C. The
       operating range ends at 3.6 V, and no rating above it is given.
   * - vdd_logic to vss
     - -0.3 to 1.32 V
     - Thin-oxide logic devices of 1.2 V nominal, rated to the top of the operating range
   * - in0 to in3
     - -0.3 V to vdd + 0.3 V
     - Also while vdd is off, so with vdd at 0 V an input may not rise above 0.3 V
   * - pad
     - -0.3 V to vdd + 0.3 V
     - Also while vdd is off
   * - sel, en, trim_mode, clk, trim_code
     - -0.3 V to vdd_logic + 0.3 V
     -

The mux's PMOS wells sit on vdd, so an input above vdd forward-biases the drain junction of its pass
device. With vdd off, the monitored node then feeds vdd through that junction and loads itself through
the channel's source resistance. You must therefore bring vdd up before any monitored node rises above
0.3 V, and remove it only after they have fallen. The mux is not power-down tolerant: wells and off
gates taken from the higher of vdd and the input are not designed. The startup bench holds in3 at 1.8 V
through 1 kohm while vdd is still off and prints the current it draws (see Electrical characteristics).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 52

   * - Name
     - Direction
     - Domain
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - Analog supply and ground
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - Supply of the control logic and the low side of the level shifters. It may be removed while vdd
       stays up, and the macro then turns off
   * - in0 to in3
     - analog input
     - 0.5 to 1.8 V
     - Monitored nodes
   * - pad
     - analog output
     - 0.5 to 1.8 V
     - To the analog test pad. Released (high impedance) in trim mode and while disabled
   * - sel[1:0]
     - input
     - vdd_logic
     - Channel select, applied in normal mode
   * - en
     - input
     - vdd_logic
     - Enable. Low resets the control logic asynchronously and removes all analog current
   * - trim_mode
     - input
     - vdd_logic
     - Trim mode. Has a setup time to the first rising edge of clk, and clears the search when low
   * - clk
     - input
     - vdd_logic
     - Tester clock, 20 kHz, used only by the trim search. It may stop at any time outside a search
   * - trim_code[5:0]
     - input
     - vdd_logic
     - Programmed trim code, applied in normal mode. 100000 is mid-scale
   * - trim_result[5:0]
     - output
     - vdd_logic
     - Result of the last complete trim search, 100000 after reset

Modes
-----

The mode is decoded from en and trim_mode without the clock. In normal mode the DAC takes its code from
trim_code, and no register of the control logic acts, so the buffer works from power-up whatever the
registers hold.

.. list-table::
   :header-rows: 1

   * - Mode
     - en
     - trim_mode
     - Mux
     - sw_fb
     - sw_cm_p, sw_cm_n
     - sw_pad
     - Schmitt inverter, vcm
     - DAC code
   * - Disabled
     - 0
     - either
     - open
     - open
     - open
     - open
     - off
     - 000000, no current
   * - Normal
     - 1
     - 0
     - selected channel
     - closed
     - open
     - closed
     - off
     - trim_code
   * - Trim
     - 1
     - 1
     - open
     - open
     - closed
     - open
     - on
     - search register, plus the half-step cell
   * - Logic supply absent
     - either
     - either
     - open
     - open
     - open
     - open
     - off
     - 000000, no current

A power-management chip may remove vdd_logic while vdd stays up, also in the middle of a search. The
level shifters would then keep their last state, so a detector in the vdd domain (pumob_logic_ok)
resets all twelve of them to off while vdd_logic is below its falling trip, with hysteresis. The bias,
the OTA, the trim DAC, the Schmitt inverter and vcm then lose their current, every switch opens and
the pad is released. The detector's load is the only current that the macro draws from vdd while
disabled. When vdd_logic returns, every shifter starts from off and the macro follows en, trim_mode
and sel as in the table above.

The detector releases the shifters at its rising trip, and every shifter whose input is high then
flips within tens of ns, so the macro passes from off to on with no half-level gates however slowly
vdd_logic rises or wherever it stops. Each shifter's latch draws its pull-up current through a long
PMOS head whose gate is on vdd_logic, the same device as the detector's load, with a small MIM
reservoir that feeds its edges. The current that a set device must beat therefore tracks the
detector's trip, and a shifter on its own would flip 80 to 190 mV of vdd_logic below the rising trip
at every corner, including slow NMOS with fast PMOS at -40 C and 3.6 V. The rising trip stays below
1.0 V, so the macro starts at the 1.08 V minimum of vdd_logic with margin.

The ramp bench shows this on the detector and the twelve shifters, wired to their reset as in the macro,
with each input from a kit buffer on vdd_logic in the pattern of trim mode at code 111111. vdd_logic
rises at 10.8 mV/us from 0.55 V, parks 3 us at 0.65, 0.75, 0.85 and 0.95 V, holds at the corner's
value and falls to zero at 43.2 mV/us. The table gives its figures at the four corners above and over
20 mismatch samples at sf and ss, -40 C, 3.6 V (signoff/pumob_ramp.toml). The release to the last flip
is the rise of vdd_logic from logic_ok's rising edge to the last high shifter output passing 90 % of
vdd, and the longest half level is the longest time that any shifter output lies more than 10 % of
vdd from both rails while logic_ok is high. The current near a trip is the vdd current while vdd_logic
lies within 20 mV of that trip, on its own ramp. Its peak lasts a few ns and is mostly the charge that
the twelve outputs and their loads take as they switch. The average is the detector's crowbar while
vdd_logic lingers there.

.. include:: datasheet_detector.rst

The bench takes steps of at most 50 ns, and of at most 20 ns while vdd_logic falls from 0.80 to
0.45 V, around every falling trip. With 50 ns steps there, Newton moved some high shifters' latches to
their other state tens of ns before logic_ok fell, and the half levels and the average current near
the falling trip came from the step, not from the circuit.

Every change between modes and channels is break-before-make, and the interlocks are in the analog
switch drivers. Each switch closes only once the level-shifted gate of the switch it conflicts with is
off. sw_fb waits for both sw_cm switches, the sw_cm switches wait for sw_fb, sw_cm_p also waits for the
mux, and each mux channel waits for the other three and for a short closing delay of its own. The
function bench measured no overlap between any conflicting pair at any corner.

The pad is released in trim mode and while disabled, so that a tester can drive or measure it. sw_pad
closes about 0.6 us after sw_fb (at least 0.3 us at every corner), a wait in which out returns from
the rail at which the open-loop search left it and settles. The pad then moves from whatever level the tester
left on it to the channel's voltage. After enable the bias takes longer than the wait to start, so
the pad closes while out is still rising and follows it until the startup figure.

Leaving trim mode needs no clock. trim_mode low opens sw_cm_p and sw_cm_n first. sw_fb and the
selected channel close after them, sw_pad closes last, and the DAC takes trim_code at once.

Trim procedure
--------------

The search compares the follower's open-loop output with the Schmitt inverter's threshold, six bits
from the most significant down, and writes the code to trim_result on the sixth rising edge of clk.
Trim at 27 C.

1. Bring up vdd and vdd_logic, and set en high.
2. Raise trim_mode at least half a clock period (25 us) before the first rising edge of clk. The
   DAC goes to 100000 as soon as trim_mode rises, and the open-loop output and the Schmitt inverter
   settle within that half period.
3. Give six rising edges of clk at 20 kHz. The first edge decides bit 5, and the sixth decides bit 0
   and writes trim_result.
4. Read trim_result after the sixth rising edge.
5. Program the result on trim_code.
6. Clear trim_mode away from any rising edge of clk. The clock may then stop.

A transmission gate takes the compensation capacitance off out in trim mode, where it holds the level
that out had, so the open-loop output decides within the half clock period as it would without it.
When trim mode ends the gate closes and the capacitance shares its charge with out, which brings out
back near its earlier level before sw_fb has closed.

From trim_mode rising to trim_result takes 275 us at 20 kHz. In the trim bench trim_mode rises 25 us
before the first edge, trim_result changes on the sixth edge, and trim_mode falls 30 us after it with
the clock stopped low.

Note that trim_mode is not synchronised to clk. Its rise must lead the first rising edge by the setup
time above, and its fall must stay clear of the rising edges, because it clears the search
asynchronously and trim_result is written on the sixth edge from that search. Edges of clk after the
sixth change nothing.

A search cut short never writes trim_result. If trim_mode falls before the sixth rising edge, the
search register returns to 100000 and trim_result keeps its previous value, so you must start again
from step 2. en low resets trim_result to 100000.

A dip of vdd_logic during a search voids it, and you must repeat the search from step 1. A dip below
the detector's falling trip turns off the bias and the Schmitt inverter and holds cmp low, while the
logic may keep its state if vdd_logic stays above the flip-flops' retention voltage. A clock edge in
the dip then records a wrong decision, and trim_result is still written on the sixth edge as if the
search had been complete.

Electrical characteristics
--------------------------

The table gives every row of the specification, with the project's own rows, over the corners above
and, for the offset rows, over 20 mismatch samples (10 for the drift). Min and Max are the least and
greatest values of the row over its corners, supply points and samples. Typ is the value at tt. Where
the tt corner has several points (both supply ends or mismatch samples), Typ is their mean and is
marked so, and for trim_range it is the mean untrimmed offset at tt. The limit is the specification's,
and a stretch row is printed but gates nothing. The last three rows are the ramp rows again, from
signoff/pumob_ramp.toml over 20 mismatch samples at each of sf and ss at -40 C and 3.6 V, which hold
no tt corner.

Every bench of the sign-off run simulates the capacitance-only Magic extraction of pumob_core, with the
fingers of each device merged into one instance and the shorted dummies left out, and the other blocks
from their SPICE schematics. The View column says so as extracted pumob_core. Every capacitance of the
extraction is kept, and the kit scales each device's mismatch with its whole w times l, so the merged
netlist has the statistics of the drawn fingers. signoff's
own table prints these rows as on the schematic, while each run's netlist holds the extraction.

The noise figures are a .noise estimate at 100 kHz on that netlist, with the mux and the trim DAC
included and the bench's source resistors noiseless. ngspice has no periodic noise analysis and its
devices are silent in transient, so no noise figure here comes from a switching or transient run.

.. include:: datasheet_results.rst

The pad_released figures are below what the run resolves. The few pA printed are the shunt leakage
of the bench's own relay nodes, not current drawn by the macro.

The noise_stretch row is met at every corner and at codes 000000, 100000 and 111111. The 2:1 steering
mirrors multiply the sense pair's noise into the output a quarter as much as the published 8:1 (see
OTA design).

The same CI run printed the figures below at tt, with their range over the four corners.

.. list-table::
   :header-rows: 1
   :widths: 40 14 26 20

   * - Figure
     - tt
     - Range over corners
     - Bench
   * - Supply current in trim mode, both supplies
     - 203.5 uA
     - 149.6 (ss_cold) to 283.7 uA (ff_hot)
     - supply
   * - Supply current while disabled, both supplies
     - 0.145 uA
     - 0.089 (ss_hot) to 0.330 uA (ff_hot)
     - supply
   * - Supply current with vdd_logic removed, settled, normal and trim mode
     - 0.0051 and 0.0049 uA
     - worst 0.028 uA (ff_hot)
     - supply
   * - Time sw_pad stays closed from the start of a 1 us fall of vdd_logic, normal mode
     - 613 ns
     - 486 (ss_cold) to 740 ns (ff_hot)
     - supply
   * - Time sw_pad's gate is on while disabled and in trim mode
     - 0 ns
     - 0 ns at every corner
     - supply
   * - Current from in3 at 1.8 V through 1 kohm while vdd is off
     - 801 uA
     - 746 (ss_cold) to 905 uA (ff_hot)
     - startup
   * - Trim DAC step (bit 0), at the follower's input
     - 0.807 mV
     - 0.640 (ss_cold) to 1.039 mV (ff_hot)
     - dac
   * - Phase margin with sw_pad open and with sw_pad closed onto a bare pad
     - 61.6 and 62.2 deg
     - worst 59.2 deg (ff_hot, sw_pad open)
     - loop
   * - Unity-gain frequency with sw_pad open
     - 14.3 MHz
     - 11.5 (ss_hot) to 16.6 MHz (ff_hot)
     - loop
   * - Pad wait, sw_fb closing to sw_pad starting to close
     - 594 ns
     - 340 (ff_hot) to 950 ns (ss_cold)
     - function
   * - Excursion of out past the input's settled level during the pad wait
     - 41 mV
     - 32 (ss_cold) to 47 mV (ff_hot)
     - function
   * - Pad undershoot when trim mode ends
     - 6.5 mV
     - 4.0 (ss_hot) to 6.9 mV (ss_cold)
     - function
   * - Kick at a channel behind 100 kohm with 1 pF on it, when the mux closes onto it from a channel
       0.5 V away
     - 206 mV
     - 200 (ss_hot) to 206 mV (tt)
     - function
   * - Tracking error of channels 0 to 3 after trim
     - 0.18, 0.24, 0.30, 0.34 mV
     - worst 0.47 mV (ss_hot)
     - function

The kick comes from the charge that the mux's common node holds from the previous channel, so it
grows with the step between the two channels and approaches the whole step on a node with little
capacitance of its own. If you monitor a high-impedance node, such as a divider tap, allow it to
recover after each change of sel.

Plots
-----

.. figure:: plots/loop_gain.png

   Loop gain and phase of the follower with the pad load, at codes 000000, 100000 and 111111 and
   inputs of 0.5, 1.2 and 1.8 V, from the probe's voltage and current runs combined. Loop bench at tt,
   CI run on a clean clone of 980c436, 2026-12-26.

.. figure:: plots/loop_gain_open.png

   Loop gain and phase of the follower with sw_pad open and with sw_pad closed onto a bare pad, at the
   same codes and inputs, from the probe's voltage and current runs combined. Loop bench at tt, CI run
   on a clean clone of 980c436, 2026-12-26.

.. figure:: plots/noise_spectrum.png

   Input-referred noise of the follower (.noise estimate) from 1 kHz to 10 MHz at code 100000 and
   1.2 V in. Noise bench at tt, CI run on a clean clone of 980c436, 2026-12-26.

.. figure:: plots/trim_offsets.png

   Untrimmed offset at code 100000 and signed offset after the search, for each of the 20 mismatch
   samples at tt, ss_hot and ff_hot, each at 3.0 and 3.6 V and 27 C. Trim bench, CI run on a clean clone of 980c436, 2026-12-26.

.. figure:: pumob_core_layout.png

   The drawn core (pumob_core), from the GDS that ``make layout`` builds.

OTA design
----------

The OTA starts from the current-controlled recycling folded cascode of "Improved Recycle Folded Cascode
OTA with Current Control Circuit" (N. Mukahar and S. A. Che Kar), Section II and Fig. 3. The recycling
factor K = 3 of the cross mirrors is the one published in "The Recycling Folded Cascode: A General
Enhancement of the Folded Cascode Amplifier" (R. S. Assaad and J. Silva-Martinez). The published design
(Section III) uses 100 nm channels throughout, about 200 mV of overdrive on every device, a 100 uA tail
on a 1 V supply, 8:1 steering mirrors and a 5 pF load, and Table I of that paper gives 57.96 dB of DC
gain, 231.7 MHz of unity-gain bandwidth and 40 degrees of phase margin. PUMOB keeps the topology and
K = 3, lowers the steering ratio to 2:1, and resizes every device for the sg13_hv devices, the 3.0 V
minimum supply, flicker noise at 100 kHz, the pad load and stability without it. The sizes below are
those of the netlist, the currents those of the operating point at tt, and the figures those of the CI
run on a clean clone of 980c436 unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 18 26 38

   * - Devices
     - Published
     - PUMOB
     - Reason
   * - Cross mirrors xm3a:xm3b, xm4a:xm4b
     - K = 3 (recycling folded cascode paper)
     - K = 3 kept, 60/1 um against 20/1 um
     - The diode carries 10 uA (20 uA of the half-pair less the 10 uA steering sink) and the folding side
       about 27 uA. l = 1 um keeps each diode node near 0.25 pF, a pole above 60 MHz, and 0.5 uA per
       square keeps the sink's saturation voltage near 0.15 V.
   * - Steering mirrors xm7a:xm7b, xm8a:xm8b
     - C:D = 8:1 (Section III), 100 nm
     - 2:1, 16/4 um against 8/4 um, 5 uA per diode
     - For the same steered current the steering path's transconductance depends on the product of
       ratio and sense current, while the noise power that the mirror multiplies into the folding node
       grows with the ratio. With 8:1 at 1 uA per side the buffer's noise at 100 kHz reached
       27.8 nV/rtHz at ss_hot (CI run on a clean clone of b03c658) against the stretch limit of 25, most of it from the sense pair and
       the steering diodes. 2:1 at 5 uA, with the larger tail, gives 21.9 nV/rtHz at worst (ss_hot). The
       diode's pole also moves far above the crossover: the transconductance is 1.09 mS at 10 kHz and
       1.06 mS at 6 MHz, where the 8:1 mirror gave 0.98 and 0.74 mS (loop bench, tt).
   * - Input half-pairs xm1a, xm1b, xm2a, xm2b
     - 100 nm, about 200 mV overdrive
     - 80/1 um each, 20 uA, near weak inversion
     - 80 um² of gate keeps the PMOS flicker noise near 3 nV/rtHz, and weak inversion gives the most
       transconductance per current. Each pair sits in its own n-well tied to the tail, so an input at
       1.8 V needs no body-effect headroom on a 3.0 V supply.
   * - Sense pair xm9, xm10 and its tail
     - 100 nm
     - 40/4 um, 5 uA per side, tail 40/2 um
     - The mirrors and K = 3 multiply the sense pair's flicker noise by 6 into the output, so each device
       has 160 um² of gate. It shares the input pairs' well.
   * - Tail xm_tail
     - 100 uA
     - 320/2 um, 80 uA (16 bias units)
     - The compensation capacitance adds to the pad load, so the transconductance is raised by about
       1.26 times over the landed 60 uA tail. A saturation voltage of 0.15 V leaves room for inputs at
       1.8 V on a 3.0 V supply.
   * - NMOS cascodes xm5p, xm5n
     - about 200 mV overdrive
     - 96/1 um, about 26 uA, weak inversion
     - Biased from a replica of the cascode whose lift of 42 kohm sets the folding nodes near 0.2 V at
       tt, so that the cascode keeps 0.072 V above saturation at 0.5 V output at ff_hot.
   * - PMOS output mirror xm6p, xm6n and cascodes xm7p, xm7n
     - about 200 mV overdrive
     - mirror 22/1 um in strong inversion, cascodes 96/1 um
     - A low-voltage cascoded mirror with 0.5 V across the mirror from the bias replica, so that the
       output reaches 1.8 V.
   * - Folding nodes fold_p, fold_n
     - no trim
     - trim DAC and a standing sink of 36 uA at each node, 144/2 um
     - The sinks carry the DAC's common-mode current plus margin, so that no folding branch empties at
       codes 000000 and 111111. They run at 0.5 uA per square, as the unit NMOS reference, so that they
       keep their saturation voltage below the folding nodes with the cascode's margin.
   * - Load and compensation
     - 5 pF
     - 9.6 pF MIM on out through a 30/60 um transmission gate, and 20 pF behind 50 ohm
     - With out unloaded the crossover sits near 14 MHz at tt, and the follower keeps at least 59.2
       degrees of phase margin with sw_pad open or the pad bare at every corner.
       With the board it reaches 5.39 MHz with 79.1 degrees at tt, and at least 4.50 MHz (ss_hot). The
       gate opens in trim mode, so that the open-loop decision is as fast as without the capacitance.
       Its resistance, under 250 ohm, puts a zero far above the crossover.

Model agreement
---------------

The real-number SystemVerilog model (model/pumob.sv) describes the follower as a transconductor with
its measured small-signal transconductance, output resistance and output capacitance, limited by
tanh to its measured source and sink currents. Part of its current (A_FAST) reaches the output at
once and the rest through the mirror doublet (TAU_D), and all of it passes the non-dominant pole
(TAU2). The output drives sw_pad and the pad load. In trim mode its output capacitance is the smaller
COUT_TRIM, with the compensation switched out, and the held charge returns to out when trim mode ends.
The offset at code 100000, the average DAC step, the half-step cell, the Schmitt trips and vcm
complete the trim loop.

The model bench takes every parameter from block runs at the same corner, on the extracted core. The
follower is closed at DC for the offsets, the OTA's output is held for the transconductance and the
output admittance in normal and in trim mode, sw_pad carries 100 uA, and the Schmitt inverter's input is swept both ways. The
transconductance is fitted from 1 kHz to three times the loop's crossover. The bench then runs the
settle bench's step on the transistors and on the model, and compares the worse of the rising and
falling 0.1 % settling times.

The model bench also closes the model's own trim loop, at the nominal offset and at five input
offsets injected across the trim range. Each injected offset is placed in the middle of a DAC step,
from the corner's own offset, step and half step, so that a wrong step or a lost half step moves the
code. The model runs in Icarus with pumob_ctrl and the tester's sequence, with its offset moved
between searches. On the transistors, in trim mode with the half-step cell on, a DC sweep over all 64
codes finds the input offset at which each code's output crosses each Schmitt trip. The same six-bit
search, each bit kept or cleared as the trip in force decides, is then replayed on that table for
every offset. This is the operating-point search with the offset in series with the input, since the
OTA sees only the sum of the two, and it costs one sweep in place of six operating points an offset.
The codes may differ by at most one (row model_trim_code), and only where the transistors' search
ends within a tenth of a step of a decision (row model_trim_off_decision).
The model's unity-gain frequency is the frequency where its transconductance, with the mirror doublet
and the second pole, times the impedance of its output node with sw_pad and the pad load falls to one
(row model_ugf, at least 4 MHz). The planted fault of a doubled bias diode is judged on that row.

.. include:: datasheet_model.rst

.. figure:: plots/model_step.png

   Pad voltage for the settle bench's rising step on the transistors and on the model. Model bench at
   tt, CI run on a clean clone of 980c436, 2026-12-26.

Control logic verification
--------------------------

The search logic (rtl/pumob_ctrl.sv) is checked in Icarus by a self-checking testbench around the
buffer model, and by a reset test. The testbench drives the tester's sequence at 20 kHz with trim_mode
raised half a period before the first rising edge, and computes each expected code from its offset
with the rounding rule of the half-step cell. Every offset is kept at least 0.05 step from a decision
threshold, where the Schmitt inverter's hysteresis would make the decision depend on the trial before.
The model's parameters in this testbench come from block runs at tt that its own command makes on
the extracted core, the same runs as the model bench's, so the step, the half step and the Schmitt
trips are never typed in.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - What is checked
   * - Disabled
     - dac 000000, ch_en, trim and enable low, trim_result 100000, and clock edges change nothing
   * - Normal mode decode
     - ch_en is the one-hot of sel, trim low, enable high, and dac equals trim_code
   * - Every code
     - 64 full searches, each 0.3 step off a code's centre on alternating sides: the trial on dac
       around every edge, trim_result unchanged until the sixth edge and then the expected code, and
       normal mode after the release
   * - Rounding
     - offsets of plus and minus 0.1, 0.3, 0.6 and 0.9 step around mid-scale give 100000, 011111 or
       100001 as the rule says
   * - Range edges
     - offsets at the DAC's reach each way give 000000 and 111111, and offsets beyond it (up to 45
       steps) saturate there
   * - Edges after the sixth
     - four more edges with trim_mode high and cmp moved change neither dac nor trim_result
   * - trim_mode low before edge 1 to 6
     - trim_result keeps the last complete result, dac returns to trim_code, and the next search
       starts at 100000
   * - en low before edge 1 to 6
     - every output goes low and trim_result to 100000 at once, and stays so while the clock runs
   * - Stopped clock
     - with the clock stopped low after edge 3 or high after edge 5, dac holds the partial code and
       trim_result is not written. With trim_mode still high the search resumes when the clock
       restarts and writes its code on the sixth edge
   * - Stopped clock, then trim_mode low
     - trim_result keeps the previous result, also after the clock restarts
   * - Incomplete search
     - a search cut after five edges leaves the earlier result in trim_result

The reset test starts with every input of pumob_ctrl unknown, the clock included, then takes en low
with the other inputs still unknown, and counts the output bits that stay unknown.

The logic also goes through the kit's stock OpenROAD flow on sg13g2_stdcell (flow/, ``make flow``),
with a 50 us clock, the tester's inputs half a period before the rising edge, and a 5 % derate. It is
timed after routing with one corner's Liberty at a time (slow 1.08 V and 125 C, fast 1.32 V and
-40 C). The worst slack is a hold check on the shift from trial[4] to trial[3]. Setup slack is about
12.5 us at both corners.

.. include:: datasheet_logic.rst
