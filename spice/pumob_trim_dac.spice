* PUMOB trim DAC
.subckt pumob_trim_dac vdd vss vbp vbn trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b fold_p fold_n

* binary current sources
* unit 0.5 uA: w=4u l=4u at the bias density (w=20u l=2u per 5 uA), a step of 0.81 mV at tt
* through the raised Gm, which keeps 20 mV of range each way at every corner and supply; l=4u for
* matching at the major carry, every bit built from unit fingers
xs0 s0 vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1 s1 vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs2 s2 vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xs3 s3 vbp vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xs4 s4 vbp vdd vdd sg13_hv_pmos w=64u l=4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xs5 s5 vbp vdd vdd sg13_hv_pmos w=128u l=4u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* steering switches
* a set bit steers its current to fold_n, which raises the OTA output
xn0 fold_n d0_b s0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0 fold_p d0 s0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 fold_n d1_b s1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 fold_p d1 s1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 fold_n d2_b s2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 fold_p d2 s2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 fold_n d3_b s3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 fold_p d3 s3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 fold_n d4_b s4 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4 fold_p d4 s4 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn5 fold_n d5_b s5 vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp5 fold_p d5 s5 vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* half-step cell
* The search keeps a trial bit while the output is low, so it truncates toward lower codes. The full
* bit-0 current into fold_p in trim mode pulls the output down half a step, so the search rounds.
* one unit, as bit 0
xsh sh vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* switch as bit 0's
xnh fold_p trim_b sh vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standing sinks
* 7.2 bias units each (36 uA): the DAC's common mode of 15.9 uA plus 20 uA that keeps each folding
* branch near 10 uA or more at codes 000000 and 111111. At the unit NMOS density of 0.5 uA/sq their
* saturation voltage stays 60 mV under the folding nodes at ff_hot.
xk_p fold_p vbn vss vss sg13_hv_nmos w=144u l=2u ng=12 as=30.96p ad=27.36p ps=173.2u pd=148.6u
xk_n fold_n vbn vss vss sg13_hv_nmos w=144u l=2u ng=12 as=30.96p ad=27.36p ps=173.2u pd=148.6u

.ends
