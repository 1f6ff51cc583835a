core: sensed lines against the transistor nodes, transistors
* the crossbar carries no dc current, so each line must read its transistor node exactly; any drop here comes
* from leakage of the array switches through the crossbar into the 0.1 to 0.6 Mohm diode nodes
.options method=gear reltol=1e-4 itl1=1000
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vswap swap 0 0

* array in phase 2 of a bit 0 cycle, top plate at vcm
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
VD0 d0 0 0
VV0 v0 0 {vdd}
VD1 d1 0 {vdd}
VV1 v1 0 0
VD2 d2 0 {vdd}
VV2 v2 0 0
VD3 d3 0 {vdd}
VV3 v3 0 0
VD4 d4 0 {vdd}
VV4 v4 0 0
VD5 d5 0 {vdd}
VV5 v5 0 0
VD6 d6 0 {vdd}
VV6 v6 0 0
VD7 d7 0 {vdd}
VV7 v7 0 0
VD8 d8 0 {vdd}
VV8 v8 0 0
VD9 d9 0 {vdd}
VV9 v9 0 0
VD10 d10 0 {vdd}
VV10 v10 0 0
VD11 d11 0 {vdd}
VV11 v11 0 0
VD12 d12 0 0
VV12 v12 0 0
VD13 d13 0 {vdd}
VV13 v13 0 0
VD14 d14 0 {vdd}
VV14 v14 0 0
VD15 d15 0 {vdd}
VV15 v15 0 0
VD16 d16 0 {vdd}
VV16 v16 0 0
VD17 d17 0 {vdd}
VV17 v17 0 0
VD18 d18 0 {vdd}
VV18 v18 0 0
VD19 d19 0 {vdd}
VV19 v19 0 0
VD20 d20 0 {vdd}
VV20 v20 0 0
VD21 d21 0 {vdd}
VV21 v21 0 0
VD22 d22 0 0
VV22 v22 0 0
VD23 d23 0 0
VV23 v23 0 0

Xbias vdda 0 en vbp vbpc vcm iota icmp bostra_bias
Xcore vdda 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 swap line_l line_h 0 bostra_core
Xarray vdda 0 vcm line_l line_h 0 ph1b ph2 ph2b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23 bostra_array
* the bias's own ota and comparator loads
XMota iota iota vdda vdda sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcmp icmp icmp vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delta-vbe of a 1 to 6 current ratio at the run temperature
Bdvbe_ideal dvbe_ideal 0 V=8.617333e-5*(temper + 273.15)*ln(6)

.control
* a zero-current solution reads every line at the transistor node, so each state must first show a
* running bias: supply current, a vbe and a delta-vbe within 20% of the 1 to 6 ratio
let supply_floor = 200e-9
let dvbe_share = 0.2

op
let low_a = abs(v(line_l) - v(xcore.qa))
let high_b = abs(v(line_h) - v(xcore.qb))
let vbe_swap0 = v(line_l)
let supply_na = -1e9*i(vdda)
let dvbe_ratio = (v(line_h) - v(line_l))/v(dvbe_ideal)
echo "swap 0: supply $&supply_na nA, delta-vbe $&dvbe_ratio of the ideal"
if (-i(vdda) < supply_floor) | (v(line_l) < 0.3) | (v(line_l) > 0.9) | (abs(dvbe_ratio - 1) > dvbe_share)
  echo "error: bias or core lines off with swap 0"
  quit 1
end
let high = v(vdda)
alter vswap dc = $&high
alter vsel0 dc = 0
alter vsel1 dc = $&high
alter vsel2 dc = $&high
alter vsel3 dc = $&high
alter vsel4 dc = $&high
alter vsel5 dc = $&high
alter vsel6 dc = $&high
op
let low_b = abs(v(line_l) - v(xcore.qb))
let high_a = abs(v(line_h) - v(xcore.qa))
let supply_na = -1e9*i(vdda)
let dvbe_ratio = (v(line_h) - v(line_l))/v(dvbe_ideal)
echo "swap 1: supply $&supply_na nA, delta-vbe $&dvbe_ratio of the ideal"
if (-i(vdda) < supply_floor) | (v(line_l) < 0.3) | (v(line_l) > 0.9) | (abs(dvbe_ratio - 1) > dvbe_share)
  echo "error: bias or core lines off with swap 1"
  quit 1
end
let line_error_uv = 1e6*max(max(op1.low_a, op1.high_b), max(low_b, high_a))
let vbe_mv = 1e3*v(line_l)
let dvbe_mv = 1e3*(v(line_h) - v(line_l))
let swap_vbe_uv = 1e6*(v(line_l) - op1.vbe_swap0)
echo "line_error_uv = $&line_error_uv"
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "swap_vbe_uv = $&swap_vbe_uv"
.endc
.end
