.subckt bostra_comparator VDDA VSSA INP INN STROBE ICMP BIT

* bias
XMREF ICMP ICMP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes the 50 nA sink from the bias
XMTAIL TAIL ICMP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 tail

* first stage
* pmos inputs suit the 0.4 V common mode of the integrator output
XMIP MIR INP TAIL VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ large area for offset
XMIN FIRST INN TAIL VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLD MIR MIR VSSA VSSA sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror load, single-ended gain
XMLO FIRST MIR VSSA VSSA sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
XMSN SECOND FIRST VSSA VSSA sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP SECOND ICMP VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 nA pull-up limits the stage current

* strobe driver
XMSTN STROBEB STROBE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMSTP STROBEB STROBE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master latch
* transparent while STROBE is high early in phase 1, when the integrator output stands still
XMTN SECOND STROBE HOLD VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little coupling when off
XMTP SECOND STROBEB HOLD VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIAN HOLDB HOLD VSSA VSSA sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, limits crowbar near balance
XMIAP HOLDB HOLD VDDA VDDA sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIBN FEED HOLDB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback
XMIBP FEED HOLDB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMFN FEED STROBEB HOLD VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFP FEED STROBE HOLD VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* master output
* the slave reads its own buffer, so the charge of the old slave state lands outside the master loop
* just as the master starts to regenerate
XMQN MASTER HOLDB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQP MASTER HOLDB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* slave latch
* takes the regenerated master state as STROBE closes, so BIT changes once a cycle and never sits between levels.
* its own feedback is weak, so while STROBE and the local STROBEB overlap on a slow edge the master buffer
* always wins
XMKN MASTER STROBEB SLAVE VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKP MASTER STROBE SLAVE VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJAN SLAVEB SLAVE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJAP SLAVEB SLAVE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMJBN SFEED SLAVEB VSSA VSSA sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak feedback, loses to MASTER
XMJBP SFEED SLAVEB VDDA VDDA sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGN SFEED STROBE SLAVE VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP SFEED STROBEB SLAVE VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer
XMON BIT SLAVE VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the logic input
XMOP BIT SLAVE VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
* each latch node gets its short wire, which also keeps a long time step from flipping a latch in simulation
XCW1 SECOND VSSA cparasitic c=2f
XCW2 HOLD VSSA cparasitic c=2f
XCW3 HOLDB VSSA cparasitic c=2f
XCW4 FEED VSSA cparasitic c=2f
XCW5 SLAVE VSSA cparasitic c=2f
XCW6 SLAVEB VSSA cparasitic c=2f
XCW7 SFEED VSSA cparasitic c=2f
XCW8 MASTER VSSA cparasitic c=2f
XCW9 STROBEB VSSA cparasitic c=2f
.ends bostra_comparator
