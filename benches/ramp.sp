* PUMOB logic supply ramp of the detector and the level shifters

.param vdd=3.3 vdd_logic=1.2

* ramp timing
* 10.8 mV/us is 0 to 1.08 V in 100 us. vdd_logic rises at that rate from 0.55 V, below every rising
* trip, and parks 3 us at two levels among the detector's rising trips and at two between them and
* the 1.08 V minimum of vdd_logic. Elsewhere it moves four times faster, and it falls to zero at the
* faster rate, which crosses the narrow band above the falling trip in well under a microsecond.
.param rate=10.8k fast=43.2k park=3u start=2u hold=3u rest=5u
.param slow=0.55 p1=0.65 p2=0.75 p3=0.85 p4=0.95
.param t0={start+slow/fast} t1={t0+(p1-slow)/rate} t2={t1+park+(p2-p1)/rate}
.param t3={t2+park+(p3-p2)/rate} t4={t3+park+(p4-p3)/rate}
.param top={t4+park+(vdd_logic-p4)/fast} fall={top+hold} gone={fall+vdd_logic/fast}
.csparam stop={gone+rest}

* supplies
vdd vdd 0 {vdd}
vddl vdd_logic 0 pwl(0 0 {start} 0 {t0} {slow}
+ {t1} {p1} {t1+park} {p1} {t2} {p2} {t2+park} {p2} {t3} {p3} {t3+park} {p3}
+ {t4} {p4} {t4+park} {p4} {top} {vdd_logic} {fall} {vdd_logic} {gone} 0)

* logic levels
* trim mode at code 111111, so en, trim and d0 to d5 are high and the channels low
xb_ch0 l_ch0 0 vdd_logic 0 sg13g2_buf_1
xb_ch1 l_ch1 0 vdd_logic 0 sg13g2_buf_1
xb_ch2 l_ch2 0 vdd_logic 0 sg13g2_buf_1
xb_ch3 l_ch3 0 vdd_logic 0 sg13g2_buf_1
xb_trim l_trim vdd_logic vdd_logic 0 sg13g2_buf_1
xb_en l_en vdd_logic vdd_logic 0 sg13g2_buf_1
xb_d0 l_d0 vdd_logic vdd_logic 0 sg13g2_buf_1
xb_d1 l_d1 vdd_logic vdd_logic 0 sg13g2_buf_1
xb_d2 l_d2 vdd_logic vdd_logic 0 sg13g2_buf_1
xb_d3 l_d3 vdd_logic vdd_logic 0 sg13g2_buf_1
xb_d4 l_d4 vdd_logic vdd_logic 0 sg13g2_buf_1
xb_d5 l_d5 vdd_logic vdd_logic 0 sg13g2_buf_1

* input routes from the logic block, about 100 um each
* Without them 1 of 40 mismatch runs at -40 C and 3.6 V stopped with a too-small timestep on a
* buffer held at 0 as the detector tripped.
c_l_ch0 l_ch0 0 10f
c_l_ch1 l_ch1 0 10f
c_l_ch2 l_ch2 0 10f
c_l_ch3 l_ch3 0 10f
c_l_trim l_trim 0 10f
c_l_en l_en 0 10f
c_l_d0 l_d0 0 10f
c_l_d1 l_d1 0 10f
c_l_d2 l_d2 0 10f
c_l_d3 l_d3 0 10f
c_l_d4 l_d4 0 10f
c_l_d5 l_d5 0 10f

* level shifters, wired as in pumob_analog
xl_ch0 vdd vdd_logic 0 l_ch0 logic_ok ch0 ch0_b pumob_level_up
xl_ch1 vdd vdd_logic 0 l_ch1 logic_ok ch1 ch1_b pumob_level_up
xl_ch2 vdd vdd_logic 0 l_ch2 logic_ok ch2 ch2_b pumob_level_up
xl_ch3 vdd vdd_logic 0 l_ch3 logic_ok ch3 ch3_b pumob_level_up
xl_trim vdd vdd_logic 0 l_trim logic_ok trim trim_b pumob_level_up
xl_en vdd vdd_logic 0 l_en logic_ok en en_b pumob_level_up
xl_d0 vdd vdd_logic 0 l_d0 logic_ok d0 d0_b pumob_level_up
xl_d1 vdd vdd_logic 0 l_d1 logic_ok d1 d1_b pumob_level_up
xl_d2 vdd vdd_logic 0 l_d2 logic_ok d2 d2_b pumob_level_up
xl_d3 vdd vdd_logic 0 l_d3 logic_ok d3 d3_b pumob_level_up
xl_d4 vdd vdd_logic 0 l_d4 logic_ok d4 d4_b pumob_level_up
xl_d5 vdd vdd_logic 0 l_d5 logic_ok d5 d5_b pumob_level_up

