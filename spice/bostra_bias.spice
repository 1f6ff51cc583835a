.subckt bostra_bias VDDA VSSA EN VBP VBPC VCM IOTA ICMP

* an lv nmos with its gate at 0 leaks several nA at ff and 70 C, so every
* nmos switch that is off in normal operation is a minimum device

* enable
XMENP enable_bar EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives gates only
XMENN enable_bar EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMOFF VBP EN VDDA VDDA sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, tens of pA off leakage into VBP
XMCLR sink_gate enable_bar VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRST start enable_bar VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ptat core, 3 against 24 transistors
XMPS source_small VBP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source replica
XMCS base_small VBPC source_small VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit cascode replica
XMPL source_large VBP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCL resistor_top VBPC source_large VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPTAT resistor_top base_large VSSA rhigh w=0.5u l=18.24u b=19 $ 1.22 Mohm, 45 nA at 27 C

* ptat transistors, selft=0 because self-heating at these currents is far below a millikelvin
XQS1 base_small base_small VSSA VSSA npn13G2 selft=0
XQS2 base_small base_small VSSA VSSA npn13G2 selft=0
XQS3 base_small base_small VSSA VSSA npn13G2 selft=0
XQL1 base_large base_large VSSA VSSA npn13G2 selft=0
XQL2 base_large base_large VSSA VSSA npn13G2 selft=0
XQL3 base_large base_large VSSA VSSA npn13G2 selft=0
XQL4 base_large base_large VSSA VSSA npn13G2 selft=0
XQL5 base_large base_large VSSA VSSA npn13G2 selft=0
XQL6 base_large base_large VSSA VSSA npn13G2 selft=0
XQL7 base_large base_large VSSA VSSA npn13G2 selft=0
XQL8 base_large base_large VSSA VSSA npn13G2 selft=0
XQL9 base_large base_large VSSA VSSA npn13G2 selft=0
XQL10 base_large base_large VSSA VSSA npn13G2 selft=0
XQL11 base_large base_large VSSA VSSA npn13G2 selft=0
XQL12 base_large base_large VSSA VSSA npn13G2 selft=0
XQL13 base_large base_large VSSA VSSA npn13G2 selft=0
XQL14 base_large base_large VSSA VSSA npn13G2 selft=0
XQL15 base_large base_large VSSA VSSA npn13G2 selft=0
XQL16 base_large base_large VSSA VSSA npn13G2 selft=0
XQL17 base_large base_large VSSA VSSA npn13G2 selft=0
XQL18 base_large base_large VSSA VSSA npn13G2 selft=0
XQL19 base_large base_large VSSA VSSA npn13G2 selft=0
XQL20 base_large base_large VSSA VSSA npn13G2 selft=0
XQL21 base_large base_large VSSA VSSA npn13G2 selft=0
XQL22 base_large base_large VSSA VSSA npn13G2 selft=0
XQL23 base_large base_large VSSA VSSA npn13G2 selft=0
XQL24 base_large base_large VSSA VSSA npn13G2 selft=0

* amplifier
* the loads run at the current density of the unit source, so both drains of
* the pair sit at the same voltage. the strong drain-induced shift of these
* devices otherwise gives about 3 mV of offset that moves with VDDA
XMINP mirror resistor_top tail VSSA sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ large area for offset
XMINN VBP base_small tail VSSA sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMLOAD mirror mirror VDDA VDDA sg13_lv_pmos w=0.5u l=18u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit density at 5 nA
XMOUT VBP mirror VDDA VDDA sg13_lv_pmos w=0.5u l=18u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTAIL_1 tail sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA
XMTAIL_2 tail sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCCOMP VDDA VBP cap_cmim w=18u l=18u $ 0.49 pF, crossover well below the mirror pole

* reference and sinks
* the sink outputs are cascoded because the drain current of a 10 um lv nmos
* still rises by about 30% from 0.15 V to 0.8 V
XMPR source_reference VBP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCR reference_top VBPC source_reference VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRVCM reference_top cascode_gate VSSA rhigh w=0.5u l=40u b=46 $ 6.19 Mohm, centres VCM
XMNC_1 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 9 units of 5 nA
XMNC_2 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC_3 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC_4 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC_5 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC_6 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC_7 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC_8 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNC_9 cascode_gate cascode_gate sink_gate VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_1 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_2 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_3 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_4 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_5 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_6 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_7 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_8 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_9 sink_gate sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_1 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 units, 50 nA
XMOTA_2 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_3 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_4 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_5 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_6 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_7 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_8 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_9 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTA_10 sink_ota sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_1 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_2 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_3 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_4 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_5 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_6 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_7 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_8 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_9 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOTAC_10 IOTA cascode_gate sink_ota VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_1 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_2 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_3 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_4 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_5 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_6 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_7 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_8 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_9 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMP_10 sink_comparator sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_1 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_2 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_3 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_4 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_5 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_6 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_7 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_8 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_9 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCMPC_10 ICMP cascode_gate sink_comparator VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode gate
XMBC VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ strong inversion, about 0.2 V across the unit source
XMBS VBPC sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA

* common mode
XMFOL_1 VDDA reference_top VCM VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ density of the cascode diode
XMFOL_2 VDDA reference_top VCM VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFOL_3 VDDA reference_top VCM VSSA sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFOLS_1 VCM sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 15 nA, 2 Mohm source impedance
XMFOLS_2 VCM sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFOLS_3 VCM sink_gate VSSA VSSA sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCVCM VCM VSSA cap_cmim w=36.5u l=36.5u $ 2.0 pF

* start-up
* the latch powers up with start low, which turns the kick devices on, and
* flips once reference_top shows about half the final current. once flipped
* it holds itself with no current. reference_top is discharged while EN is
* low, otherwise a short low pulse leaves the detector tripped and the bias
* would not be kicked again
XCSTART start VSSA cap_cmim w=5u l=5u $ holds start low at power-up
XMUP start latch VDDA VDDA sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, loses the power-up race
XMHOLD latch start VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the detection threshold
XCLATCH latch VDDA cap_cmim w=3u l=3u $ lifts latch with the supply
XMDET latch reference_top detect VSSA sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats XMHOLD near half current
XMDEN detect EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMREF reference_top enable_bar VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP pull start VBP VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ kick, off with the gate above its source
XMKC pull start VBPC VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKEN pull EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
