* PUMOB analog top level
.subckt pumob_analog vdd vss vdd_logic in0 in1 in2 in3 pad cmp
+ l_ch0 l_ch1 l_ch2 l_ch3 l_trim l_en l_d0 l_d1 l_d2 l_d3 l_d4 l_d5

* level shifters
xl_ch0 vdd vdd_logic vss l_ch0 logic_ok ch0 ch0_b pumob_level_up
xl_ch1 vdd vdd_logic vss l_ch1 logic_ok ch1 ch1_b pumob_level_up
xl_ch2 vdd vdd_logic vss l_ch2 logic_ok ch2 ch2_b pumob_level_up
xl_ch3 vdd vdd_logic vss l_ch3 logic_ok ch3 ch3_b pumob_level_up
xl_trim vdd vdd_logic vss l_trim logic_ok trim trim_b pumob_level_up
xl_en vdd vdd_logic vss l_en logic_ok en en_b pumob_level_up
xl_d0 vdd vdd_logic vss l_d0 logic_ok d0 d0_b pumob_level_up
xl_d1 vdd vdd_logic vss l_d1 logic_ok d1 d1_b pumob_level_up
xl_d2 vdd vdd_logic vss l_d2 logic_ok d2 d2_b pumob_level_up
xl_d3 vdd vdd_logic vss l_d3 logic_ok d3 d3_b pumob_level_up
xl_d4 vdd vdd_logic vss l_d4 logic_ok d4 d4_b pumob_level_up
xl_d5 vdd vdd_logic vss l_d5 logic_ok d5 d5_b pumob_level_up

* logic supply detector
xok vdd vss vdd_logic logic_ok pumob_logic_ok

* bias
xbias vdd vss en en_b trim_b vbp vbn vbnc vbpc vcm pumob_bias

* signal path
xmux vdd vss in0 in1 in2 in3 ch0 ch1 ch2 ch3 inp idle pumob_mux
xcore vdd vss inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b pumob_core
xsw vdd vss en trim idle out inn inp pad vcm pumob_switches

* comparator
xcmp vdd vss vdd_logic out trim cmp pumob_schmitt

* wire load
* level-shifted lines cross the macro, about 200 um each
c_w1 en vss 20f
c_w2 en_b vss 20f
c_w3 trim vss 20f
c_w4 trim_b vss 20f
c_w5 inp vss 15f
c_w6 inn vss 10f
c_w7 out vss 30f
c_w8 pad vss 20f
c_w9 cmp vss 10f
* reset line to the twelve shifters, about 300 um
c_w10 logic_ok vss 30f
.ends
