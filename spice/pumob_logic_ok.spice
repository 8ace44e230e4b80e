* PUMOB logic supply detector
.subckt pumob_logic_ok vdd vss vdd_logic logic_ok

* sense vdd_logic
* 1u/1u in weak inversion at the load current puts the falling trip at 0.62 V at tt (0.49 V at ff,
* 105 C; 0.72 V at ss, -40 C), and the rising trip at most 0.81 V, well below the lowest 1.08 V
Xsense sense vdd_logic vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The load's gate is on vdd_logic, so the load needs no bias and strengthens about fourfold as
* vdd_logic falls, which lifts sense within about 0.1 us of the trip. 0.3u/70u carries 0.14 uA with
* vdd_logic present at tt and at most 0.31 uA (ff, -40 C, 3.6 V, 1.08 V), the only standing current.
Xload sense vdd_logic vdd vdd sg13_hv_pmos w=0.3u l=70u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hysteresis
* A second load of four times the first is switched in while vdd_logic is absent. It raises the
* rising trip by about 0.1 V and costs nothing then, since the sense device is off.
* minimum switch, its drop is small beside the long load's
Xhyst_switch hyst present vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* a quarter of the load's length
Xhyst_load sense vdd_logic hyst vdd sg13_hv_pmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* present from sense
* Sense moves at the load current, so this stage sits half-way for about a microsecond near the
* trip. 0.3u/4u holds its crowbar to a few uA there, where 0.3u/1u drew 5 to 14 uA.
Xpresent_n present sense vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpresent_p present sense vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive the reset line
* Each stage is long so that its crowbar on the slow edge before it stays small. With 0.5u/0.45u
* and 1u/0.45u stages the snap at the trip drew 270 to 390 uA for a few ns.
Xpresent_b_n present_b present vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpresent_b_p present_b present vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two gates in each of the twelve shifters and the line across the macro, about 0.1 pF, in a few ns
Xok_n logic_ok present_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xok_p logic_ok present_b vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load, about 0.1 fF per um of estimated route
Cwire_sense sense vss 1f
Cwire_hyst hyst vss 0.5f
Cwire_present present vss 1f
Cwire_present_b present_b vss 1f
Cwire_ok logic_ok vss 2f
.ends
