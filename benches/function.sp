* PUMOB function sequence
.include spice/pumob_core.spice
.include spice/pumob_analog.spice
.include benches/ctrl_cosim.spice

.param vdd=3.3 vdd_logic=1.2

* supplies, ramped from zero
vdd vdd 0 pwl(0 0 5u {vdd})
vddl vdd_logic 0 pwl(0 0 5u {vdd_logic})

* control logic and tester, function sequence
* The tester reads its sequence pin at 1 ns, before vdd_logic is up, so the pin has its own source.
vfunction function_run 0 {vdd_logic}
xbench vdd_logic 0 function_run clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0 cmp
+ ch_en3 ch_en2 ch_en1 ch_en0 trim enable dac5 dac4 dac3 dac2 dac1 dac0
+ tr5 tr4 tr3 tr2 tr1 tr0 pad_force ph3 ph2 ph1 ph0 pumob_ctrl_tester_cosim

* buffer
xdut vdd 0 vdd_logic in0 in1 in2 in3 pad cmp ch_en0 ch_en1 ch_en2 ch_en3 trim enable
+ dac0 dac1 dac2 dac3 dac4 dac5 pumob_analog

* comparator load
* cmp drives a kit gate input, as in the logic. Left bare, it floats during the supply ramp and
* stops ngspice with a too-small timestep at ss_cold.
xcmp_load cmp_load cmp vdd_logic 0 sg13g2_buf_1

* monitored nodes
* The sources rise with vdd, so that no input forward-biases the mux wells before the supply is up.
vsrc0 src0 0 pwl(0 0 5u 0.5)
vsrc1 src1 0 pwl(0 0 5u 0.9)
vsrc2 src2 0 pwl(0 0 5u 1.4)
vsrc3 src3 0 pwl(0 0 5u 1.8)
rin0 src0 in0 1k
rin1 src1 in1 1k
rin3 src3 in3 1k

* divider tap on channel 2
rin2 src2 in2 100k
ctap in2 0 1p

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
* The configuration's 1e-16 C makes ngspice take picosecond steps on femtofarad nodes at every
* switching event. The run starts from zero supplies with the inputs and the pad at zero, and
* passes its ramp at every corner with the default 1e-14 C.
.options chgtol=1e-14

* tester relay onto the pad
* While the macro is disabled and in trim mode the tester drives the pad through 10 kohm from a level
* away from the follower's outputs, to show that the pad is released.
vforce force_src 0 pwl(0 0 5u 1.5)
rforce force_src force_mid 10k
sforce force_mid pad pad_force 0 relay
.model relay sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save v(vdd) v(vdd_logic) v(src0) v(src1) v(src2) v(src3) v(in2) v(pad) v(force_src) v(force_mid)
+ v(tr5) v(tr4) v(tr3) v(tr2) v(tr1) v(tr0) v(ph3) v(ph2) v(ph1) v(ph0)
+ v(xdut.xmux.g0) v(xdut.xmux.g1) v(xdut.xmux.g2) v(xdut.xmux.g3)
+ v(xdut.xsw.g_fb) v(xdut.xsw.g_cm_p) v(xdut.xsw.g_cm_n) v(xdut.xsw.g_pad) v(xdut.out) v(xdut.inp)

* run the sequence
* trtol stays at the 1 that XSPICE sets. With 3 the supply ramp stopped with a too-small timestep at ss_cold.
tran 2u 507u 0 5u

* write the waveforms
set wr_singlescale
set wr_vecnames
wrdata function.txt v(vdd) v(vdd_logic) v(src0) v(src1) v(src2) v(src3) v(in2) v(pad) v(force_src) v(force_mid)
+ v(tr5) v(tr4) v(tr3) v(tr2) v(tr1) v(tr0) v(ph3) v(ph2) v(ph1) v(ph0)
+ v(xdut.xmux.g0) v(xdut.xmux.g1) v(xdut.xmux.g2) v(xdut.xmux.g3)
+ v(xdut.xsw.g_fb) v(xdut.xsw.g_cm_p) v(xdut.xsw.g_cm_n) v(xdut.xsw.g_pad) v(xdut.out) v(xdut.inp)
.endc

.end
