.subckt bostra_clkgen VDDA VSSA CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE CLKD

* clock input
XMCI1N CLKB CLK VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMCI1P CLKB CLK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCI2N CLKP CLKB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCI2P CLKP CLKB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* phase 1 branch
XMNAA A1 CLKP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAB A1 G2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAC A1 CLKP NAM VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNAD NAM G2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XME1AN E1B A1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XME1AP E1B A1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME1BN PH1E E1B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two top switches
XME1BP PH1E E1B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* the bottom plate pair is driven through two long inverters, so PH1E is fully low before PH1B starts to rise
XML1AN L1B PH1E VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, a few ns of lag at every corner
XML1AP L1B PH1E VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1BN L1 L1B VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML1BP L1 L1B VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1AN PH1B L1 VSSA VSSA sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ slow edge
XMP1AP PH1B L1 VDDA VDDA sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1BN PH1 PH1B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 24 blocks and the reset gate
XMP1BP PH1 PH1B VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* phase 1 gap delay
XMG1AN G1S PH1 VSSA VSSA sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, sets the non-overlap gap
XMG1AP G1S PH1 VDDA VDDA sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCG1 G1S VSSA cap_cmim w=8u l=8u $ 100 fF, about 30 ns with the 10 um devices
XMG1BN G1 G1S VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long l limits crowbar on the slow edge
XMG1BP G1 G1S VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* phase 2 branch
XMNBA A2 CLKB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNBB A2 G1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNBC A2 CLKB NBM VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNBD NBM G1 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XME2AN E2B A2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XME2AP E2B A2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME2BN PH2E E2B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two top switches
XME2BP PH2E E2B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML2AN L2B PH2E VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML2AP L2B PH2E VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2BN L2 L2B VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML2BP L2 L2B VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2AN PH2B L2 VSSA VSSA sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ slow edge
XMP2AP PH2B L2 VDDA VDDA sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2BN PH2 PH2B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the phase 2 bus switches
XMP2BP PH2 PH2B VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* phase 2 gap delay
XMG2AN G2S PH2 VSSA VSSA sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, sets the non-overlap gap
XMG2AP G2S PH2 VDDA VDDA sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCG2 G2S VSSA cap_cmim w=8u l=8u $ 100 fF
XMG2BN G2 G2S VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG2BP G2 G2S VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* strobe window
* STROBE opens once PH1B is low and closes when the logic clock delay node passes about a third of the
* supply, 1 to 3 us later, so the comparator output changes once a cycle while the analog side is quiet.
* gating by PH1B rather than G2 keeps the window inside phase 1, because G2 falls a few gates before PH1 rises
XMSTA STROBE TRIPN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSTB STROBE PH1B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSTC STROBE TRIPN STM VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMSTD STM PH1B VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* logic clock delay
* one 80 um device on each side charges 0.8 pF, so CLKD lags CLK by a few us. the stack of four 20 um
* devices that it replaces pumped its inner nodes to 2.8 V at every CLK edge
XMDN CD1 CLKP VSSA VSSA sg13_lv_nmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, one device so no inner node floats
XMDP CD1 CLKP VDDA VDDA sg13_lv_pmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ wider than n for mobility
XCD CD1 VSSA cap_cmim w=23u l=23u $ 0.8 pF
XMTRN TRIP CD1 VSSA VSSA sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong n, trips near a third of the supply
XMTRP TRIP CD1 VDDA VDDA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak p, limits crowbar on the slow edge
XMTIN TRIPN TRIP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTIP TRIPN TRIP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCD2N CD2 CD1 VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long l limits crowbar on the 2 us edge
XMCD2P CD2 CD1 VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCD3N CD3 CD2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCD3P CD3 CD2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCD4N CLKD CD3 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the logic clock input
XMCD4P CLKD CD3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
XCW1 PH1 VSSA cparasitic c=60f
XCW2 PH1B VSSA cparasitic c=60f
XCW3 PH2 VSSA cparasitic c=30f
XCW4 PH2B VSSA cparasitic c=30f
XCW5 PH1E VSSA cparasitic c=20f
XCW6 PH2E VSSA cparasitic c=20f
.ends bostra_clkgen
