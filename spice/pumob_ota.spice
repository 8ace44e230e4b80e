* PUMOB recycling folded cascode OTA
.subckt pumob_ota vdd vss inp inn out fold_p fold_n vbp vbnc vbpc trim_b

* tail
* 16 bias units, 80 uA, for the extra Gm that the compensation capacitance needs with the board;
* 0.15 V saturation leaves room for inputs at 1.8 V on a 3.0 V supply
xm_tail tail vbp vdd vdd sg13_hv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u

* split input pairs
* 20 uA per half; 80 um2 each keeps PMOS flicker near 3 nV and the pair near weak inversion.
* Bulk on the tail (own n-well), so an input at 1.8 V needs no body-effect headroom.
xm1a dp_p inp tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm1b fold_p inp tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2a dp_n inn tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2b fold_n inn tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* current control: sense pair
* 5 uA per side from two bias units. Steering 2:1 rather than the published 8:1 gives the same
* steered current and Gm share with a quarter of this path's noise power. 160 um2 each, since the
* mirrors and K = 3 still multiply their flicker by 6. Bulk on tail, in the input pairs' well.
xm_stail stail vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xm9 sd_p inp stail tail sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm10 sd_n inn stail tail sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* current control: steering mirrors
* C:D = 2:1, 10 uA steered into each cross-mirror diode; l=4u strong inversion for low flicker.
* At 5 uA the diode's pole sits far above the crossover: Gm is 1.09 mS at 10 kHz and 1.06 mS at
* 6 MHz at tt, where the 8:1 mirror at 1 uA gave 0.98 and 0.74.
xm7a sd_p sd_p vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm7b dp_n sd_p vss vss sg13_hv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xm8a sd_n sd_n vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm8b dp_p sd_n vss vss sg13_hv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* cross mirrors, K = 3
* diode carries 20 - 10 = 10 uA, the folding side about 27 uA; l=1u keeps each diode node near
* 0.25 pF (pole above 60 MHz) while 0.5 uA/sq holds the sink's saturation voltage near 0.15 V
xm3b dp_p dp_p vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm3a fold_n dp_p vss vss sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xm4b dp_n dp_n vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm4a fold_p dp_n vss vss sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* NMOS cascodes
* about 26 uA, near the bias replica's density (w=20u l=1u per 5 uA); weak inversion keeps their
* saturation voltage near 0.16 V at ff_hot, because the output must reach 0.5 V there
xm5p pd vbnc fold_p vss sg13_hv_nmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
xm5n out vbnc fold_n vss sg13_hv_nmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* low-voltage PMOS cascoded mirror
* mirror in strong inversion (0.35 V overdrive) with 0.5 V across it from the bias replica
xm6p pm_p pd vdd vdd sg13_hv_pmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
xm6n pm_n pd vdd vdd sg13_hv_pmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
* cascodes at the replica's density (w=20u l=1u per 5 uA)
xm7p pd vbpc pm_p vdd sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
xm7n out vbpc pm_n vdd sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* compensation
* 9.6 pF of MIM puts the crossover with out unloaded near 14 MHz at tt, with about 60 degrees of
* margin, so the follower is stable with sw_pad open or an unprobed pad. With the board it adds to the
* 20 pF, and the larger tail keeps the unity-gain frequency at 4.5 MHz or more at ss_hot. Two 40/80 um
* plates, since the kit allows at most 5625 um2 in one MIM.
xcc_a cc_top vss cap_cmim w=40u l=80u
xcc_b cc_top vss cap_cmim w=40u l=80u

* compensation switch
* Open in trim mode, so that the open-loop output decides within the half clock period, and the
* capacitance holds the level it had. 30u/60u keeps it under 250 ohm at ss_hot, where its
* resistance times Gm stays near 0.3 and its zero lies far above the crossover.
xcc_n out trim_b cc_top vss sg13_hv_nmos w=30u l=0.45u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
xcc_p out cc_trim cc_top vdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
* minimum inverter for the PMOS gate
xcc_in cc_trim trim_b vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcc_ip cc_trim trim_b vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends
