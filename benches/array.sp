array: effective alpha ratio of the array and switches into the integrator, one BDWA cycle per bit value
* the phase 2 configuration is held static, and the charge gain of LINE_H (delta-vbe units) and of LINE_Z (vbe units)
* into the integrator is taken from a 10 kHz small-signal solve at each of the 12 pointer positions of each bit value
.options method=gear reltol=1e-4

* block modes of the control logic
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

* core lines, with the diode impedances of the core
Bline_l line_l_src 0 V=0.571 - 1.85e-3*temper
Bline_h line_h_src 0 V=0.571 - 1.85e-3*temper + 0.043*(temper + 273.15)/273.15
Vac_l line_l_src line_l_ac dc 0 ac 0
Vac_h line_h_src line_h_ac dc 0 ac 0
Vac_z 0 line_z_ac dc 0 ac 0
Rline_l line_l_ac line_l 600k
Rline_h line_h_ac line_h 100k
Rline_z line_z_ac line_z 20

* device under test
Xarray vdda 0 top line_l line_h line_z ph1b ph2 ph2b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23 bostra_array
Xsc vdda 0 top vcm sump sumn inp inn outp outn vop von ph1 ph1e ph2e rst chop bostra_sc
Xota vdda 0 inp inn outp outn vcm iota bostra_ota
* 1 Gohm across each cint sets the summing nodes at dc and is common to both gains
Rdc_p sump von 1g
Rdc_n sumn vop 1g

.control
* the figures are computed by the post script from this table
* only the integrator outputs are kept, and every plot is freed after its row is written, because
* 96 solves with all nodes kept took about 1.4 GB
save vop von
echo "bit pointer delta vbe" > gains.txt
foreach bitvalue 0 1
  foreach pointer 0 1 2 3 4 5 6 7 8 9 10 11
    alter vbit dc = $bitvalue
    alter vpointer dc = $pointer
    alter @vac_h[acmag] = 1
    alter @vac_z[acmag] = 0
    ac lin 1 10k 10k
    let delta = mag(v(vop) - v(von))
    set delta_text = "$&delta"
    alter @vac_h[acmag] = 0
    alter @vac_z[acmag] = 1
    ac lin 1 10k 10k
    let vbe = mag(v(vop) - v(von))
    echo "$bitvalue $pointer $delta_text $&vbe" >> gains.txt
    destroy all
  end
end
.endc
.end
