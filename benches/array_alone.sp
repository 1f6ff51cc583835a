array_alone: effective alpha ratio of the drawn array and its block switches alone, one BDWA cycle per bit value
* the static phase 2 solves of the array bench, on bostra_array alone, so that the row can be judged on
* the drawn cell without the integrator, which stays schematic
* in phase 2 the top switch joins TOP to the summing node; here TOP carries the integrating capacitor
* instead, so every block's charge becomes a voltage across the whole capacitance on TOP; the LINE_H and
* LINE_Z gains share that capacitance, so their ratio is the ratio of the two charges, as into the
* integrator
.options method=gear reltol=1e-4

* block modes and core lines
.include $ROOT/benches/array_modes.inc

* supply and phases
Vdda vdda 0 {vdd}
Vph2 ph2 0 {vdd}
Vph1b ph1b 0 {vdd}
Vph2b ph2b 0 0

* load of TOP
XCload top 0 cap_cmim w=23u l=23u $ one integrating capacitor of bostra_sc, 0.8 pF
Vcm vcm 0 0.41 $ the common mode that bostra_bias gives at tt
Rtop top vcm 1g $ sets TOP at dc, as the integrator's 1 Gohm does in the array bench

* device under test
Xarray vdda 0 top line_l line_h line_z ph1b ph2 ph2b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23 bostra_array

.control
set gain_nodes = top
set gain_output = "v(top)"
* TOP follows Vcm through its 1 Gohm, less the off switches' leakage of tens of pA
set op_check = "(op1.top > 0.25) and (op1.top < 0.6)"
.endc
.include $ROOT/benches/array_solve.inc
.end
