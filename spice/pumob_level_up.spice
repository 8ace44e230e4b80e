* PUMOB level shifter up
.subckt pumob_level_up vdd vdd_logic vss in logic_ok out out_b

* pull-downs
* set side
* 4u with its footer flips the latch at 0.89 V of input at ss, 3.6 V, 27 C (sigma 6 mV), below the
* 1.0 V that the input sags to while the reset device feeds b. At 2u the footer's drop raised that
* to 0.99 V, and two trim runs at ss, 3.6 V left the en or trim shifter stuck half way.
Xset a in set_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Footer off during the reset, so that a high input draws no current against it while vdd_logic sits
* below the detector's trip. Same size as the set device but with its gate at vdd, so its drop is small.
Xset_foot set_foot logic_ok vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* reset side, source on in so no inverted input is needed, same strength as set
Xreset b vdd_logic in vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch
* The latch is skewed so that it powers up with a high (out low) while vdd_logic is absent, and no node is left floating.
* long channel keeps the ratio against the set device, twice the b side for the power-up skew
Xpull_a a b vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long channel keeps the ratio against the reset device
Xpull_b b a vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper, only holds a low
Xkeep_a a b vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* strong keeper, clamps b as soon as a rises at power-up
Xkeep_b b a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate capacitor to vdd, larger than the other couplings of a, so a follows a fast vdd ramp
Xcouple_a vdd a vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset while vdd_logic is absent
* With vdd_logic gone both pull-downs are off and the latch would keep its state, so logic_ok low
* holds a at vdd and out low. 1u/0.4u flips the latch within a few ns against the weak keeper on a.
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
Cwire_set_foot set_foot vss 0.5f
Cwire_out out vss 2f
Cwire_out_b out_b vss 2f
.ends
