* PUMOB supply current
.include spice/pumob_core.spice
.include spice/pumob_analog.spice

.param vdd=3.3 vdd_logic=1.2

* supplies
* vdd_logic comes up after vdd in the first microsecond, and is removed with vdd up, in normal
* mode at 12 us and in trim mode at 48 us. With both supplies up at time zero, gmin and source
* stepping fail on the twelve level shifters' latches beside the closed follower, and the 10 us
* transient operating point costs about 50 CPU s. With vdd_logic absent the detector holds every
* shifter reset and gmin stepping converges at once.
vdd vdd 0 {vdd}
* Each later 1 us ramp has a point every 50 ns to keep the time step short. With 100 ns steps
* ngspice stopped with a too-small timestep in the kit buffers during the fall at tt. The first rise
* passed without them at every corner.
vddl vdd_logic 0 pwl(0 0 1u {vdd_logic} 12u {vdd_logic}
+ 12.05u {0.95*vdd_logic} 12.10u {0.90*vdd_logic} 12.15u {0.85*vdd_logic} 12.20u {0.80*vdd_logic} 12.25u {0.75*vdd_logic}
+ 12.30u {0.70*vdd_logic} 12.35u {0.65*vdd_logic} 12.40u {0.60*vdd_logic} 12.45u {0.55*vdd_logic} 12.50u {0.50*vdd_logic}
+ 12.55u {0.45*vdd_logic} 12.60u {0.40*vdd_logic} 12.65u {0.35*vdd_logic} 12.70u {0.30*vdd_logic} 12.75u {0.25*vdd_logic}
+ 12.80u {0.20*vdd_logic} 12.85u {0.15*vdd_logic} 12.90u {0.10*vdd_logic} 12.95u {0.05*vdd_logic} 13u 0
+ 24u 0
+ 24.05u {0.05*vdd_logic} 24.10u {0.10*vdd_logic} 24.15u {0.15*vdd_logic} 24.20u {0.20*vdd_logic} 24.25u {0.25*vdd_logic}
+ 24.30u {0.30*vdd_logic} 24.35u {0.35*vdd_logic} 24.40u {0.40*vdd_logic} 24.45u {0.45*vdd_logic} 24.50u {0.50*vdd_logic}
+ 24.55u {0.55*vdd_logic} 24.60u {0.60*vdd_logic} 24.65u {0.65*vdd_logic} 24.70u {0.70*vdd_logic} 24.75u {0.75*vdd_logic}
+ 24.80u {0.80*vdd_logic} 24.85u {0.85*vdd_logic} 24.90u {0.90*vdd_logic} 24.95u {0.95*vdd_logic} 25u {vdd_logic}
+ 48u {vdd_logic}
+ 48.05u {0.95*vdd_logic} 48.10u {0.90*vdd_logic} 48.15u {0.85*vdd_logic} 48.20u {0.80*vdd_logic} 48.25u {0.75*vdd_logic}
+ 48.30u {0.70*vdd_logic} 48.35u {0.65*vdd_logic} 48.40u {0.60*vdd_logic} 48.45u {0.55*vdd_logic} 48.50u {0.50*vdd_logic}
+ 48.55u {0.45*vdd_logic} 48.60u {0.40*vdd_logic} 48.65u {0.35*vdd_logic} 48.70u {0.30*vdd_logic} 48.75u {0.25*vdd_logic}
+ 48.80u {0.20*vdd_logic} 48.85u {0.15*vdd_logic} 48.90u {0.10*vdd_logic} 48.95u {0.05*vdd_logic} 49u 0)

* logic levels
* normal mode on channel 0 with code 100000 until vdd_logic is lost, disabled after its return, then
* trim mode from 36 us with code 111111, which drives the open-loop output high
v_normal a_normal 0 pwl(0 {vdd_logic} 12u {vdd_logic} 13u 0)
v_trim a_trim 0 pwl(0 0 36u 0 36.01u {vdd_logic} 48u {vdd_logic} 49u 0)
v_enable a_enable 0 pwl(0 {vdd_logic} 12u {vdd_logic} 13u 0 36u 0 36.01u {vdd_logic} 48u {vdd_logic} 49u 0)

* kit buffers into the level shifters
xb_en l_en a_enable vdd_logic 0 sg13g2_buf_1
xb_trim l_trim a_trim vdd_logic 0 sg13g2_buf_1
xb_ch0 l_ch0 a_normal vdd_logic 0 sg13g2_buf_1
xb_ch1 l_ch1 0 vdd_logic 0 sg13g2_buf_1
xb_ch2 l_ch2 0 vdd_logic 0 sg13g2_buf_1
xb_ch3 l_ch3 0 vdd_logic 0 sg13g2_buf_1
xb_d0 l_d0 a_trim vdd_logic 0 sg13g2_buf_1
xb_d1 l_d1 a_trim vdd_logic 0 sg13g2_buf_1
xb_d2 l_d2 a_trim vdd_logic 0 sg13g2_buf_1
xb_d3 l_d3 a_trim vdd_logic 0 sg13g2_buf_1
xb_d4 l_d4 a_trim vdd_logic 0 sg13g2_buf_1
xb_d5 l_d5 a_enable vdd_logic 0 sg13g2_buf_1

