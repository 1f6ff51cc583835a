array_alone: effective alpha ratio of the drawn array and its block switches alone, one BDWA cycle per bit value
* the static phase 2 solves of the array bench, on bostra_array alone, so that the row can be judged on
* the drawn cell without the integrator, which stays schematic
* in phase 2 the top switch joins TOP to the summing node; here TOP carries the integrating capacitor
* instead, so every block's charge becomes a voltage across the whole capacitance on TOP; the LINE_H and
* LINE_Z gains share that capacitance, so their ratio is the ratio of the two charges, as into the
* integrator
.options method=gear reltol=1e-4

* block modes of the control logic
.include $ROOT/benches/array_modes.inc

* supply and phases
Vdda vdda 0 {vdd}
Vph2 ph2 0 {vdd}
Vph1b ph1b 0 {vdd}
Vph2b ph2b 0 0

* core lines, with the diode impedances of the core, as in the array bench
Bline_l line_l_src 0 V=0.571 - 1.85e-3*temper
Bline_h line_h_src 0 V=0.571 - 1.85e-3*temper + 0.043*(temper + 273.15)/273.15
Vac_l line_l_src line_l_ac dc 0 ac 0
Vac_h line_h_src line_h_ac dc 0 ac 0
Vac_z 0 line_z_ac dc 0 ac 0
Rline_l line_l_ac line_l 600k
Rline_h line_h_ac line_h 100k
Rline_z line_z_ac line_z 20

* load of TOP
XCload top 0 cap_cmim w=23u l=23u $ one integrating capacitor of bostra_sc, 0.8 pF
Vcm vcm 0 0.41 $ the common mode that bostra_bias gives at tt
Rtop top vcm 1g $ sets TOP at dc, as the integrator's 1 Gohm does in the array bench

* device under test
Xarray vdda 0 top line_l line_h line_z ph1b ph2 ph2b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23 bostra_array

.control
* the figures are computed by the post script from this table, as in the array bench
save top
echo "bit pointer delta vbe" > gains.txt
foreach bitvalue 0 1
  foreach pointer 0 1 2 3 4 5 6 7 8 9 10 11
    alter vbit dc = $bitvalue
    alter vpointer dc = $pointer
    alter @vac_h[acmag] = 1
    alter @vac_z[acmag] = 0
    ac lin 1 10k 10k
    let delta = mag(v(top))
    set delta_text = "$&delta"
    alter @vac_h[acmag] = 0
    alter @vac_z[acmag] = 1
    ac lin 1 10k 10k
    let vbe = mag(v(top))
    echo "$bitvalue $pointer $delta_text $&vbe" >> gains.txt
    destroy all
  end
end
.endc
.end
