.subckt bostra_array VDDA VSSA TOP LINE_L LINE_H LINE_Z PH1B PH2 PH2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 V16 V17 V18 V19 V20 V21 V22 V23

* columns 0 to 11
XCOL0 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D0 V0 D12 V12 bostra_array_column
XCOL1 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D1 V1 D13 V13 bostra_array_column
XCOL2 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D2 V2 D14 V14 bostra_array_column
XCOL3 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D3 V3 D15 V15 bostra_array_column
XCOL4 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D4 V4 D16 V16 bostra_array_column
XCOL5 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D5 V5 D17 V17 bostra_array_column
XCOL6 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D6 V6 D18 V18 bostra_array_column
XCOL7 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D7 V7 D19 V19 bostra_array_column
XCOL8 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D8 V8 D20 V20 bostra_array_column
XCOL9 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D9 V9 D21 V21 bostra_array_column
XCOL10 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D10 V10 D22 V22 bostra_array_column
XCOL11 VDDA VSSA TOP LINE_L BUSH BUSZ PH1B D11 V11 D23 V23 bostra_array_column

* phase 2 bus switches
* one set serves every block, so a block reaches LINE_H or LINE_Z through its own mode switch and these in series
XMBHN BUSH PH2 LINE_H VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries up to 108 units
XMBHP BUSH PH2B LINE_H VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBZA BUSZ PH2 BZM VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ t switch, BUSZ sits at LINE_L in phase 1
XMBZB BZM PH2 LINE_Z VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBZC BZM PH2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up of the middle node
.ends bostra_array

.subckt bostra_array_column VDDA VSSA TOP LINE_L BUSH BUSZ PH1B DA VA DB VB

* block a, rows 0 to 8
XCA0 TOP BPA cap_cmim w=3.6u l=3.6u $ 20 fF unit, 0.27% sigma from the kit's 1%/sqrt(um2)
XCA1 TOP BPA cap_cmim w=3.6u l=3.6u
XCA2 TOP BPA cap_cmim w=3.6u l=3.6u
XCA3 TOP BPA cap_cmim w=3.6u l=3.6u
XCA4 TOP BPA cap_cmim w=3.6u l=3.6u
XCA5 TOP BPA cap_cmim w=3.6u l=3.6u
XCA6 TOP BPA cap_cmim w=3.6u l=3.6u
XCA7 TOP BPA cap_cmim w=3.6u l=3.6u
XCA8 TOP BPA cap_cmim w=3.6u l=3.6u
XSWA VDDA VSSA BPA LINE_L BUSH BUSZ PH1B DA VA bostra_array_switch

* block b, row 9
XCB9 TOP BPB cap_cmim w=3.6u l=3.6u
XSWB VDDA VSSA BPB LINE_L BUSH BUSZ PH1B DB VB bostra_array_switch
.ends bostra_array_column

.subckt bostra_array_switch VDDA VSSA BP LINE_L BUSH BUSZ PH1B D V

* mode driver
XMD1N DN D VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMD1P DN D VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice n for mobility

* bottom plate switches
* an off n switch with its gate and one terminal at ground leaks nanoamps at ff_hot out of the 0.1 to 0.6 Mohm
* diode lines, so the switches to LINE_L and BUSH are p devices held off with their gates high
XMLP BP PH1B LINE_L VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ phase 1 return, wide for 0.58 V at ss_cold
XMH1P BP V HM VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ idle hold, in series so that D and V both low turn it on without a decode gate
XMH2P HM D LINE_L VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP BP DN BUSH VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delta-vbe mode

* vbe mode
* a t switch, so the device on the plate side sees a negative gate-source voltage when off
XMZA BP V ZM VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZB ZM V BUSZ VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZC ZM V VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up of the middle node
.ends bostra_array_switch
