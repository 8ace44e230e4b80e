* PUMOB trim search on the transistors by operating points
* Included after the corner's header, the cells and .csparam lines of the Schmitt trips (trip_up,
* trip_dn). The inverter keeps its last decision while out lies between the trips.
.include benches/include/controls.spice

.param code=32

* The plain Newton iteration never converges with the output open loop at a rail, so each
* operating point starts with gmin stepping.
.option noopiter

* supplies
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}

* buffer in trim mode
xctl vdd 0 en en_b trim trim_b ch0 ch1 ch2 ch3 d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+ pumob_static_controls l_en=1 l_trim=1 l_ch=0 code={code}
xbias vdd 0 en en_b trim_b vbp vbn vbnc vbpc vcm pumob_bias
xmux vdd 0 in0 in1 in2 in3 ch0 ch1 ch2 ch3 inp idle pumob_mux
xcore vdd 0 inp inn out vbp vbn vbnc vbpc trim_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b pumob_core
xsw vdd 0 en trim idle out inn inp pad vcm pumob_switches
xcmp vdd 0 vdd_logic out trim cmp pumob_schmitt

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

* six trials from 100000, the Schmitt inverter low before the first
let code = 32
let bit = 32
let decision = 0
while bit gt 0.5
  alterparam code = $&code
  reset
  op
  let level = v(out)
  if level gt trip_up
    let decision = 1
  end
  if level lt trip_dn
    let decision = 0
  end
  echo "search_trial = $&code"
  echo "search_out_v = $&level"
  echo "search_cmp = $&decision"
  if decision eq 1
    let code = code - bit
  end
  let bit = bit / 2
  if bit gt 0.5
    let code = code + bit
  end
end
echo "search_code = $&code"
.endc
