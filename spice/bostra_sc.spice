.subckt bostra_sc VDDA VSSA TOP VCM SUMP SUMN INP INN OUTP OUTN VOP VON PH1 PH1E PH2E RST CHOP

* top plate switches
* small, so little charge is injected and little gate current reaches the summing nodes in phase 2
XMT2 TOP PH2E SUMP VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT1 TOP PH1E VCM VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ vcm near 0.4 V suits an n switch
XMD2 DTOP PH2E SUMN VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy twin of XMT2
XMD1 DTOP PH1E VCM VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 120-unit dummy
XDUM0 DTOP VSSA bostra_sc_dummy_column
XDUM1 DTOP VSSA bostra_sc_dummy_column
XDUM2 DTOP VSSA bostra_sc_dummy_column
XDUM3 DTOP VSSA bostra_sc_dummy_column
XDUM4 DTOP VSSA bostra_sc_dummy_column
XDUM5 DTOP VSSA bostra_sc_dummy_column
XDUM6 DTOP VSSA bostra_sc_dummy_column
XDUM7 DTOP VSSA bostra_sc_dummy_column
XDUM8 DTOP VSSA bostra_sc_dummy_column
XDUM9 DTOP VSSA bostra_sc_dummy_column
XDUM10 DTOP VSSA bostra_sc_dummy_column
XDUM11 DTOP VSSA bostra_sc_dummy_column

* integrating capacitors
XCIP SUMP VON cap_cmim w=23u l=23u $ 40 units, 0.8 pF
XCIN SUMN VOP cap_cmim w=23u l=23u

* reset gate
* the reset closes only while PH1 is high, so a late int_rst can never short the integrator in phase 2
XMRA1 RSTN RST RSTM VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair doubled
XMRA2 RSTM PH1 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRA3 RSTN RST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRA4 RSTN PH1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRI1 RSTQ RSTN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMRI2 RSTQ RSTN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset switches
* every terminal stays near vcm, above 0.3 V, so the off switch leaks no junction current into the summing node
XMRP SUMP RSTQ VON VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN SUMN RSTQ VOP VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* chop drivers
XMC1N CHOPB CHOP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1P CHOPB CHOP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC2N CHOPD CHOPB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2P CHOPD CHOPB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input chopper
* minimum devices, because the gate current of a switch with its gate at VDDA flows into the summing node and
* moves its common mode with the supply. they drive only the amplifier's gates
XMIAN SUMP CHOPB INP VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ straight
XMIAP SUMP CHOPD INP VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIBN SUMN CHOPB INN VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIBP SUMN CHOPD INN VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMICN SUMP CHOPD INN VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ crossed
XMICP SUMP CHOPB INN VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIDN SUMN CHOPD INP VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIDP SUMN CHOPB INP VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output chopper
* transmission gates keep the on-resistance low at 1.1 V, because the output pair sits inside the amplifier loop
XMOAN OUTN CHOPB VON VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ straight
XMOAP OUTN CHOPD VON VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOBN OUTP CHOPB VOP VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOBP OUTP CHOPD VOP VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOCN OUTP CHOPD VON VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ crossed
XMOCP OUTP CHOPB VON VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMODN OUTN CHOPD VOP VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMODP OUTN CHOPB VOP VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
* the dummy's top plate wiring is not drawn, and the supply shift is checked with its load anywhere from 40 to 120 fF
XCWT DTOP VSSA cparasitic c=60f
XCWSP SUMP VSSA cparasitic c=15f
XCWSN SUMN VSSA cparasitic c=15f
XCWOP VOP VSSA cparasitic c=15f
XCWON VON VSSA cparasitic c=15f
.ends bostra_sc

.subckt bostra_sc_dummy_column DTOP BOTTOM
XCD0 DTOP BOTTOM cap_cmim w=3.6u l=3.6u $ same unit as the array
XCD1 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD2 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD3 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD4 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD5 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD6 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD7 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD8 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
XCD9 DTOP BOTTOM cap_cmim w=3.6u l=3.6u
.ends bostra_sc_dummy_column
