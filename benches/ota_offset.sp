ota_offset: input-referred offset of the OTA and the integrator charge left by the chop change
.options method=gear reltol=1e-4

* supply ramp, enable and bias
* the circuit is started from a supply ramp instead of an operating point, because the operating point
* fails on some mismatch samples and the transient op that ngspice falls back to stops with VCM and the
* OTA bias still charging
Vdda vdda 0 pwl(0 0 100u {vdd})
Ren vdda en 100k
Xbias vdda 0 en vbp vbpc vcm iota icmp bostra_bias
XMcmp icmp icmp vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core, one source on transistor A
* its lines give VBE and delta-VBE of this sample, which scale the residue to counts
Vsel0 sel0 0 pwl(0 0 100u {vdd})
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vswap swap 0 0
Xcore vdda 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 swap line_l line_h 0 bostra_core

* integrator held in phase 1
* the reset closes while RST and PH1 are both high, which puts the OTA in unity feedback.
* RST and CHOP leave the logic through 2 kohm with 5 ns edges, as in the whole-circuit harness.
Vph1 ph1 0 pwl(0 0 100u {vdd})
Vph1e ph1e 0 pwl(0 0 100u {vdd})
Vph2e ph2e 0 0
Vrst rst_src 0 pwl(0 0 100u {vdd} 1.2m {vdd} 1.200005m 0)
Rrst rst_src rst 2k
Vchop chop_src 0 pwl(0 0 1.25m 0 1.250005m {vdd})
Rchop chop_src chop 2k
Xsc vdda 0 top vcm sump sumn inp inn outp outn vop von ph1 ph1e ph2e rst chop bostra_sc
Xota vdda 0 inp inn outp outn vcm iota bostra_ota

* the 120 array units on TOP with their bottom plates on LINE_L
Xtop top line_l cap_cmim w=40u l=40u

* comparator input and wiring
xcl_p vop 0 cap_cmim w=5.7u l=5.7u
xcl_n von 0 cap_cmim w=5.7u l=5.7u

.control
tran 100n 1.3m 0 1u

* offset in unity feedback at the end of the reset
let output_difference = v(outp) - v(outn)
let output_common = (v(outp) + v(outn))/2 - v(vcm)
let line_difference = v(line_h) - v(line_l)
meas tran offset_v find output_difference at=1.19m
meas tran ocm_v find output_common at=1.19m
meas tran vbe_v find v(line_l) at=1.19m
meas tran dvbe_v find line_difference at=1.19m
let offset_mv = 1e3*offset_v
let ocm_mv = 1e3*ocm_v
let vbe_mv = 1e3*vbe_v
let dvbe_mv = 1e3*dvbe_v

* integrator state across the chop change
* each cint voltage is taken from its sum node to its output plate, and drift from summing-node
* leakage is taken before the change and removed from the step
let state = (v(sump) - v(von)) - (v(sumn) - v(vop))
meas tran state_early find state at=1.22m
meas tran state_before find state at=1.245m
meas tran state_after find state at=1.295m
let drift_uv_per_us = 1e6*(state_before - state_early)/25
let chop_step_uv = 1e6*(state_after - state_before) - drift_uv_per_us*50

* code error of a conversion in LSB, with cint 40 units:
* the last step and the last comparator threshold leave (120 - 40) units of the sum-node offset,
* the chop change adds its own step, and one count is Cu (VBE + 18 delta-VBE)
let residue_lsb = (-80*offset_mv - 40e-3*chop_step_uv)/(vbe_mv + 18*dvbe_mv)
print offset_mv ocm_mv vbe_mv dvbe_mv chop_step_uv drift_uv_per_us residue_lsb
.endc
.end
