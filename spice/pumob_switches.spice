* PUMOB loop and pad switches
.subckt pumob_switches vdd vss en trim idle out inn inp pad vcm

* decode normal and trim modes
* minimum inverters, 2u NAND2 devices since each mode line feeds three gates
Xdec_n1 trim_b trim vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdec_p1 trim_b trim vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_n2 normal_b en dec_s1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_n3 dec_s1 trim_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_p2 normal_b en vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_p3 normal_b trim_b vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_n4 trimming_b en dec_s2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_n5 dec_s2 trim vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_p4 trimming_b en vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_p5 trimming_b trim vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdec_n6 idle_b idle vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdec_p6 idle_b idle vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sw_fb drive, waits for both sw_cm gates
* NOR3 with 3u series pull-ups, 4u pull-up on the 16u PMOS gate, 2u/4u inverter on the 8u NMOS gate
* Two 0.5u/3u pull-downs in series slow only the closing edge, for at least 1.4 ns of
* dead time. A single long device here stopped ngspice with a too-small timestep at ss_hot.
Xfb_n1 ready_fb normal_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfb_n2 ready_fb g_cm_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfb_n3 ready_fb g_cm_p vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfb_p1 fb_s1 normal_b vdd vdd sg13_hv_pmos w=3u l=0.40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xfb_p2 fb_s2 g_cm_n fb_s1 vdd sg13_hv_pmos w=3u l=0.40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xfb_p3 ready_fb g_cm_p fb_s2 vdd sg13_hv_pmos w=3u l=0.40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xfb_n4a g_fb_b ready_fb g_fb_b_slow vss sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfb_n4b g_fb_b_slow ready_fb vss vss sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfb_p4 g_fb_b ready_fb vdd vdd sg13_hv_pmos w=4u l=0.40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xfb_n5 g_fb g_fb_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xfb_p5 g_fb g_fb_b vdd vdd sg13_hv_pmos w=4u l=0.40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sw_fb
* 8u/16u for at most 0.75 kohm at ss_hot and 1.8 V
Xfb_pass_n out g_fb inn vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xfb_pass_p out g_fb_b inn vdd sg13_hv_pmos w=16u l=0.40u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* sw_cm_n drive, waits for sw_fb
* minimum gates for the 4u/8u switch, slow pull-down as in sw_fb
Xcmn_n1 ready_cm_n trimming_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcmn_n2 ready_cm_n g_fb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcmn_p1 cmn_s1 trimming_b vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcmn_p2 ready_cm_n g_fb cmn_s1 vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcmn_n3a g_cm_n_b ready_cm_n g_cm_n_b_slow vss sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcmn_n3b g_cm_n_b_slow ready_cm_n vss vss sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcmn_p3 g_cm_n_b ready_cm_n vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcmn_n4 g_cm_n g_cm_n_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcmn_p4 g_cm_n g_cm_n_b vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sw_cm_n
* 4u/8u since vcm sits at 1.2 V and only gate loads follow, at most 1.4 kohm over 0.5 to 1.8 V
Xcmn_pass_n vcm g_cm_n inn vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcmn_pass_p vcm g_cm_n_b inn vdd sg13_hv_pmos w=8u l=0.40u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sw_cm_p drive, waits for sw_fb and idle
* 3u series pull-ups in the NOR3, otherwise sized as sw_cm_n
Xcmp_n1 ready_cm_p trimming_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcmp_n2 ready_cm_p g_fb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcmp_n3 ready_cm_p idle_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcmp_p1 cmp_s1 trimming_b vdd vdd sg13_hv_pmos w=3u l=0.40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xcmp_p2 cmp_s2 g_fb cmp_s1 vdd sg13_hv_pmos w=3u l=0.40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xcmp_p3 ready_cm_p idle_b cmp_s2 vdd sg13_hv_pmos w=3u l=0.40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xcmp_n4a g_cm_p_b ready_cm_p g_cm_p_b_slow vss sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcmp_n4b g_cm_p_b_slow ready_cm_p vss vss sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcmp_p4 g_cm_p_b ready_cm_p vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcmp_n5 g_cm_p g_cm_p_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcmp_p5 g_cm_p g_cm_p_b vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sw_cm_p
* 4u/8u as sw_cm_n, small to keep junction capacitance off inp
Xcmp_pass_n vcm g_cm_p inp vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcmp_pass_p vcm g_cm_p_b inp vdd sg13_hv_pmos w=8u l=0.40u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sw_pad drive, waits for sw_fb and then for the follower
* NAND2 of normal and g_fb, the same 2u devices as the mode decode
Xpad_n1 pad_ready_b normal_b_inv pad_s1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpad_n2 pad_s1 g_fb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpad_p1 pad_ready_b normal_b_inv vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpad_p2 pad_ready_b g_fb vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* normal from normal_b, minimum inverter
Xpad_n0 normal_b_inv normal_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpad_p0 normal_b_inv normal_b vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* close delay
* The open-loop search leaves out at a rail, so the pad waits until sw_fb has closed and out has
* settled, at most about 0.1 us after the compensation's held charge has brought it back. pad_delay
* charges through 530 kohm into 1.6 pF to the long inverter's threshold, about 0.6 us at tt and at
* least 0.3 us at ff_hot, and opens at once through the wide pull-down.
Xdly_up pad_rtop pad_ready_b vdd vdd sg13_hv_pmos w=1u l=0.40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* rhigh, 530 kohm
Xdly_r pad_rtop pad_delay vss rhigh w=0.5u l=192u
* 1.6 pF MIM
Xdly_c pad_delay vss cap_cmim w=32u l=32u
* resets the delay within a few ns
Xdly_dn pad_delay pad_ready_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* final stages
* long first inverter limits the crowbar current on the slow edge, 3u/6u for the 40u/80u gates
Xpad_n3 g_pad_b pad_delay vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpad_p3 g_pad_b pad_delay vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpad_n4 g_pad_mid g_pad_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpad_p4 g_pad_mid g_pad_b vdd vdd sg13_hv_pmos w=2u l=0.40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpad_n5 g_pad_b2 g_pad_mid vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xpad_p5 g_pad_b2 g_pad_mid vdd vdd sg13_hv_pmos w=6u l=0.40u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpad_n6 g_pad g_pad_b2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xpad_p6 g_pad g_pad_b2 vdd vdd sg13_hv_pmos w=6u l=0.40u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* sw_pad
* 40u/80u for at most 160 ohm at ss_hot and 1.8 V, under 0.1 pF on out with the switch open
Xpad_pass_n out g_pad pad vss sg13_hv_nmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
Xpad_pass_p out g_pad_b2 pad vdd sg13_hv_pmos w=80u l=0.40u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u

