.subckt bostra_ota VDDA VSSA INP INN OUTP OUTN VCM IOTA

* bias
XMREF_1 IOTA IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four 12.5 nA units, long for mirror accuracy
XMREF_2 IOTA IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREF_3 IOTA IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREF_4 IOTA IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBP NB IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit into the nmos diode
XMNBT_1 NB NB NBS VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide top of the self-cascode, same unit as the loads
XMNBT_2 NB NB NBS VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT_3 NB NB NBS VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT_4 NB NB NBS VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBB_1 NBS NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long bottom, same unit as the loads
XMNBB_2 NBS NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBB_3 NBS NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBB_4 NBS NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input stage
XMTAIL_1 TAIL IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 nA tail
XMTAIL_2 TAIL IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1 A1 INP TAIL TAIL sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, area for offset, width held down for gate leakage
XM2 A2 INN TAIL TAIL sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3T_1 A1 NB S1 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ self-cascode top, 5 units for 15.6 nA
XM3T_2 A1 NB S1 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3T_3 A1 NB S1 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3T_4 A1 NB S1 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3T_5 A1 NB S1 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3B_1 S1 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom sets the load offset, so long and large
XM3B_2 S1 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3B_3 S1 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3B_4 S1 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3B_5 S1 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4T_1 A2 NB S2 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4T_2 A2 NB S2 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4T_3 A2 NB S2 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4T_4 A2 NB S2 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4T_5 A2 NB S2 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4B_1 S2 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4B_2 S2 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4B_3 S2 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4B_4 S2 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4B_5 S2 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
XM5 OUTP A1 VSSA VSSA sg13_lv_nmos w=0.4u l=12u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ narrow so a1 and a2 clear the load stack at ff
XM6 OUTN A2 VSSA VSSA sg13_lv_nmos w=0.4u l=12u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM7_1 OUTP IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 75 nA for the second pole
XM7_2 OUTP IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7_3 OUTP IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7_4 OUTP IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7_5 OUTP IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7_6 OUTP IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8_1 OUTN IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8_2 OUTN IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8_3 OUTN IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8_4 OUTN IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8_5 OUTN IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8_6 OUTN IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRZ1 OUTP Z1 VSSA rhigh w=0.5u l=500u $ 1.6 Mohm at tt, about 1.5/gm of XM5 and XM6
XRZ2 OUTN Z2 VSSA rhigh w=0.5u l=500u
XCC1 Z1 A1 cap_cmim w=15.25u l=15.25u $ 0.35 pF, gbw near 180 kHz
XCC2 Z2 A2 cap_cmim w=15.25u l=15.25u

* common-mode feedback
* the reference side feeds both first-stage nodes and the sense side has seven times its w/l, so the pair
* can still lift a1 and a2 when a high input common mode starves the input pair (no stuck-high state).
XM9_1 CT1 IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 nA per pair
XM9_2 CT1 IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10_1 CT2 IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10_2 CT2 IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 VSSA OUTP CT1 CT1 sg13_lv_pmos w=3.5u l=2.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ sense, short to keep the output load small
XM12 A1 VCM CT1 CT1 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference half, 1.7 nA, kept small for a fast ct node
XM13 A2 VCM CT1 CT1 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 VSSA OUTN CT2 CT2 sg13_lv_pmos w=3.5u l=2.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XM15 A1 VCM CT2 CT2 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 A2 VCM CT2 CT2 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bostra_ota
