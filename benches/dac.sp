* PUMOB trim DAC step and half-step cell
.include spice/pumob_core.spice
.include benches/include/controls.spice

.param vdd=3.3 trim_level=0 code=32

* supply
vdd vdd 0 {vdd}

* static mode and code
xctl vdd 0 en en_b trim trim_b ch0 ch1 ch2 ch3 d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+ pumob_static_controls l_en=1 l_trim={trim_level} l_ch=0 code={code}

* core with its bias
xbias vdd 0 en en_b trim_b vbp vbn vbnc vbpc vcm pumob_bias
xcore vdd 0 inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b pumob_core

* follower closed at DC
* The loop switches would open the loop in trim mode, so the bench closes it with an inductor and
* reads the offset shift at the output.
vin inp 0 1.2
lfb out inn 1

.control
set num_threads=1

* mid-scale, normal mode
alterparam trim_level = 0
alterparam code = 32
reset
op
let out_mid_v = v(out)
print out_mid_v

* mid-scale, half-step cell on
alterparam trim_level = 1
alterparam code = 32
reset
op
let out_half_v = v(out)
print out_half_v

* bit 0 set, normal mode
alterparam trim_level = 0
alterparam code = 33
reset
op
let out_step_v = v(out)
print out_step_v
.endc
