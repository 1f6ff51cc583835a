* whole-circuit harness: the drive of drive.inc and the device under test
* a deck defines the conversion length bits len1 and len0
.include $ROOT/benches/drive.inc

* device under test
.include $ROOT/spice/bostra_top.spice
Xdut vdda 0 clk en sel0_in sel1_in sel2_in sel3_in sel4_in sel5_in sel6_in swap_in rst_in chop_in bit clkd
+ d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in d16_in d17_in d18_in d19_in d20_in d21_in d22_in d23_in
+ v0_in v1_in v2_in v3_in v4_in v5_in v6_in v7_in v8_in v9_in v10_in v11_in v12_in v13_in v14_in v15_in v16_in v17_in v18_in v19_in v20_in v21_in v22_in v23_in bostra_top
