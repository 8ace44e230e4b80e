* PUMOB power-up and bias start-up
.include spice/pumob_core.spice
.include spice/pumob_analog.spice

.param vdd=3.3 vdd_logic=1.2 t_vdd=1u t_logic=11u ramp_logic=10u

* supply ramps from zero, 10 us for vdd
vdd vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd+10u} {vdd})
vddl vdd_logic 0 pwl(0 0 {t_logic} 0 {t_logic+ramp_logic} {vdd_logic})

* logic levels
* en, ch0 and d5 follow vdd_logic, so en is high through the whole ramp and the code is 100000
xb_en l_en vdd_logic vdd_logic 0 sg13g2_buf_1
xb_trim l_trim 0 vdd_logic 0 sg13g2_buf_1
xb_ch0 l_ch0 vdd_logic vdd_logic 0 sg13g2_buf_1
xb_ch1 l_ch1 0 vdd_logic 0 sg13g2_buf_1
xb_ch2 l_ch2 0 vdd_logic 0 sg13g2_buf_1
xb_ch3 l_ch3 0 vdd_logic 0 sg13g2_buf_1
xb_d0 l_d0 0 vdd_logic 0 sg13g2_buf_1
xb_d1 l_d1 0 vdd_logic 0 sg13g2_buf_1
xb_d2 l_d2 0 vdd_logic 0 sg13g2_buf_1
xb_d3 l_d3 0 vdd_logic 0 sg13g2_buf_1
xb_d4 l_d4 0 vdd_logic 0 sg13g2_buf_1
xb_d5 l_d5 vdd_logic vdd_logic 0 sg13g2_buf_1

* buffer
xdut vdd 0 vdd_logic in0 in1 in2 in3 pad cmp l_ch0 l_ch1 l_ch2 l_ch3 l_trim l_en
+ l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 pumob_analog

* comparator load, one logic input
xb_cmp cmp_load cmp vdd_logic 0 sg13g2_buf_1

* inputs through 1 kohm, channel 0 at 1.2 V
* The sources are up before vdd, so in3 at 1.8 V shows the current that an input draws with vdd off.
vin0 src0 0 1.2
vin1 src1 0 0.9
vin2 src2 0 1.4
vin3 src3 0 1.8
rin0 src0 in0 1k
rin1 src1 in1 1k
rin2 src2 in2 1k
rin3 src3 in3 1k

* pad
rpad pad padc 50
cpad padc 0 20p

.save v(vdd) v(vdd_logic) vdd#branch vin3#branch v(pad) v(in0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vdd first
* vdd_logic stays at zero for 7 us after vdd is up, where the macro's current with vdd_logic absent is
* read.
alterparam t_vdd = 1e-6
alterparam t_logic = 18e-6
reset
tran 10n 80u 0 20n
let idd = -vdd#branch
wrdata startup_vdd_first.txt v(vdd) v(vdd_logic) idd v(pad) v(in0)
destroy all

* vdd_logic first
alterparam t_vdd = 11e-6
alterparam t_logic = 1e-6
reset
tran 10n 80u 0 20n
let idd = -vdd#branch
wrdata startup_logic_first.txt v(vdd) v(vdd_logic) idd v(pad) v(in0)

* draw from in3 with vdd still off
meas tran in3_off avg vin3#branch from=5u to=10u
let in3_off_ua = -in3_off*1e6
print in3_off_ua
destroy all
.endc
