* PUMOB follower loop gain
.include spice/pumob_core.spice
.include benches/include/controls.spice

.param vdd=3.3 code=32 vin_dc=1.2 load=0

* supply
vdd vdd 0 {vdd}

* normal mode on channel 0
xctl vdd 0 en en_b trim trim_b ch0 ch1 ch2 ch3 d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+ pumob_static_controls l_en=1 l_trim=0 l_ch=0 code={code}

* follower through the mux and switches
xbias vdd 0 en en_b trim_b vbp vbn vbnc vbpc vcm pumob_bias
xmux vdd 0 in0 in1 in2 in3 ch0 ch1 ch2 ch3 inp idle pumob_mux
xcore vdd 0 inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b pumob_core
xsw vdd 0 en trim idle out fb inp pad vcm pumob_switches

* loop broken by a series probe between the feedback switch and the inverting input
* The probe's voltage ratio alone reads high wherever the input's gate capacitance shunts it against
* sw_fb's resistance, above 50 MHz here. Every point therefore also injects a current at the same
* place (iinj), and the post combines both runs (Middlebrook's double injection).
vprobe inn fb dc 0 ac 1
iinj 0 fb dc 0 ac 0

* sources and pad
vin src 0 dc {vin_dc}
rin src in0 1k
rin1 in1 0 1k
rin2 in2 0 1k
rin3 in3 0 1k

* output loads
* load 0 is the board: 50 ohm and 20 pF behind sw_pad. Load 1 is sw_pad closed onto a bare pad, an
* unprobed or unbonded test pad with about 0.3 pF of its own (the kit's bondpad model holds no
* element, so this is an estimate). Load 2 is sw_pad open: its delay node is held at ground, so its
* drivers turn it off and out carries only the macro's own network.
rpad pad padc {load == 0 ? 50 : 1}
cpad padc 0 {load == 0 ? 20p : 0.3p}
rhold xsw.pad_delay 0 {load == 2 ? 1 : 1e15}

* transconductance copy
* A second core on its own bias, at code 100000 with both inputs at 1.2 V, has its output held at
* 1.2 V by vgm_out. The AC current in vgm_out under a 1 V differential input is the OTA's Gm.
xctl_gm vdd 0 gm_en gm_en_b gm_trim gm_trim_b gm_ch0 gm_ch1 gm_ch2 gm_ch3
+ gm_d0 gm_d1 gm_d2 gm_d3 gm_d4 gm_d5 gm_d0_b gm_d1_b gm_d2_b gm_d3_b gm_d4_b gm_d5_b
+ pumob_static_controls l_en=1 l_trim=0 l_ch=0 code=32
xbias_gm vdd 0 gm_en gm_en_b gm_trim_b gm_vbp gm_vbn gm_vbnc gm_vbpc gm_vcm pumob_bias
xcore_gm vdd 0 gm_inp gm_inn gm_out gm_vbp gm_vbn gm_vbnc gm_vbpc gm_trim_b
+ gm_d0 gm_d1 gm_d2 gm_d3 gm_d4 gm_d5 gm_d0_b gm_d1_b gm_d2_b gm_d3_b gm_d4_b gm_d5_b pumob_core
vgm_p gm_inp 0 dc 1.2 ac 0.5
vgm_n gm_inn 0 dc 1.2 ac 0.5 180
vgm_out gm_out 0 dc 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach l 0 1 2
foreach c 0 32 63
  foreach v 0.5 1.2 1.8
    alterparam load = $l
    alterparam code = $c
    alterparam vin_dc = $v
    reset
    ac dec 40 1k 1g
    let loop = -v(fb)/v(inn)
    echo "point_load = $l"
    echo "point_code = $c"
    echo "point_vin = $v"

    * voltage run, then current run: -v(fb)/v(inn) and the ratio of the currents into sw_fb's side
    * and into the input's side
    let tv_re = real(loop)
    let tv_im = imag(loop)
    wrdata loop_l{$l}_c{$c}_{$v}_v.txt tv_re tv_im
    alter @vprobe[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 1k 1g
    let ri = (1 + i(vprobe)) / (-i(vprobe))
    let ri_re = real(ri)
    let ri_im = imag(ri)
    wrdata loop_l{$l}_c{$c}_{$v}_i.txt ri_re ri_im
    alter @vprobe[acmag] = 1
    alter @iinj[acmag] = 0

    * transconductance at 10 kHz and 6 MHz
    if $l = 0 and $c = 32 and $v = 1.2
      let gm_ms = 1e3 * mag(i(vgm_out))
      meas ac gm_10k_ms find gm_ms at=10k
      meas ac gm_6meg_ms find gm_ms at=6meg
    end
    destroy all
  end
end
end
.endc
