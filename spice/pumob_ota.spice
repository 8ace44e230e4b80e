* PUMOB recycling folded cascode OTA
.subckt pumob_ota vdd vss inp inn out fold_p fold_n vbp vbnc vbpc

* tail
* 12 bias units, 60 uA; 0.15 V saturation leaves room for inputs at 1.8 V on a 3.0 V supply
xm_tail tail vbp vdd vdd sg13_hv_pmos w=240u l=2u ng=12 as=51.6p ad=45.6p ps=285.2u pd=244.6u

* split input pairs
* 15 uA per half; 80 um2 each keeps PMOS flicker near 3 nV and the pair in weak inversion.
* Bulk on the tail (own n-well), so an input at 1.8 V needs no body-effect headroom.
xm1a dp_p inp tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm1b fold_p inp tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2a dp_n inn tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm2b fold_n inn tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* current control: sense pair
* 1 uA per side from two fifths of a bias unit; 64 um2 each, because the 8:1 mirrors and K = 3
* multiply their flicker noise by 24 into the output. Bulk on tail, in the input pairs' well.
xm_stail stail vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm9 sd_p inp stail tail sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm10 sd_n inn stail tail sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* current control: steering mirrors
* C:D = 8:1 as published; l=8u strong inversion, because flicker current of a long device is low.
* The long gates put a pole of this path below the unity-gain frequency: Gm falls from 0.98 mS at
* 10 kHz to 0.74 mS at 6 MHz at tt, so the steering helps gain and noise only at low frequency.
* With the sense pair these are the four largest noise sources of the buffer.
xm7a sd_p sd_p vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7b dp_n sd_p vss vss sg13_hv_nmos w=8u l=8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xm8a sd_n sd_n vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8b dp_p sd_n vss vss sg13_hv_nmos w=8u l=8u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* cross mirrors, K = 3
* diode carries 15 - 8 = 7 uA, the folding side 21 uA; l=1u keeps each diode node near 0.25 pF
* (pole above 60 MHz) while 0.3 uA/sq holds the sink's saturation voltage near 0.12 V
xm3b dp_p dp_p vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm3a fold_n dp_p vss vss sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xm4b dp_n dp_n vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm4a fold_p dp_n vss vss sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* NMOS cascodes
* 24 uA at the bias replica's density (w=20u l=1u per 5 uA); weak inversion keeps their
* saturation voltage near 0.1 V, because the output must reach 0.5 V at ff_hot
xm5p pd vbnc fold_p vss sg13_hv_nmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
xm5n out vbnc fold_n vss sg13_hv_nmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* low-voltage PMOS cascoded mirror
* mirror in strong inversion (0.35 V overdrive) with 0.5 V across it from the bias replica
xm6p pm_p pd vdd vdd sg13_hv_pmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
xm6n pm_n pd vdd vdd sg13_hv_pmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
* cascodes at the replica's density (w=20u l=1u per 5 uA)
xm7p pd vbpc pm_p vdd sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
xm7n out vbpc pm_n vdd sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

.ends
