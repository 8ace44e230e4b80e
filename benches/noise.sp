* PUMOB follower noise
.include spice/pumob_core.spice
.include benches/include/controls.spice

.param vdd=3.3 vin_dc=1.2 code=32

* KLU gives wrong .noise results with these models, so the deck keeps the sparse solver.
.options sparse

* supplies
vdd vdd 0 {vdd}

* normal mode on channel 0
xctl vdd 0 en en_b trim trim_b ch0 ch1 ch2 ch3 d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+ pumob_static_controls l_en=1 l_trim=0 l_ch=0 code={code}

* follower closed through sw_fb
xbias vdd 0 en en_b trim_b vbp vbn vbnc vbpc vcm pumob_bias
xmux vdd 0 in0 in1 in2 in3 ch0 ch1 ch2 ch3 inp idle pumob_mux
xcore vdd 0 inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b pumob_core
xsw vdd 0 en trim idle out inn inp pad vcm pumob_switches

* sources and pad
* The 1 kohm source resistors are noiseless, because the figure is the buffer's own noise.
vin src 0 dc {vin_dc} ac 1
rin src in0 1k noisy=0
rin1 in1 0 1k noisy=0
rin2 in2 0 1k noisy=0
rin3 in3 0 1k noisy=0
rpad pad padc 50
cpad padc 0 20p

.control
set num_threads=1
* Print powers in V^2/Hz rather than densities, so that a negative generator keeps its sign.
set sqrnoise
foreach c 0 32 63
  alterparam code = $c
  foreach v 0.5 1.2 1.8
    alterparam vin_dc = $v
    reset
    noise v(pad) vin lin 1 100k 100k 1
    setplot noise1
    echo "point_code = $c"
    echo "point_vin = $v"
    print all
    destroy all
  end
end

* spectrum at mid-scale and 1.2 V for the datasheet
alterparam code = 32
alterparam vin_dc = 1.2
reset
noise v(pad) vin dec 10 1k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
.endc
