* PUMOB control and tester co-simulation

.subckt pumob_ctrl_cosim vdd_logic vss clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp ch_en3 ch_en2 ch_en1 ch_en0 trim enable dac5 dac4 dac3 dac2 dac1 dac0
+ tr5 tr4 tr3 tr2 tr1 tr0
xpins vdd_logic vss clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp ch_en3 ch_en2 ch_en1 ch_en0 trim enable dac5 dac4 dac3 dac2 dac1 dac0
+ tr5 tr4 tr3 tr2 tr1 tr0
+ d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp
+ d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0 d_trim d_enable d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 pumob_ctrl_pins

* run pumob_ctrl in Icarus
* Keep the path in lower case, because ngspice lowers the case of sim_args.
actrl [d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp]
+ [d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0 d_trim d_enable d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pumob_ctrl.vvp"]
.ends pumob_ctrl_cosim

* Icarus can run only one simulation in an ngspice process, so a bench with the tester uses this
* subcircuit in place of pumob_ctrl_cosim. One Icarus run holds both modules, unconnected, and the
* tester reaches every pin of pumob_ctrl through the analog nodes below.
.subckt pumob_ctrl_tester_cosim vdd_logic vss function_run clk en trim_mode sel1 sel0
+ tc5 tc4 tc3 tc2 tc1 tc0 cmp ch_en3 ch_en2 ch_en1 ch_en0 trim enable dac5 dac4 dac3 dac2 dac1 dac0
+ tr5 tr4 tr3 tr2 tr1 tr0 pad_force ph3 ph2 ph1 ph0
xpins vdd_logic vss clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp ch_en3 ch_en2 ch_en1 ch_en0 trim enable dac5 dac4 dac3 dac2 dac1 dac0
+ tr5 tr4 tr3 tr2 tr1 tr0
+ d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp
+ d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0 d_trim d_enable d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 pumob_ctrl_pins
xtester vdd_logic vss function_run tr5 tr4 tr3 tr2 tr1 tr0
+ clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0 pad_force ph3 ph2 ph1 ph0
+ t_function_run t_tr5 t_tr4 t_tr3 t_tr2 t_tr1 t_tr0
+ t_clk t_en t_trim_mode t_sel1 t_sel0 t_tc5 t_tc4 t_tc3 t_tc2 t_tc1 t_tc0 t_pad_force t_ph3 t_ph2 t_ph1 t_ph0
+ pumob_tester_pins

* run pumob_ctrl and the tester in Icarus
abench [d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp
+ t_function_run t_tr5 t_tr4 t_tr3 t_tr2 t_tr1 t_tr0]
+ [d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0 d_trim d_enable d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0
+ t_clk t_en t_trim_mode t_sel1 t_sel0 t_tc5 t_tc4 t_tc3 t_tc2 t_tc1 t_tc0 t_pad_force t_ph3 t_ph2 t_ph1 t_ph0]
+ bench_vvp
.model bench_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/pumob_ctrl_tester.vvp"]
.ends pumob_ctrl_tester_cosim

.subckt pumob_ctrl_pins vdd_logic vss clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp ch_en3 ch_en2 ch_en1 ch_en0 trim enable dac5 dac4 dac3 dac2 dac1 dac0
+ tr5 tr4 tr3 tr2 tr1 tr0
+ d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp
+ d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0 d_trim d_enable d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0

* sample inputs at half supply
ainputs [clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0 cmp]
+ [d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp] ctrl_in
.model ctrl_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* drive analog-bound outputs
aoutputs [d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0 d_trim d_enable d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0]
+ [b_ch_en3 b_ch_en2 b_ch_en1 b_ch_en0 b_trim b_enable b_dac5 b_dac4 b_dac3 b_dac2 b_dac1 b_dac0] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=2n t_fall=2n

* buffer on kit cells
xbuf_ch_en3 ch_en3 b_ch_en3 vdd_logic vss sg13g2_buf_1
xbuf_ch_en2 ch_en2 b_ch_en2 vdd_logic vss sg13g2_buf_1
xbuf_ch_en1 ch_en1 b_ch_en1 vdd_logic vss sg13g2_buf_1
xbuf_ch_en0 ch_en0 b_ch_en0 vdd_logic vss sg13g2_buf_1
xbuf_trim trim b_trim vdd_logic vss sg13g2_buf_1
xbuf_enable enable b_enable vdd_logic vss sg13g2_buf_1
xbuf_dac5 dac5 b_dac5 vdd_logic vss sg13g2_buf_1
xbuf_dac4 dac4 b_dac4 vdd_logic vss sg13g2_buf_1
xbuf_dac3 dac3 b_dac3 vdd_logic vss sg13g2_buf_1
xbuf_dac2 dac2 b_dac2 vdd_logic vss sg13g2_buf_1
xbuf_dac1 dac1 b_dac1 vdd_logic vss sg13g2_buf_1
xbuf_dac0 dac0 b_dac0 vdd_logic vss sg13g2_buf_1

* return the result to the tester
aresult [d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0] [tr5 tr4 tr3 tr2 tr1 tr0] ctrl_out
.ends pumob_ctrl_pins

.subckt pumob_tester_pins vdd_logic vss function_run tr5 tr4 tr3 tr2 tr1 tr0
+ clk en trim_mode sel1 sel0 tc5 tc4 tc3 tc2 tc1 tc0 pad_force ph3 ph2 ph1 ph0
+ d_function_run d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0
+ d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_pad_force d_ph3 d_ph2 d_ph1 d_ph0

* sample inputs at half supply
ainputs [function_run tr5 tr4 tr3 tr2 tr1 tr0]
+ [d_function_run d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0] tester_in
.model tester_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* drive pins with real edges
adrive [d_clk d_en d_trim_mode d_sel1 d_sel0 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0]
+ [s_clk s_en s_trim_mode s_sel1 s_sel0 s_tc5 s_tc4 s_tc3 s_tc2 s_tc1 s_tc0] tester_out
aphase [d_pad_force d_ph3 d_ph2 d_ph1 d_ph0] [pad_force ph3 ph2 ph1 ph0] tester_out
.model tester_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=10n t_fall=10n

* source resistance
rclk s_clk clk 1k
ren s_en en 1k
rtrim_mode s_trim_mode trim_mode 1k
rsel1 s_sel1 sel1 1k
rsel0 s_sel0 sel0 1k
rtc5 s_tc5 tc5 1k
rtc4 s_tc4 tc4 1k
rtc3 s_tc3 tc3 1k
rtc2 s_tc2 tc2 1k
rtc1 s_tc1 tc1 1k
rtc0 s_tc0 tc0 1k
.ends pumob_tester_pins
