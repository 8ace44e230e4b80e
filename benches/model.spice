* PUMOB model parameters from block runs
* Included after the corner's header and the cells. Three circuits share the deck: the follower
* closed at DC for the offsets, the OTA with its output held for transconductance and output
* admittance, and sw_pad behind the mux.
.include benches/include/controls.spice

.param code=32 trim_level=0 level=1.0 drive=0

* supply
vdd vdd 0 {vdd}

* follower closed at DC, 1.2 V in
xctl_f vdd 0 en_f en_b_f trim_f trim_b_f ch0_f ch1_f ch2_f ch3_f d0_f d1_f d2_f d3_f d4_f d5_f
+ d0_b_f d1_b_f d2_b_f d3_b_f d4_b_f d5_b_f pumob_static_controls l_en=1 l_trim={trim_level} l_ch=0 code={code}
xbias_f vdd 0 en_f en_b_f trim_b_f vbp_f vbn_f vbnc_f vbpc_f vcm_f pumob_bias
xcore_f vdd 0 inp_f inn_f out_f vbp_f vbn_f vbnc_f vbpc_f trim_b_f d0_f d1_f d2_f d3_f d4_f d5_f
+ d0_b_f d1_b_f d2_b_f d3_b_f d4_b_f d5_b_f pumob_core
vin_f inp_f 0 1.2
lfb_f out_f inn_f 1

* OTA with its output held, code 100000, in normal mode unless trim_level is set
xctl_o vdd 0 en_o en_b_o trim_o trim_b_o ch0_o ch1_o ch2_o ch3_o d0_o d1_o d2_o d3_o d4_o d5_o
+ d0_b_o d1_b_o d2_b_o d3_b_o d4_b_o d5_b_o pumob_static_controls l_en=1 l_trim={trim_level} l_ch=0 code=32
xbias_o vdd 0 en_o en_b_o trim_b_o vbp_o vbn_o vbnc_o vbpc_o vcm_o pumob_bias
xcore_o vdd 0 inp_o inn_o out_o vbp_o vbn_o vbnc_o vbpc_o trim_b_o d0_o d1_o d2_o d3_o d4_o d5_o
+ d0_b_o d1_b_o d2_b_o d3_b_o d4_b_o d5_b_o pumob_core
vinp_o inp_o 0 dc {level+drive} ac 0
vinn_o inn_o 0 dc {level}
vout_o out_o 0 dc {level} ac 0

* sw_pad behind the mux, normal mode on channel 0, 100 uA drawn from the pad
xmux_s vdd 0 in0_s 0 0 0 ch0_o ch1_o ch2_o ch3_o inp_s idle_s pumob_mux
xsw_s vdd 0 en_o trim_o idle_s out_s inn_s inp_s pad_s vcm_s pumob_switches
vin_s in0_s 0 {level}
vout_s out_s 0 {level}
vcm_s vcm_s 0 1.2
ipad_s pad_s 0 100u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* follower offsets at codes 100000, 000000, 111111 and with the half-step cell
alterparam code = 32
alterparam trim_level = 0
reset
op
let model_out_mid = v(out_f) - v(inp_f)
print model_out_mid
let model_level_v = v(inp_f)
print model_level_v
let model_sw_pad_drop = v(out_s) - v(pad_s)
print model_sw_pad_drop
let model_i_pad = -i(vout_s)
print model_i_pad

alterparam code = 0
reset
op
let model_out_code0 = v(out_f) - v(inp_f)
print model_out_code0

alterparam code = 63
reset
op
let model_out_code63 = v(out_f) - v(inp_f)
print model_out_code63

alterparam code = 32
alterparam trim_level = 1
reset
op
let model_out_half = v(out_f) - v(inp_f)
print model_out_half
let model_vcm = v(vcm_f)
print model_vcm
alterparam trim_level = 0

* current of the held OTA with the pair driven each way
alterparam drive = 0.5
reset
op
let model_i_source = i(vout_o)
print model_i_source
alterparam drive = -0.5
reset
op
let model_i_sink = -i(vout_o)
print model_i_sink
alterparam drive = 0
reset

* transconductance with the output held
alter @vinp_o[acmag] = 1
alter @vout_o[acmag] = 0
ac dec 40 10 1g
wrdata model_gm.txt i(vout_o)

* output admittance with the inputs held
alter @vinp_o[acmag] = 0
alter @vout_o[acmag] = 1
ac dec 40 10 1g
wrdata model_yout.txt i(vout_o)

* output admittance in trim mode, with the compensation switched out
alterparam trim_level = 1
reset
alter @vout_o[acmag] = 1
ac dec 40 10 1g
wrdata model_yout_trim.txt i(vout_o)
alterparam trim_level = 0
.endc
