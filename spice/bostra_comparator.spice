.subckt bostra_comparator VDDA VSSA INP INN STROBE ICMP BIT

* preamplifier bias
XMREF ICMP ICMP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes the 50 nA sink from the bias
XMTAIL TAIL ICMP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 tail

* preamplifier
* pmos inputs suit the 0.4 V common mode of the integrator output
XMIP PAN INP TAIL VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ large area for offset
XMIN PAP INN TAIL VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLDP PAN PAN VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode load
XMLDN PAP PAP VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLXP PAN PAP VSSA VSSA sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.7 of the diode, gain about 3
XMLXN PAP PAN VSSA VSSA sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* strobe driver
XMSN STROBEB STROBE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMSP STROBEB STROBE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* latch
* a pmos-input strongarm, because the preamplifier outputs sit about 0.3 V above ground
XMLT LTAIL STROBEB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLIP LX1 PAN LTAIL VDDA sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ longer than minimum for latch offset
XMLIN LX2 PAP LTAIL VDDA sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXPA OUTA OUTB LX1 VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMXPB OUTB OUTA LX2 VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMXNA OUTA OUTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXNB OUTB OUTA VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRA OUTA STROBEB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset low
XMRB OUTB STROBEB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRC LX1 STROBEB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRD LX2 STROBEB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold latch
* nor pair, so the reset state of the strongarm (both low) holds the last decision
XMH1A Q OUTB H1 VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMH1B H1 QB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMH1C Q OUTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH1D Q QB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH2A QB OUTA H2 VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMH2B H2 Q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMH2C QB OUTA VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMH2D QB Q VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer
XMON BIT QB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the logic input
XMOP BIT QB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bostra_comparator
