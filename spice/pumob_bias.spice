* PUMOB bias
.subckt pumob_bias vdd vss en en_b trim_b vbp vbn vbnc vbpc vcm

* beta multiplier core
* unit PMOS w=20u l=2u at 5 uA: 0.5 uA/sq keeps every PMOS source near 0.15 V saturation
xp_ref nb vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xp_dio vbp vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* K = 4 in moderate inversion, four separate devices for matching
xn_dio nb nb vss vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_k1 vbp nb ns vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_k2 vbp nb ns vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_k3 vbp nb ns vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_k4 vbp nb ns vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 13.5 kohm sets 5 uA; wide rppd for matching and low flicker
xr_core ns vss vss rppd w=2u l=104u

* NMOS unit reference
* unit NMOS w=20u l=2u at 5 uA, 0.5 uA/sq for the folding sinks' saturation voltage
xp_n vbn vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_n vbn vbn vss vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* NMOS cascode bias
* diode at the cascodes' density (w=20u l=1u per 5 uA) lifted by 5 uA in 42 kohm, so the folding
* nodes sit near 0.2 V at tt and leave the cascode 70 mV above saturation at 0.5 V out at ff_hot
xp_nc vbnc vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_nc vbnc vbnc nrc vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xr_nc nrc vss vss rppd w=0.5u l=80u

* PMOS cascode bias
* diode at the output mirror cascodes' density (w=20u l=1u per 5 uA) pushed down by 5 uA in 100 kohm,
* leaving 0.5 V across the strong-inversion PMOS mirror
xr_pc vdd nrp vss rppd w=0.5u l=192u
xp_pc vbpc vbpc nrp vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_pc vbpc vbn vss vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* start-up
* weak pull-up of 0.3 uA; the core's nb pulls st low once current flows
xs_pu st en_b vdd vdd sg13_hv_pmos w=0.5u l=80u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs_dn st nb vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs_kick vbp st nb vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_off st en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down
xd_p vbp en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_pc vbpc en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_nb nb en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd_n vbn en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd_nc vbnc en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim common mode
* one bias unit into rppd, so vcm tracks the core's own resistor and not the supply
xp_cm cm_src vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* on in trim mode only
xd_cm vcm trim_b cm_src vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 254 kohm for 1.2 V at the unit's 4.7 uA; it also holds vcm at ground outside trim mode
xr_cm vcm vss vss rppd w=0.5u l=488u

* wire load
c_w1 vbp vss 20f
c_w2 vbn vss 20f
c_w3 vbnc vss 20f
c_w4 vbpc vss 20f
c_w5 vcm vss 10f
c_w6 nb vss 5f
c_w7 st vss 2f
.ends