* detector and its reset line, about 300 um across the macro
xok vdd 0 vdd_logic logic_ok pumob_logic_ok
c_ok logic_ok 0 30f

* next-stage loads
* Plain capacitors stand in for the blocks that each line drives, as in the project's other benches:
* the macro's wire load on the line plus the gate area it drives at about 5 fF/um2 (7 nm hv oxide).
.param cgate=5f
* pumob_mux delay inverter and gate NAND, 3.4 um2 each
c_ch0 ch0 0 {3.4*cgate}
c_ch1 ch1 0 {3.4*cgate}
c_ch2 ch2 0 {3.4*cgate}
c_ch3 ch3 0 {3.4*cgate}
* pumob_switches mode decode 2.95 um2 and the pumob_schmitt enable 1.9 um2
c_trim trim 0 {20f+4.85*cgate}
* pumob_bias trim common mode switch 2 um2 and the half-step cell of the trim DAC 0.5 um2
c_trim_b trim_b 0 {20f+2.5*cgate}
* pumob_bias power-down 2 um2 and the pumob_switches mode decode 3.4 um2
c_en en 0 {20f+5.4*cgate}
* pumob_bias start-up pull-up (0.5u/80u, 40 um2) and four power-down devices 2 um2
c_en_b en_b 0 {20f+42*cgate}
* trim DAC steering gates, 0.5 um2 for bits 0 to 2, then doubling
c_d0 d0 0 {0.5*cgate}
c_d1 d1 0 {0.5*cgate}
c_d2 d2 0 {0.5*cgate}
c_d3 d3 0 {1*cgate}
c_d4 d4 0 {2*cgate}
c_d5 d5 0 {4*cgate}
c_d0_b d0_b 0 {0.5*cgate}
c_d1_b d1_b 0 {0.5*cgate}
c_d2_b d2_b 0 {0.5*cgate}
c_d3_b d3_b 0 {1*cgate}
c_d4_b d4_b 0 {2*cgate}
c_d5_b d5_b 0 {4*cgate}
* ch0_b to ch3_b drive nothing in the macro

.save v(vdd) v(vdd_logic) v(logic_ok) vdd#branch
+ v(ch0) v(ch1) v(ch2) v(ch3) v(trim) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(ch0_b) v(ch1_b) v(ch2_b) v(ch3_b) v(trim_b) v(en_b) v(d0_b) v(d1_b) v(d2_b) v(d3_b) v(d4_b) v(d5_b)

* charge tolerance
* With the configuration's 1e-16 C, 1 of 40 mismatch runs at ss, -40 C, 3.6 V stopped with a
* too-small timestep on a kit buffer's inner node as the shifters flipped at the release. 1e-15 C, as
* in the trim run, let it through.
.options chgtol=1e-15

* step guard over the falling trips
* Put a breakpoint every 20 ns from 0.80 to 0.45 V of the fall, which holds every falling trip
* from 0.48 V (ff, hot, low supply) to 0.73 V (ss, -40 C, 3.6 V). Just above the trip a high
* shifter's latch holds either state, and with 50 ns steps alone Newton moved some latches over
* 20 to 60 ns before logic_ok fell, with up to 64 uA drawn. A zero-width pulse sets no breakpoints
* in ngspice, so this one has equal rise, width and fall.
.param band_hi=0.80 band_lo=0.45
.param t_band={fall+(vdd_logic-band_hi)/fast} n_band={ceil((band_hi-band_lo)/fast/80n)}
vguard guard 0 pulse(0 1 {t_band} 20n 20n 20n 80n {n_band})
rguard guard 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The steps are held to 50 ns, and to 20 ns over the falling trips by the step guard. With 200 ns,
* 2 of 40 mismatch runs at -40 C and 3.6 V stopped with a too-small timestep at a detector trip.
* With 100 ns, Newton put the latches of four high shifters in 2 of 20 runs at ss, -40 C, 3.6 V
* into their other stable state in one step, just above the falling trip.
tran 10n $&stop 0 50n
let idd = -vdd#branch
wrdata ramp.txt v(vdd) v(vdd_logic) v(logic_ok) idd
+ v(ch0) v(ch1) v(ch2) v(ch3) v(trim) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(ch0_b) v(ch1_b) v(ch2_b) v(ch3_b) v(trim_b) v(en_b) v(d0_b) v(d1_b) v(d2_b) v(d3_b) v(d4_b) v(d5_b)
rusage all
.endc
