.subckt bostra_top VDDA VSSA CLK EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SWAP RST CHOP BIT CLKD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 V16 V17 V18 V19 V20 V21 V22 V23

XBIAS VDDA VSSA EN VBP VBPC VCM IOTA ICMP bostra_bias
* the emitters meet ground at one point, and the layout runs LINE_Z from there to the array as a kelvin line
XCORE VDDA VSSA VBP VBPC SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SWAP LINE_L LINE_H VSSA bostra_core
XARRAY VDDA VSSA TOP LINE_L LINE_H VSSA PH1B PH2 PH2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 V16 V17 V18 V19 V20 V21 V22 V23 bostra_array
XSC VDDA VSSA TOP VCM SUMP SUMN INP INN OUTP OUTN VOP VON PH1 PH1E PH2E RST CHOP bostra_sc
XOTA VDDA VSSA INP INN OUTP OUTN VCM IOTA bostra_ota
XCMP VDDA VSSA VOP VON STROBE ICMP BIT bostra_comparator
XCLK VDDA VSSA CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE CLKD bostra_clkgen
.ends bostra_top
