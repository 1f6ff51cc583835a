* whole-circuit drive: supplies, clock, enable and control logic through d_cosim
* a deck defines the conversion length bits len1 and len0

* both supplies ramp from zero, so the operating point is the unpowered circuit, and EN rises
* after the ramp, before the first CLK edge, so the bias and the OTA start at full supply
* the shared solver settings of the whole-circuit decks: gear at reltol 1e-3 with the KLU solver,
* which factors this matrix about five times faster than the default Sparse 1.3. chgtol keeps its
* default: the tenfold floor tried before hid every node under about 100 fF from the step control, and
* a conversion stopped after a 0.6 us step had crossed the whole CLKD chain. trtol stays at the 1 that
* ngspice sets once XSPICE devices are present; with trtol 7 the power deck stopped at a STROBE edge.
* the failures note on whole-circuit numerics has the reference runs behind these settings
.options method=gear reltol=1e-3 klu

* supplies
Vdda vdda 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})

* clock and enable
.include $ROOT/benches/stimulus.inc
Rclk clk_src clk 1k
Ren en_src en 10k
Vlen1 len1 0 {len1*vddd}
Vlen0 len0 0 {len0*vddd}

* control logic
* the logic's own output stage is the dac bridge, and 2 kohm stands for its drive strength and wiring
Ain [clkd en en len1 len0 bit] [clk_d rstn_d en_d len1_d len0_d bit_d] logic_in
Actrl [clk_d rstn_d en_d len1_d len0_d bit_d]
+ [d23_d d22_d d21_d d20_d d19_d d18_d d17_d d16_d d15_d d14_d d13_d d12_d
+ d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ v23_d v22_d v21_d v20_d v19_d v18_d v17_d v16_d v15_d v14_d v13_d v12_d
+ v11_d v10_d v9_d v8_d v7_d v6_d v5_d v4_d v3_d v2_d v1_d v0_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d swap_d rst_d chop_d code10_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d done_d] bostra_ctrl_model
Aout [d23_d d22_d d21_d d20_d d19_d d18_d d17_d d16_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d v23_d v22_d v21_d v20_d v19_d v18_d v17_d v16_d v15_d v14_d v13_d v12_d v11_d v10_d v9_d v8_d v7_d v6_d v5_d v4_d v3_d v2_d v1_d v0_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d swap_d rst_d chop_d
+ code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 v23 v22 v21 v20 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 sel6 sel5 sel4 sel3 sel2 sel1 sel0 swap rst chop
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done] logic_out
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model bostra_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bostra_ctrl_cosim.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
Rd23 d23 d23_in 2k
Rd22 d22 d22_in 2k
Rd21 d21 d21_in 2k
Rd20 d20 d20_in 2k
Rd19 d19 d19_in 2k
Rd18 d18 d18_in 2k
Rd17 d17 d17_in 2k
Rd16 d16 d16_in 2k
Rd15 d15 d15_in 2k
Rd14 d14 d14_in 2k
Rd13 d13 d13_in 2k
Rd12 d12 d12_in 2k
Rd11 d11 d11_in 2k
Rd10 d10 d10_in 2k
Rd9 d9 d9_in 2k
Rd8 d8 d8_in 2k
Rd7 d7 d7_in 2k
Rd6 d6 d6_in 2k
Rd5 d5 d5_in 2k
Rd4 d4 d4_in 2k
Rd3 d3 d3_in 2k
Rd2 d2 d2_in 2k
Rd1 d1 d1_in 2k
Rd0 d0 d0_in 2k
Rv23 v23 v23_in 2k
Rv22 v22 v22_in 2k
Rv21 v21 v21_in 2k
Rv20 v20 v20_in 2k
Rv19 v19 v19_in 2k
Rv18 v18 v18_in 2k
Rv17 v17 v17_in 2k
Rv16 v16 v16_in 2k
Rv15 v15 v15_in 2k
Rv14 v14 v14_in 2k
Rv13 v13 v13_in 2k
Rv12 v12 v12_in 2k
Rv11 v11 v11_in 2k
Rv10 v10 v10_in 2k
Rv9 v9 v9_in 2k
Rv8 v8 v8_in 2k
Rv7 v7 v7_in 2k
Rv6 v6 v6_in 2k
Rv5 v5 v5_in 2k
Rv4 v4 v4_in 2k
Rv3 v3 v3_in 2k
Rv2 v2 v2_in 2k
Rv1 v1 v1_in 2k
Rv0 v0 v0_in 2k
Rsel6 sel6 sel6_in 2k
Rsel5 sel5 sel5_in 2k
Rsel4 sel4 sel4_in 2k
Rsel3 sel3 sel3_in 2k
Rsel2 sel2 sel2_in 2k
Rsel1 sel1 sel1_in 2k
Rsel0 sel0 sel0_in 2k
Rswap swap swap_in 2k
Rrst rst rst_in 2k
Rchop chop chop_in 2k