* buffer
xdut vdd 0 vdd_logic in0 in1 in2 in3 pad cmp l_ch0 l_ch1 l_ch2 l_ch3 l_trim l_en
+ l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 pumob_analog

* comparator load, one logic input
xb_cmp cmp_load cmp vdd_logic 0 sg13g2_buf_1

* inputs through 1 kohm
vin0 src0 0 0.5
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

.save vdd#branch vddl#branch v(vdd) v(pad) v(xdut.out) v(xdut.xsw.g_pad)
.save v(xdut.ch0) v(xdut.ch1) v(xdut.ch2) v(xdut.ch3) v(xdut.trim) v(xdut.en)
.save v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)

.control
set num_threads=1

* The steps are held to 50 ns. With 200 ns the runs with a planted fault stopped with a too-small
* timestep at ss_cold as en and trim rose together at 36 us.
tran 10n 60u 0 50n

* average over the last 4 us of each phase, both supplies
let idd = -(vdd#branch + vddl#branch)
meas tran idd_normal avg idd from=8u to=12u
meas tran idd_lost_normal avg idd from=20u to=24u
meas tran idd_off avg idd from=32u to=36u
meas tran idd_trim avg idd from=44u to=48u
meas tran idd_lost_trim avg idd from=56u to=60u
meas tran idd_normal_pp pp idd from=8u to=12u
meas tran pad_normal find v(pad) at=12u
meas tran out_trim find v(xdut.out) at=48u

* time with sw_pad closed, from the start of each phase
* The fall of vdd_logic starts each lost phase, so sw_pad is still closed at the start of the one
* in normal mode and must open before vdd_logic has gone.
let pad_closed = v(xdut.xsw.g_pad) gt (v(vdd)/2)
meas tran pad_on_lost_normal integ pad_closed from=12u to=24u
meas tran pad_on_off integ pad_closed from=24u to=36u
meas tran pad_on_trim integ pad_closed from=36u to=48u
meas tran pad_on_lost_trim integ pad_closed from=48u to=60u

* highest shifter output at the end of each lost phase
* Every one of the twelve must be reset, since a channel or DAC shifter left high keeps a mux gate
* or a DAC bit on while en alone turns the bias off.
let lost_out_normal = 0
let lost_out_trim = 0
* A failed measure in this loop would keep the last value, so each starts far above any rail.
foreach line ch0 ch1 ch2 ch3 trim en d0 d1 d2 d3 d4 d5
  let level_normal = 1e3
  let level_trim = 1e3
  meas tran level_normal find v(xdut.$line) at=24u
  meas tran level_trim find v(xdut.$line) at=60u
  if level_normal > lost_out_normal
    let lost_out_normal = level_normal
  end
  if level_trim > lost_out_trim
    let lost_out_trim = level_trim
  end
end

* figures
let idd_ua = idd_normal*1e6
let idd_trim_ua = idd_trim*1e6
let idd_off_ua = idd_off*1e6
let idd_normal_pp_ua = idd_normal_pp*1e6
let idd_lost_normal_ua = idd_lost_normal*1e6
let idd_lost_trim_ua = idd_lost_trim*1e6
let pad_on_lost_normal_ns = pad_on_lost_normal*1e9
let pad_on_lost_trim_ns = pad_on_lost_trim*1e9
let pad_on_off_ns = pad_on_off*1e9
let pad_on_trim_ns = pad_on_trim*1e9
print idd_ua idd_trim_ua idd_off_ua idd_normal_pp_ua out_trim
print idd_lost_normal_ua idd_lost_trim_ua pad_on_lost_normal_ns pad_on_lost_trim_ns pad_on_off_ns pad_on_trim_ns

* worst of the two lost phases, and of disabled and trim mode
let idd_lost_ua = idd_lost_normal_ua
if idd_lost_trim_ua > idd_lost_ua
  let idd_lost_ua = idd_lost_trim_ua
end
let pad_on_lost_ns = pad_on_lost_normal_ns
if pad_on_lost_trim_ns > pad_on_lost_ns
  let pad_on_lost_ns = pad_on_lost_trim_ns
end
let pad_on_released_ns = pad_on_off_ns
if pad_on_trim_ns > pad_on_released_ns
  let pad_on_released_ns = pad_on_trim_ns
end
print idd_lost_ua pad_on_lost_ns pad_on_released_ns

* highest of the twelve shifter outputs after either loss, in percent of vdd
meas tran supply_level find v(vdd) at=24u
let lost_out_normal_pct = 100*lost_out_normal/supply_level
let lost_out_trim_pct = 100*lost_out_trim/supply_level
let lost_out_max_pct = lost_out_normal_pct
if lost_out_trim_pct > lost_out_max_pct
  let lost_out_max_pct = lost_out_trim_pct
end
print lost_out_normal_pct lost_out_trim_pct lost_out_max_pct
.endc
