* PUMOB core
.subckt pumob_core vdd vss inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
xota vdd vss inp inn out fold_p fold_n vbp vbnc vbpc trim_b pumob_ota
xdac vdd vss vbp vbn trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b fold_p fold_n pumob_trim_dac
.ends
