bias loop phase margin

.subckt unit_source vdda vbp vbpc drain
Xsource mid vbp vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcascode drain vbpc mid vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt transistor_group line
XQ1 line line 0 0 npn13G2 selft=0
XQ2 line line 0 0 npn13G2 selft=0
XQ3 line line 0 0 npn13G2 selft=0
XQ4 line line 0 0 npn13G2 selft=0
XQ5 line line 0 0 npn13G2 selft=0
XQ6 line line 0 0 npn13G2 selft=0
XQ7 line line 0 0 npn13G2 selft=0
XQ8 line line 0 0 npn13G2 selft=0
XQ9 line line 0 0 npn13G2 selft=0
XQ10 line line 0 0 npn13G2 selft=0
.ends

* bias with the core's seven sources and the two diode loads
.subckt loaded_bias vdda en vbp bias_supply ota_supply comparator_supply measured line_low
Xbias bias_supply 0 en vbp vbpc vcm iota icmp bostra_bias
Xota_load iota iota ota_supply vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcomparator_load icmp icmp comparator_supply vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xunit0 vdda vbp vbpc measured unit_source
Xlow line_low transistor_group
Xunit1 vdda vbp vbpc line_high unit_source
Xunit2 vdda vbp vbpc line_high unit_source
Xunit3 vdda vbp vbpc line_high unit_source
Xunit4 vdda vbp vbpc line_high unit_source
Xunit5 vdda vbp vbpc line_high unit_source
Xunit6 vdda vbp vbpc line_high unit_source
Xhigh line_high transistor_group
.ends

Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Vbias_supply vdda bias_supply 0
Vota_supply vdda ota_supply 0
Vcomparator_supply vdda comparator_supply 0
Vmeter measured line_low 0

* the amplifier drives VBP directly, so its loop is broken at the amplifier
* output with blackman's relation T = Zdead/Zclosed - 1 at VBP. shorting VBP
* stops every path. the dead copy holds both amplifier inputs and the tail
* gate, so the positive (transistor side) and negative (resistor side)
* feedback paths are both inside T.
Xclosed vdda en vbp bias_supply ota_supply comparator_supply measured line_low loaded_bias
Iclosed 0 vbp dc 0 ac 1

Xdead vdda en vbp_dead vdda vdda vdda line_dead line_dead loaded_bias
Idead 0 vbp_dead dc 0 ac 1
Chold_small xdead.xbias.base_small 0 1
Chold_large xdead.xbias.resistor_top 0 1
Chold_tail xdead.xbias.sink_gate 0 1

.options method=gear reltol=1e-4
.control
op
let iu_na = i(vmeter)*1e9
let ibias_na = i(vbias_supply)*1e9
let iota_na = i(vota_supply)*1e9
let icmp_na = i(vcomparator_supply)*1e9
let vcm_v = v(xclosed.vcm)
print iu_na ibias_na iota_na icmp_na vcm_v

* an operating point in the zero-current state, or a dead copy that found
* another one, gives no margin
set biased = 1
if (iu_na < 5) | (abs(v(vbp) - v(vbp_dead)) > 1e-3)
  set biased = 0
end

ac dec 40 10 100meg
let loop = v(vbp_dead)/v(vbp) - 1
let loop_mag = abs(loop)
let loop_phase = 180*cph(loop)/pi
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1
let pm_deg = 180 + phase_at_ugf
if $biased = 0
  let pm_deg = 0
end
let dc_gain_db = db(loop_mag[0])
print pm_deg dc_gain_db
.endc
.end
