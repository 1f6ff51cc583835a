clkgen: phase timing, strobe window and logic clock delay, transistors

.options method=gear reltol=1e-4 itl1=1000

* supply, clock and enable
Vdda vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 10k
* phase 1 is cut to 10 us at the start, which the delay nodes settle well within
Vclk clk_src 0 pulse(0 {vdd} 10u 20n 20n 62.48u 125u)
Rclk clk_src clk 1k

* control lines held in a bit 1 cycle at pointer 0, reset asserted so the integrator is defined
Vhigh logic_high 0 {vdd}
Rrst logic_high rst 2k
Rchop 0 chop 2k
Rd0 0 d0 2k
Rv0 logic_high v0 2k
Rd12 0 d12 2k
Rv12 logic_high v12 2k
Rd1 logic_high d1 2k
Rd2 logic_high d2 2k
Rd3 logic_high d3 2k
Rd4 logic_high d4 2k
Rd5 logic_high d5 2k
Rd6 logic_high d6 2k
Rd7 logic_high d7 2k
Rd8 logic_high d8 2k
Rd9 logic_high d9 2k
Rd13 logic_high d13 2k
Rd14 logic_high d14 2k
Rd15 logic_high d15 2k
Rd16 logic_high d16 2k
Rd17 logic_high d17 2k
Rd18 logic_high d18 2k
Rd19 logic_high d19 2k
Rd20 logic_high d20 2k
Rd21 logic_high d21 2k
Rd10 0 d10 2k
Rd11 0 d11 2k
Rd22 0 d22 2k
Rd23 0 d23 2k
Rv1 0 v1 2k
Rv2 0 v2 2k
Rv3 0 v3 2k
Rv4 0 v4 2k
Rv5 0 v5 2k
Rv6 0 v6 2k
Rv7 0 v7 2k
Rv8 0 v8 2k
Rv9 0 v9 2k
Rv10 0 v10 2k
Rv11 0 v11 2k
Rv13 0 v13 2k
Rv14 0 v14 2k
Rv15 0 v15 2k
Rv16 0 v16 2k
Rv17 0 v17 2k
Rv18 0 v18 2k
Rv19 0 v19 2k
Rv20 0 v20 2k
Rv21 0 v21 2k
Rv22 0 v22 2k
Rv23 0 v23 2k

* diode lines at their typical levels and impedances
Vline_l line_l_src 0 0.55
Rline_l line_l_src line_l 500k
Vline_h line_h_src 0 0.6
Rline_h line_h_src line_h 100k
Xcl line_l 0 cap_cmim w=10u l=10u
Xch line_h 0 cap_cmim w=10u l=10u

* device under test and every block that its phases drive
Xclk vdda 0 clk ph1 ph1b ph1e ph2 ph2b ph2e strobe clkd bostra_clkgen
Xbias vdda 0 en vbp vbpc vcm iota icmp bostra_bias
Xarray vdda 0 top line_l line_h 0 ph1b ph2 ph2b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 v18 v19 v20 v21 v22 v23 bostra_array
Xsc vdda 0 top vcm sump sumn inp inn outp outn vop von ph1 ph1e ph2e rst chop bostra_sc
Xota vdda 0 inp inn outp outn vcm iota bostra_ota
Xcmp vdda 0 vop von strobe icmp bit bostra_comparator

* logic clock input, a standard cell inverter and its wire
Xlogic_n clkd_buffered clkd 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
Xlogic_p clkd_buffered clkd vdda vdda sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
Xclkd_wire clkd 0 cparasitic c=20f

.control
save v(vdda) v(clk) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2b) v(ph2e) v(strobe) v(clkd)
tran 10n 80u 0 2u
rusage all
let low = 0.1*v(vdda)[0]
let half = 0.5*v(vdda)[0]
let high = 0.9*v(vdda)[0]

* phase 1 to phase 2, clock rising
meas tran clk_rise when v(clk)=$&half rise=1
meas tran ph1e_off when v(ph1e)=$&low fall=1
meas tran ph1_off when v(ph1)=$&low fall=1
meas tran ph1b_off when v(ph1b)=$&high rise=1
meas tran ph1_leave when v(ph1)=$&high fall=1
meas tran ph1b_leave when v(ph1b)=$&low rise=1
meas tran ph2e_on when v(ph2e)=$&low rise=1
meas tran ph2_on when v(ph2)=$&low rise=1
meas tran ph2b_on when v(ph2b)=$&high fall=1
meas tran clkd_up when v(clkd)=$&half rise=1

* phase 2 to phase 1, clock falling
meas tran clk_fall when v(clk)=$&half fall=1
meas tran ph2e_off when v(ph2e)=$&low fall=1
meas tran ph2_off when v(ph2)=$&low fall=1
meas tran ph2b_off when v(ph2b)=$&high rise=1
meas tran ph2_leave when v(ph2)=$&high fall=1
meas tran ph2b_leave when v(ph2b)=$&low rise=1
meas tran ph1e_on when v(ph1e)=$&low rise=1
meas tran ph1_on when v(ph1)=$&low rise=1
meas tran ph1b_on when v(ph1b)=$&high fall=1
meas tran strobe_on when v(strobe)=$&low rise=1
meas tran strobe_off when v(strobe)=$&low fall=1
meas tran clkd_down when v(clkd)=$&half fall=1

* the latest release of one phase against the earliest drive of the other
let phase1_off = max(max(ph1e_off, ph1_off), ph1b_off)
let phase2_on = min(min(ph2e_on, ph2_on), ph2b_on)
let phase2_off = max(max(ph2e_off, ph2_off), ph2b_off)
let phase1_on = min(min(ph1e_on, ph1_on), ph1b_on)
let gap_ns = 1e9*min(phase2_on - phase1_off, phase1_on - phase2_off)

* the top plate switch is fully off before the bottom plate drive has moved a tenth of the supply
let lead1 = min(ph1_leave, ph1b_leave) - ph1e_off
let lead2 = min(ph2_leave, ph2b_leave) - ph2e_off
let lead_ns = 1e9*min(lead1, lead2)

let strobe_open_ns = 1e9*(strobe_on - phase1_on)
let strobe_margin_us = 1e6*(clkd_down - strobe_off)
let strobe_width_us = 1e6*(strobe_off - strobe_on)
let clkd_rise_us = 1e6*(clkd_up - clk_rise)
let clkd_fall_us = 1e6*(clkd_down - clk_fall)
echo "gap_ns = $&gap_ns"
echo "lead_ns = $&lead_ns"
echo "strobe_open_ns = $&strobe_open_ns"
echo "strobe_margin_us = $&strobe_margin_us"
echo "strobe_width_us = $&strobe_width_us"
echo "clkd_rise_us = $&clkd_rise_us"
echo "clkd_fall_us = $&clkd_fall_us"
.endc
.end
