.subckt bostra_ota VDDA VSSA INP INN OUTP OUTN VCM IOTA

* bias
XMREF IOTA IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 $ four 12.5 nA units, long for mirror accuracy
XMNBP NB IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit into the nmos diode
XMNBT NB NB NBS VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4 $ wide top of the self-cascode, same unit as the loads
XMNBB NBS NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4 $ long bottom, same unit as the loads

* input stage
XMTAIL TAIL IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 $ 25 nA tail
XM1 A1 INP TAIL TAIL sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, area for offset, width held down for gate leakage
XM2 A2 INN TAIL TAIL sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, area for offset, width held down for gate leakage
XM3T A1 NB S1 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5 $ self-cascode top, 5 units for 15.6 nA
XM3B S1 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=5 $ bottom sets the load offset, so long and large
XM4T A2 NB S2 VSSA sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5 $ self-cascode top, 5 units for 15.6 nA
XM4B S2 NB VSSA VSSA sg13_lv_nmos w=1u l=60u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=5 $ bottom sets the load offset, so long and large

* output stage
XM5 OUTP A1 VSSA VSSA sg13_lv_nmos w=0.4u l=12u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ narrow so a1 clears the load stack at ff
XM6 OUTN A2 VSSA VSSA sg13_lv_nmos w=0.4u l=12u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ narrow so a2 clears the load stack at ff
XM7 OUTP IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=6 $ 75 nA for the second pole
XM8 OUTN IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=6 $ 75 nA for the second pole
XRZ1 OUTP Z1 VSSA rhigh w=0.5u l=500u $ 1.6 Mohm at tt, about 1.5/gm5
XRZ2 OUTN Z2 VSSA rhigh w=0.5u l=500u $ 1.6 Mohm at tt, about 1.5/gm6
XCC1 Z1 A1 cap_cmim w=15.25u l=15.25u $ 0.35 pF, gbw near 180 kHz
XCC2 Z2 A2 cap_cmim w=15.25u l=15.25u $ 0.35 pF, gbw near 180 kHz

* common-mode feedback
* the reference side feeds both first-stage nodes and the sense side has seven times its w/l, so the pair
* can still lift a1 and a2 when a high input common mode starves the input pair (no stuck-high state).
XM9 CT1 IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 $ 25 nA per pair
XM10 CT2 IOTA VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 $ 25 nA per pair
XM11 VSSA OUTP CT1 CT1 sg13_lv_pmos w=3.5u l=2.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ sense, short to keep the output load small
XM12 A1 VCM CT1 CT1 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference half, 1.7 nA, kept small for a fast ct node
XM13 A2 VCM CT1 CT1 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference half, 1.7 nA, kept small for a fast ct node
XM14 VSSA OUTN CT2 CT2 sg13_lv_pmos w=3.5u l=2.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ sense, short to keep the output load small
XM15 A1 VCM CT2 CT2 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference half, 1.7 nA, kept small for a fast ct node
XM16 A2 VCM CT2 CT2 sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference half, 1.7 nA, kept small for a fast ct node
.ends bostra_ota