* wire load, about 0.1 fF per um of estimated route
Cw_trim_b trim_b vss 1f
Cw_normal_b normal_b vss 2f
Cw_trimming_b trimming_b vss 2f
Cw_idle_b idle_b vss 1f
Cw_ready_fb ready_fb vss 1f
Cw_g_fb_b g_fb_b vss 2f
Cw_g_fb g_fb vss 3f
Cw_ready_cm_n ready_cm_n vss 1f
Cw_g_cm_n_b g_cm_n_b vss 2f
Cw_g_cm_n g_cm_n vss 2f
Cw_ready_cm_p ready_cm_p vss 1f
Cw_g_cm_p_b g_cm_p_b vss 2f
Cw_g_cm_p g_cm_p vss 2f
Cw_normal_b_inv normal_b_inv vss 1f
Cw_pad_ready_b pad_ready_b vss 1f
Cw_pad_delay pad_delay vss 2f
Cw_g_pad_b g_pad_b vss 1f
Cw_g_pad_mid g_pad_mid vss 1f
Cw_g_pad_b2 g_pad_b2 vss 3f
Cw_g_pad g_pad vss 3f
Cw_out out vss 6f
Cw_inn inn vss 4f
Cw_inp inp vss 4f
Cw_pad pad vss 8f
Cw_vcm vcm vss 4f

.ends pumob_switches
