* PUMOB level shifter up
.subckt pumob_level_up vdd vdd_logic vss in logic_ok out out_b

* latch supply
* The pull-ups draw through a head whose gate sits on vdd_logic, the same device as the detector's
* load at two sevenths of its length, so the current that a set or reset device must beat is about
* 3.5 times the load's at every corner, supply and vdd_logic. A set device with a high input then
* wins 80 to 190 mV of vdd_logic below the detector's rising trip. A plain ratioed latch flipped only
* at about 0.98 V at ss, -40 C, 3.6 V, 0.17 V above the release.
Xhead latch vdd_logic vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The reservoir, about 40 fF, feeds each edge, so the latch switches in 6 to 13 ns, and a set or reset
* device stronger than the head wins once it has drained a few tens of fC. Through the head alone a
* shifter turned off in 66 to 130 ns, and with its outputs taken from b it turned on in 30 to 55 ns
* and cost a trim run 17 % more time points.
Xreservoir latch vss cap_cmim w=5u l=5u

* pull-downs
* set side, 4u so that with its footer it outdrives the head well below the detector's trip
Xset a in set_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Footer off during the reset, so that a high input draws no current against the clear device while
* vdd_logic sits below the detector's trip. Same size as the set device but with its gate at vdd.
Xset_foot set_foot logic_ok vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* reset side, source on in so no inverted input is needed, 2u as strong as the set device with its footer
Xreset b vdd_logic in vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch
* The latch is skewed so that it powers up with a high (out low) while vdd_logic is absent, and no node is left floating.
* twice pull_b's strength for the power-up skew
Xpull_a a b latch vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice as long, so that b rises after a at power-up
Xpull_b b a latch vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper, only holds a low
Xkeep_a a b vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* strong keeper, clamps b as soon as a rises at power-up
Xkeep_b b a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate capacitor to vdd, larger than the other couplings of a, so a follows a fast vdd ramp
Xcouple_a vdd a vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset while vdd_logic is absent
* With vdd_logic gone both pull-downs are off and the latch would keep its state, so logic_ok low
* holds a at vdd and out low. It bypasses the head, so the reset takes a few ns at any vdd_logic.
Xclear a logic_ok vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* 100 fF in a few ns at ss
Xout_n out a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xout_p out a vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* same drive as out
Xout_b_n out_b out vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xout_b_p out_b out vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* wire load
Cwire_a a vss 1f
Cwire_b b vss 1f
Cwire_latch latch vss 0.5f
Cwire_set_foot set_foot vss 0.5f
Cwire_out out vss 2f
Cwire_out_b out_b vss 2f
.ends
