* PUMOB decision levels of the trim search on the transistors
* Included after the corner's header, the cells and .param lines of the Schmitt trips (trip_up,
* trip_dn). One DC sweep visits every code at both trips, and a source in series with the OTA's
* non-inverting input holds out at the trip. The voltage it needs is the input offset at which that
* code's decision changes, so a search over any injected offset follows from the table.
.include benches/include/controls.spice

* Each code takes nine sweep points: six that ramp the DAC lines from the code before, a repeat
* that reads the level at the trip in force, one that moves to the other trip and a repeat that
* reads there. The trips alternate from code to code, so no point moves both.
.param points=9

* The first point needs gmin stepping, and the rest continue from the point before. Each point
* starts from a linear extrapolation of the two before it, which misses wherever a move starts,
* stops or turns. With the DAC lines ramped over three points, those misses broke the continuation
* at nearly every code at ff_hot, and each break costs a whole new operating point.
.option noopiter

* supplies
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}

* buffer in trim mode, DAC lines from the sweep below
xctl vdd 0 en en_b trim trim_b ch0 ch1 ch2 ch3 unused_d0 unused_d1 unused_d2 unused_d3 unused_d4 unused_d5
+ unused_d0_b unused_d1_b unused_d2_b unused_d3_b unused_d4_b unused_d5_b
+ pumob_static_controls l_en=1 l_trim=1 l_ch=0 code=32
xbias vdd 0 en en_b trim_b vbp vbn vbnc vbpc vcm pumob_bias
xmux vdd 0 in0 in1 in2 in3 ch0 ch1 ch2 ch3 inp idle pumob_mux
xcore vdd 0 inp_ota inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b pumob_core
xsw vdd 0 en trim idle out inn inp pad vcm pumob_switches

* The Schmitt inverter is left out. Its input draws no current at DC, and with its input between
* the trips it has two stable states for an operating point to choose from.

* hold out at the trip
* The source has unity gain. With a gain of 1e4, Newton found solutions with the OTA's input
* kilovolts away. out stands off the trip by the held voltage, which the OTA's gain of about 1e4
* divides down to a negligible error in the level.
ehold inp_ota inp trip out 1
btrip trip 0 v = {trip_dn} + v(select) * ({trip_up} - {trip_dn})

* sweep path, codes 0 to 63
vpath path 0 dc 0
bcode code 0 v = floor(v(path) / {points} + 0.01)
bphase phase 0 v = v(path) - {points} * v(code)
bfrom from 0 v = max(v(code) - 1, 0)
bramp ramp 0 v = min(1, (v(phase) + 1) / 6)
bselect select 0 v = (v(phase) < 6.5) ? v(code) - 2 * floor(v(code) / 2 + 0.01) : 1 - v(code) + 2 * floor(v(code) / 2 + 0.01)

* DAC lines, each from its bit of the code before to its bit of this code
bd0 s_d0 0 v = {vdd} * ((floor(v(from) / 1 + 0.01) - 2 * floor(v(from) / 2 + 0.01)) + v(ramp) * ((floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01)) - (floor(v(from) / 1 + 0.01) - 2 * floor(v(from) / 2 + 0.01))))
bd1 s_d1 0 v = {vdd} * ((floor(v(from) / 2 + 0.01) - 2 * floor(v(from) / 4 + 0.01)) + v(ramp) * ((floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01)) - (floor(v(from) / 2 + 0.01) - 2 * floor(v(from) / 4 + 0.01))))
bd2 s_d2 0 v = {vdd} * ((floor(v(from) / 4 + 0.01) - 2 * floor(v(from) / 8 + 0.01)) + v(ramp) * ((floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01)) - (floor(v(from) / 4 + 0.01) - 2 * floor(v(from) / 8 + 0.01))))
bd3 s_d3 0 v = {vdd} * ((floor(v(from) / 8 + 0.01) - 2 * floor(v(from) / 16 + 0.01)) + v(ramp) * ((floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01)) - (floor(v(from) / 8 + 0.01) - 2 * floor(v(from) / 16 + 0.01))))
bd4 s_d4 0 v = {vdd} * ((floor(v(from) / 16 + 0.01) - 2 * floor(v(from) / 32 + 0.01)) + v(ramp) * ((floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01)) - (floor(v(from) / 16 + 0.01) - 2 * floor(v(from) / 32 + 0.01))))
bd5 s_d5 0 v = {vdd} * ((floor(v(from) / 32 + 0.01) - 2 * floor(v(from) / 64 + 0.01)) + v(ramp) * ((floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.01)) - (floor(v(from) / 32 + 0.01) - 2 * floor(v(from) / 64 + 0.01))))
bd0_b s_d0_b 0 v = {vdd} - v(s_d0)
bd1_b s_d1_b 0 v = {vdd} - v(s_d1)
bd2_b s_d2_b 0 v = {vdd} - v(s_d2)
bd3_b s_d3_b 0 v = {vdd} - v(s_d3)
bd4_b s_d4_b 0 v = {vdd} - v(s_d4)
bd5_b s_d5_b 0 v = {vdd} - v(s_d5)

* the static controls' 1 kohm source resistance
rd0 s_d0 d0 1k
rd1 s_d1 d1 1k
rd2 s_d2 d2 1k
rd3 s_d3 d3 1k
rd4 s_d4 d4 1k
rd5 s_d5 d5 1k
rd0_b s_d0_b d0_b 1k
rd1_b s_d1_b d1_b 1k
rd2_b s_d2_b d2_b 1k
rd3_b s_d3_b d3_b 1k
rd4_b s_d4_b d4_b 1k
rd5_b s_d5_b d5_b 1k

* channels at the trim common mode
vsrc src 0 1.2
rin0 src in0 1k
rin1 src in1 1k
rin2 src in2 1k
rin3 src in3 1k

* pad and board
rpad pad padc 50
cpad padc 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) v(select) v(out) v(inp_ota) v(inp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
dc vpath 0 575 1
let level = v(inp_ota) - v(inp)
wrdata model_trim_levels.txt v(code) v(select) v(out) level v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
rusage totiter
.endc
