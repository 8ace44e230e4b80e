* PUMOB trim sequence
.include spice/pumob_core.spice
.include spice/pumob_analog.spice
.include benches/ctrl_cosim.spice

.param vdd=3.3 vdd_logic=1.2 vin=1.2

* supplies
vdd vdd 0 {vdd}
* vdd_logic comes up after vdd, in the first microsecond, well before the tester's edges at 5 us
* and later.
* With both supplies up at time zero, gmin and source stepping fail on the twelve level shifters'
* latches beside the closed follower, and the 10 us transient operating point costs about 50 CPU s.
* With vdd_logic absent the detector holds every shifter reset and gmin stepping converges at once.
vddl vdd_logic 0 pwl(0 0 1u {vdd_logic})

* control logic and tester, trim sequence
xbench vdd_logic 0 0 clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0 cmp
+ ch_en3 ch_en2 ch_en1 ch_en0 trim enable dac5 dac4 dac3 dac2 dac1 dac0
+ tr5 tr4 tr3 tr2 tr1 tr0 pad_force ph3 ph2 ph1 ph0 pumob_ctrl_tester_cosim

* buffer
xdut vdd 0 vdd_logic in0 in1 in2 in3 pad cmp ch_en0 ch_en1 ch_en2 ch_en3 trim enable
+ dac0 dac1 dac2 dac3 dac4 dac5 pumob_analog

* comparator load
* cmp drives a kit gate input, as in the logic. Left bare, it can stop ngspice with a too-small
* timestep at ss_cold and ss_hot.
xcmp_load cmp_load cmp vdd_logic 0 sg13g2_buf_1

* inputs at the trim common mode
vsrc src 0 {vin}
rin0 src in0 1k
rin1 src in1 1k
rin2 src in2 1k
rin3 src in3 1k

* step guard
* Every tester edge after the first nanosecond falls on a multiple of 5 us. This source puts a
* breakpoint 10 or 20 ns before each one, so that the step onto the edge is short. The Icarus
* shim stops the run when ngspice rejects a step that ends on an edge (seen at ff_hot).
vguard guard 0 pulse(0 1 4.99u 10n 10n 4.98u 10u)
rguard guard 0 1meg

* pad and board
rpad pad padc 50
cpad padc 0 20p

* charge tolerance
* The configuration's 1e-16 C is there for the supply ramps of other benches, which this run has
* not. Here it makes ngspice take picosecond steps on femtofarad nodes at every switching event,
* and 1e-15 C takes a third less CPU time with the same figures to six digits. With 1e-14 C one
* mismatch sample at tt stopped with a too-small timestep after a search edge, and the trapezoidal
* method stopped in 13 of 109 runs.
.options chgtol=1e-15

.control
set num_threads=1
save v(vdd_logic) v(src) v(pad) v(xdut.vcm) v(tr5) v(tr4) v(tr3) v(tr2) v(tr1) v(tr0) v(ph3) v(ph2) v(ph1) v(ph0)

* run the sequence
* XSPICE lowers trtol to 1 for the whole circuit, which costs about 30 % more CPU time than 3.
* A trtol of 7 stopped the run with a too-small timestep at the mux closing delay after trim mode.
set xtrtol=3
tran 2u 420u 0 5u

* write the waveforms
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(vdd_logic) v(src) v(pad) v(xdut.vcm) v(tr5) v(tr4) v(tr3) v(tr2) v(tr1) v(tr0) v(ph3) v(ph2) v(ph1) v(ph0)
.endc

.end
