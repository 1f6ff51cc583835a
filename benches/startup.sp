bias start-up from a supply ramp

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

* supply ramp, enable through a resistor
Vdd vdda 0 pwl(0 0 100u {vdd})
Ren vdda en 100k
Vbias_supply vdda bias_supply 0

Xbias bias_supply 0 en vbp vbpc vcm iota icmp bostra_bias
Xota_load iota iota vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcomparator_load icmp icmp vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* measured source on its own group, the other six on a second one
Xmeasured vdda vbp vbpc measured unit_source
Vmeter measured line_low 0
Xlow line_low transistor_group
Xunit1 vdda vbp vbpc line_high unit_source
Xunit2 vdda vbp vbpc line_high unit_source
Xunit3 vdda vbp vbpc line_high unit_source
Xunit4 vdda vbp vbpc line_high unit_source
Xunit5 vdda vbp vbpc line_high unit_source
Xunit6 vdda vbp vbpc line_high unit_source
Xhigh line_high transistor_group

* abstol is lowered because gear stops with "timestep too small" on
* npn13G2 when the start-up latch flips at a few nA during slow ramps
.options method=gear reltol=1e-4 abstol=1e-14
.control
tran 0.5u 2m 0 2u
let iu = i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdda) iu
meas tran iu_end avg iu from=1.9m to=2m
meas tran ibias avg i(vbias_supply) from=1.9m to=2m
let iu_na = iu_end*1e9
let ibias_na = ibias*1e9

* a source that never started has no final value to settle to
if iu_na > 5
  let error = abs(iu/iu_end - 1)
  meas tran last_out when error=0.01 cross=last
  let settle_ms = last_out*1e3
else
  let settle_ms = 99
end
print settle_ms iu_na ibias_na
.endc
.end
