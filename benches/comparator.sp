comparator: decisions on small inputs at the integrator common mode, transistors

.options method=gear reltol=1e-4 itl1=1000
.param small=1m large=200m

* supply, clock and enable
Vdda vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 10k
* phase 1 is cut to 10 us at the start, which the delay nodes settle well within
Vclk clk_src 0 pulse(0 {vdd} 10u 20n 20n 62.48u 125u)
Rclk clk_src clk 1k

* bias, with the ota's reference diodes on IOTA
Xbias vdda 0 en vbp vbpc vcm iota icmp bostra_bias
Xota_ref1 iota iota vdda vdda sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xota_ref2 iota iota vdda vdda sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xota_ref3 iota iota vdda vdda sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xota_ref4 iota iota vdda vdda sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrator outputs
* each side rides on VCM and moves in phase 2 with 5 us edges, the settling of the integrator, behind the
* ota's output resistance and the 0.8 pF integrating capacitor. decisions: +small -small +large -small -large +small
Vinp inp_src vcm pwl(0 0 20u 0 25u {small/2} 145u {small/2} 150u {-small/2} 270u {-small/2} 275u {large/2}
+ 395u {large/2} 400u {-small/2} 520u {-small/2} 525u {-large/2} 645u {-large/2} 650u {small/2} 705u {small/2} 710u 0)
Vinn inn_src vcm pwl(0 0 20u 0 25u {-small/2} 145u {-small/2} 150u {small/2} 270u {small/2} 275u {-large/2}
+ 395u {-large/2} 400u {small/2} 520u {small/2} 525u {large/2} 645u {large/2} 650u {-small/2} 705u {-small/2} 710u 0)

* offset ramps in the next phase 2, up and then down at 1.6 mV/us
Vtrim inp_trim inp_src pwl(0 0 762u 0 765u -20m 790u 20m 792u 20m 817u -20m 819u 0)
Rinp inp_trim vop 100k
Rinn inn_src von 100k
Xcip vop 0 cap_cmim w=23u l=23u
Xcin von 0 cap_cmim w=23u l=23u

* device under test and its strobe
Xcmp vdda 0 vop von strobe icmp bit bostra_comparator
Xclk vdda 0 clk ph1 ph1b ph1e ph2 ph2b ph2e strobe clkd bostra_clkgen

* logic inputs, a standard cell inverter and its wire on each
Xbit_n bit_buffered bit 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
Xbit_p bit_buffered bit vdda vdda sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
Xbit_wire bit 0 cparasitic c=20f
Xclkd_n clkd_buffered clkd 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
Xclkd_p clkd_buffered clkd vdda vdda sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
Xclkd_wire clkd 0 cparasitic c=20f

* the step is capped at 0.1 us, because with 2 us the opaque master latch flipped by itself in a quiet phase 2
* in one mismatch sample, and did not with the smaller cap
.control
save v(vdda) v(clk) v(clkd) v(bit) v(strobe) v(inp_trim) v(inp_src) v(xcmp.second)
tran 20n 820u 0 0.1u
let low = 0.1*v(vdda)[0]
let half = 0.5*v(vdda)[0]
let high = 0.9*v(vdda)[0]

* bit where the logic samples it, against the sign of each input
let expected = vector(6)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let errors = 0
let index = 0
repeat 6
  let edge = index + 1
  meas tran sample_time when v(clkd)=$&half fall=$&edge
  meas tran bit_level find v(bit) at=$&sample_time
  if expected[index] > 0.5
    if bit_level < high
      let errors = errors + 1
    end
  else
    if bit_level > low
      let errors = errors + 1
    end
  end
  let index = index + 1
end

* crossings of the logic threshold in each cycle, from one clock fall to the next
let above = v(bit) gt half
let points = length(above)
let flips = abs(above[1,points-1] - above[0,points-2])
let flip_time = time[1,points-1]
let changes_max = 0
let start = 72.5u
repeat 6
  let inside = (flip_time ge start) and (flip_time lt start + 125u)
  let changes = mean(flips*inside)*length(flips)
  if changes > changes_max
    let changes_max = changes
  end
  let start = start + 125u
end
let before_first = mean(flips*(flip_time lt 72.5u))*length(flips)
let changes_max = max(changes_max, before_first)

echo "errors = $&errors"
echo "changes_max = $&changes_max"

* input offset, where the second stage crosses mid-supply, the mean of the rising and falling ramps
* a dc sweep is not used, because its operating point can find the bias in its zero-current state
let trim = v(inp_trim) - v(inp_src)
meas tran rising find trim when v(xcmp.second)=$&half fall=1 from=765u to=790u
meas tran falling find trim when v(xcmp.second)=$&half rise=1 from=792u to=817u
let offset_mv = 1e3*(rising + falling)/2
echo "offset_mv = $&offset_mv"
.endc
.end
