.subckt bostra_core VDDA VSSA VBP VBPC SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SWAP LINE_L LINE_H LINE_Z

* unit sources
XS0 VDDA VSSA VBP VBPC SEL0 QA QB bostra_core_source
XS1 VDDA VSSA VBP VBPC SEL1 QA QB bostra_core_source
XS2 VDDA VSSA VBP VBPC SEL2 QA QB bostra_core_source
XS3 VDDA VSSA VBP VBPC SEL3 QA QB bostra_core_source
XS4 VDDA VSSA VBP VBPC SEL4 QA QB bostra_core_source
XS5 VDDA VSSA VBP VBPC SEL5 QA QB bostra_core_source
XS6 VDDA VSSA VBP VBPC SEL6 QA QB bostra_core_source

* transistor A, ten instances
* selft=0 on every npn: self-heating at 0.3 uA is far below a millikelvin and stalls the transient
XQA0 QA QA LINE_Z VSSA npn13G2 selft=0 $ ten instances average the 10% per-instance area draw
XQA1 QA QA LINE_Z VSSA npn13G2 selft=0
XQA2 QA QA LINE_Z VSSA npn13G2 selft=0
XQA3 QA QA LINE_Z VSSA npn13G2 selft=0
XQA4 QA QA LINE_Z VSSA npn13G2 selft=0
XQA5 QA QA LINE_Z VSSA npn13G2 selft=0
XQA6 QA QA LINE_Z VSSA npn13G2 selft=0
XQA7 QA QA LINE_Z VSSA npn13G2 selft=0
XQA8 QA QA LINE_Z VSSA npn13G2 selft=0
XQA9 QA QA LINE_Z VSSA npn13G2 selft=0

* transistor B, ten instances
XQB0 QB QB LINE_Z VSSA npn13G2 selft=0
XQB1 QB QB LINE_Z VSSA npn13G2 selft=0
XQB2 QB QB LINE_Z VSSA npn13G2 selft=0
XQB3 QB QB LINE_Z VSSA npn13G2 selft=0
XQB4 QB QB LINE_Z VSSA npn13G2 selft=0
XQB5 QB QB LINE_Z VSSA npn13G2 selft=0
XQB6 QB QB LINE_Z VSSA npn13G2 selft=0
XQB7 QB QB LINE_Z VSSA npn13G2 selft=0
XQB8 QB QB LINE_Z VSSA npn13G2 selft=0
XQB9 QB QB LINE_Z VSSA npn13G2 selft=0

* swap buffer
XMSWN SWAPB SWAP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMSWP SWAPB SWAP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice n for mobility
XMSWN2 SWAPD SWAPB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSWP2 SWAPD SWAPB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sensing crossbar
* no dc current flows here, so the on-resistance adds nothing to the sampled delta-vbe. the devices are minimum
* size, because the gate current of each switch with its gate at VDDA flows into the diode nodes and moves the
* lines with the supply
XMLAN QA SWAPB LINE_L VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLAP QA SWAPD LINE_L VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ p half covers vbe near the n threshold
XMLBN QB SWAPD LINE_L VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLBP QB SWAPB LINE_L VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHAN QA SWAPD LINE_H VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHAP QA SWAPB LINE_H VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHBN QB SWAPB LINE_H VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHBP QB SWAPD LINE_H VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* transistor node capacitors
* the phase edges kick the lines while the top plate floats, and without these 200 fF the diode nodes
* are small enough that the npn13G2 model stops the transient with a timestep too small
XCDA QA VSSA cap_cmim w=11.5u l=11.5u $ 200 fF
XCDB QB VSSA cap_cmim w=11.5u l=11.5u

* estimated wire loads
XCWA QA VSSA cparasitic c=20f
XCWB QB VSSA cparasitic c=20f
XCWL LINE_L VSSA cparasitic c=30f
XCWH LINE_H VSSA cparasitic c=30f
.ends bostra_core

.subckt bostra_core_source VDDA VSSA VBP VBPC SEL QA QB
XMSRC NS VBP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long l for matching, moderate inversion at 45 nA
XMCAS NC VBPC NS VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode holds the source drain as vbe moves

* select buffer
XMIN SELB SEL VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMIP SELB SEL VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN2 SELD SELB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2 SELD SELB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* steering to a or b
XMTA QA SELB NC VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low drop at 0.3 uA
XMTB QB SELD NC VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bostra_core_source
