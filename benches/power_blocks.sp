power_blocks: analog supply current of each block while converting, transistors
* bostra_top_metered is spice/bostra_top.spice with a 1 ohm meter in the VDDA branch of each block,
* which tests/test_benches.py holds to the same instances and nets. the meters drop about 1 uV.
* 0 V sources as meters kept the 16-cycle run going past 30 minutes
.param len1=1 len0=0
.include $ROOT/benches/drive.inc

.subckt bostra_top_metered VDDA VSSA CLK EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SWAP RST CHOP BIT CLKD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 V16 V17 V18 V19 V20 V21 V22 V23
Rbias VDDA VDDA_BIAS 1
Rcore VDDA VDDA_CORE 1
Rarray VDDA VDDA_ARRAY 1
Rsc VDDA VDDA_SC 1
Rota VDDA VDDA_OTA 1
Rcmp VDDA VDDA_CMP 1
Rclk VDDA VDDA_CLK 1
XBIAS VDDA_BIAS VSSA EN VBP VBPC VCM IOTA ICMP bostra_bias
XCORE VDDA_CORE VSSA VBP VBPC SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SWAP LINE_L LINE_H VSSA bostra_core
XARRAY VDDA_ARRAY VSSA TOP LINE_L LINE_H VSSA PH1B PH2 PH2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 V0 V1 V2 V3 V4 V5 V6 V7 V8 V9 V10 V11 V12 V13 V14 V15 V16 V17 V18 V19 V20 V21 V22 V23 bostra_array
XSC VDDA_SC VSSA TOP VCM SUMP SUMN INP INN OUTP OUTN VOP VON PH1 PH1E PH2E RST CHOP bostra_sc
XOTA VDDA_OTA VSSA INP INN OUTP OUTN VCM IOTA bostra_ota
XCMP VDDA_CMP VSSA VOP VON STROBE ICMP BIT bostra_comparator
XCLK VDDA_CLK VSSA CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE CLKD bostra_clkgen
.ends bostra_top_metered

Xdut vdda 0 clk en sel0_in sel1_in sel2_in sel3_in sel4_in sel5_in sel6_in swap_in rst_in chop_in bit clkd
+ d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in d16_in d17_in d18_in d19_in d20_in d21_in d22_in d23_in
+ v0_in v1_in v2_in v3_in v4_in v5_in v6_in v7_in v8_in v9_in v10_in v11_in v12_in v13_in v14_in v15_in v16_in v17_in v18_in v19_in v20_in v21_in v22_in v23_in bostra_top_metered

.control
set probes = ( v(vdda) i(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) @r.xdut.rbias[i] @r.xdut.rcore[i] @r.xdut.rarray[i] @r.xdut.rsc[i] @r.xdut.rota[i] @r.xdut.rcmp[i] @r.xdut.rclk[i] )
save $probes
tran 1u 4.4m 0 1u
rusage all
set wr_singlescale
set wr_vecnames
wrdata samples.txt $probes
.endc
.end
