array: effective alpha ratio of the array and switches into the integrator, one BDWA cycle per bit value
* the phase 2 configuration is held static, and the charge gain of LINE_H (delta-vbe units) and of LINE_Z (vbe units)
* into the integrator is taken from a 10 kHz small-signal solve at each of the 12 pointer positions of each bit value
.options method=gear reltol=1e-4

* block modes and core lines
.include $ROOT/benches/array_modes.inc

* supply, phases and bias
Vdda vdda 0 {vdd}
Vph1 ph1 0 0
Vph1e ph1e 0 0
Vph2 ph2 0 {vdd}
Vph1b ph1b 0 {vdd}
Vph2b ph2b 0 0
Vph2e ph2e 0 {vdd}
Vrst rst 0 0
Vchop chop 0 0
Xbias vdda 0 vdda vbp vbpc vcm iota icmp bostra_bias
XMcmp icmp icmp vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* device under test
Xarray vdda 0 top line_l line_h line_z ph1b ph2 ph2b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23 bostra_array
Xsc vdda 0 top vcm sump sumn inp inn outp outn vop von ph1 ph1e ph2e rst chop bostra_sc
Xota vdda 0 inp inn outp outn vcm iota bostra_ota
* 1 Gohm across each cint sets the summing nodes at dc and is common to both gains
Rdc_p sump von 1g
Rdc_n sumn vop 1g
* ngspice's transient fallback once left a solve with the outputs near 40 mV and VCM at 0.8 V, a point short
* of dc (failures note, array bench with the integrator); the nodesets start every solve's Newton at the common
* mode that bostra_bias gives (390 to 440 mV over the corners), and op_check below rejects a solve that is
* not at the converter's common mode
.nodeset v(vcm)=0.41 v(top)=0.41 v(xsc.dtop)=0.41 v(sump)=0.41 v(sumn)=0.41 v(inp)=0.41 v(inn)=0.41
+ v(vop)=0.41 v(von)=0.41 v(outp)=0.41 v(outn)=0.41

.control
set gain_nodes = ( vop von vcm )
set gain_output = "v(vop) - v(von)"
* the common-mode loop holds the outputs' mean at VCM, the 1 Gohm resistors hold the summing nodes at the
* outputs, and VCM sits below its follower's gate, so VCM stays between 0.25 and 0.6 V
set op_check = "(abs(op1.vop + op1.von - 2*op1.vcm) < 0.04) and (abs(op1.vop - op1.von) < 0.05) and (op1.vcm > 0.25) and (op1.vcm < 0.6)"
.endc
.include $ROOT/benches/array_solve.inc
.end
