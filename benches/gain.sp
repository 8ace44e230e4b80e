* PUMOB open-loop gain
.include spice/pumob_core.spice
.include spice/pumob_bias.spice
.include spice/pumob_switches.spice
.include benches/include/controls.spice

.param vdd=3.3 vin_dc=1.2 code=32

* supply
vdd vdd 0 {vdd}

* normal mode
xctl vdd 0 en en_b trim trim_b ch0 ch1 ch2 ch3 d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+ pumob_static_controls l_en=1 l_trim=0 l_ch=0 code={code}

* amplifier with its bias, trim DAC and output switch
xbias vdd 0 en en_b trim_b vbp vbn vbnc vbpc vcm pumob_bias
xcore vdd 0 inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b pumob_core
xsw vdd 0 en trim idle out fb inp_sw pad vcm pumob_switches
vidle idle 0 0

* loads
* The feedback switch ends on a copy of the inverting input's gate load, and the pad sits behind 50 ohm.
cfb fb 0 0.5p
cinp inp_sw 0 0.5p
rpad pad padc 50
cpad padc 0 20p

* input, with the loop closed for DC only
vin inp 0 dc {vin_dc} ac 1
lfb out inn 1e6
cdc inn 0 1

* replica devices
* The extracted core renumbers its devices, so headroom and currents come from replicas here. Each
* replica has one core device's model and geometry and copies its terminal voltages through E
* sources; its [vdss] and its drain source's current are replica estimates of that device's. Under
* mismatch a replica draws its own deviation.
.subckt replica_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sg13_hv_nmos w={w} l={l} ng={ng} as={as} ad={ad} ps={ps} pd={pd}
.ends

.subckt replica_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sg13_hv_pmos w={w} l={l} ng={ng} as={as} ad={ad} ps={ps} pd={pd}
.ends

* folding sink, DAC sink and NMOS cascode on the output side
xr_sink xcore.fold_n xcore.xota.dp_p 0 0 replica_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xr_dac_sink xcore.fold_n vbn 0 0 replica_nmos w=144u l=2u ng=12 as=30.96p ad=27.36p ps=173.2u pd=148.6u
xr_cascode out vbnc xcore.fold_n 0 replica_nmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* tail, PMOS mirror and PMOS cascode on the output side
xr_tail xcore.xota.tail vbp vdd vdd replica_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u
xr_mirror xcore.xota.pm_n xcore.xota.pd vdd vdd replica_pmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
xr_pcascode out vbpc xcore.xota.pm_n vdd replica_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* recycled halves and the cross-mirror diodes they feed
xr_recycled_p xcore.xota.dp_p inp xcore.xota.tail xcore.xota.tail replica_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xr_recycled_n xcore.xota.dp_n inn xcore.xota.tail xcore.xota.tail replica_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xr_diode_p xcore.xota.dp_p xcore.xota.dp_p 0 0 replica_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xr_diode_n xcore.xota.dp_n xcore.xota.dp_n 0 0 replica_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.control
set num_threads=1
foreach c 0 32 63
  alterparam code = $c
  foreach vout 0.5 0.7 0.9 1.1 1.2 1.3 1.5 1.7 1.8
    alterparam vin_dc = $vout
    reset
    op
    let vo = v(out)
    echo "point_code = $c"
    echo "point_vout = $&vo"

    * headroom at the ends of the output range
    if $vout = 0.5 or $vout = 1.8
      let h_sink = @n.xr_sink.xm.nsg13_hv_nmos[vds] - @n.xr_sink.xm.nsg13_hv_nmos[vdss]
      let h_dac_sink = @n.xr_dac_sink.xm.nsg13_hv_nmos[vds] - @n.xr_dac_sink.xm.nsg13_hv_nmos[vdss]
      let h_cascode = @n.xr_cascode.xm.nsg13_hv_nmos[vds] - @n.xr_cascode.xm.nsg13_hv_nmos[vdss]
      let h_tail = abs(@n.xr_tail.xm.nsg13_hv_pmos[vds]) - abs(@n.xr_tail.xm.nsg13_hv_pmos[vdss])
      let h_mirror = abs(@n.xr_mirror.xm.nsg13_hv_pmos[vds]) - abs(@n.xr_mirror.xm.nsg13_hv_pmos[vdss])
      let h_pcascode = abs(@n.xr_pcascode.xm.nsg13_hv_pmos[vds]) - abs(@n.xr_pcascode.xm.nsg13_hv_pmos[vdss])
      let h_recycled_p = abs(@n.xr_recycled_p.xm.nsg13_hv_pmos[vds]) - abs(@n.xr_recycled_p.xm.nsg13_hv_pmos[vdss])
      let h_recycled_n = abs(@n.xr_recycled_n.xm.nsg13_hv_pmos[vds]) - abs(@n.xr_recycled_n.xm.nsg13_hv_pmos[vdss])
      echo "headroom_code = $c"
      echo "headroom_vout = $vout"
      print h_sink h_dac_sink h_cascode h_tail h_mirror h_pcascode h_recycled_p h_recycled_n
    end

    * recycled diode currents at the code extremes
    if $vout = 1.2 and ( $c = 0 or $c = 63 )
      let diode_p = -1e6 * i(e.xr_diode_p.ed)
      let diode_n = -1e6 * i(e.xr_diode_n.ed)
      echo "diode_p_ua_c$c = $&diode_p"
      echo "diode_n_ua_c$c = $&diode_n"
    end

    ac lin 1 10 10
    let gdb = db(v(out))
    echo "point_gain_db = $&gdb"
    destroy all
  end
end
.endc
