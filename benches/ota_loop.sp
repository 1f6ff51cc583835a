bostra_ota loop gains in the integrator phases

.options method=gear reltol=1e-4 itl1=1000

* reset: the reset switch shorts each cint
* each OTA has its own bias cell on its own supply, so IOTA and VCM follow the corner as in the circuit.
* vcm_r is the injection point of the common-mode loop, and vota_r meters the OTA alone.
vdd_r vdd_r 0 {vdd}
rdd_r vdd_r dda_r 10
xbias_r dda_r 0 dda_r vbp_r vbpc_r vcmb_r iotab_r icmp_r bostra_bias
xcmp_r icmp_r icmp_r dda_r dda_r sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
viota_r iota_r iotab_r dc 0
vcm_r vcmb_r vcm_r dc 0
vota_r dda_r ota_r dc 0
xr ota_r 0 inp_r inn_r outp_r outn_r vcm_r iota_r bostra_ota
vprb_rp lp_r outp_r dc 0
vprb_rn ln_r outn_r dc 0
iprb_rp 0 lp_r dc 0
iprb_rn 0 ln_r dc 0
xci_rp lp_r inn_r cap_cmim w=23.05u l=23.05u
xci_rn ln_r inp_r cap_cmim w=23.05u l=23.05u
xsw_rp lp_r vdd_r inn_r 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw_rn ln_r vdd_r inp_r 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* comparator and wiring, 50 fF on each output
xcl_rp lp_r 0 cap_cmim w=5.7u l=5.7u
xcl_rn ln_r 0 cap_cmim w=5.7u l=5.7u

* phase 1: cint alone on each summing node
* 1 Gohm across cint sets the floating summing node at dc, and its pole is far below the crossover.
vdd_a vdd_a 0 {vdd}
rdd_a vdd_a dda_a 10
xbias_a dda_a 0 dda_a vbp_a vbpc_a vcmb_a iotab_a icmp_a bostra_bias
xcmp_a icmp_a icmp_a dda_a dda_a sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
viota_a iota_a iotab_a dc 0
vcm_a vcmb_a vcm_a dc 0
vota_a dda_a ota_a dc 0
xa ota_a 0 inp_a inn_a outp_a outn_a vcm_a iota_a bostra_ota
vprb_ap lp_a outp_a dc 0
vprb_an ln_a outn_a dc 0
iprb_ap 0 lp_a dc 0
iprb_an 0 ln_a dc 0
xci_ap lp_a inn_a cap_cmim w=23.05u l=23.05u
xci_an ln_a inp_a cap_cmim w=23.05u l=23.05u
rdc_ap lp_a inn_a 1g
rdc_an ln_a inp_a 1g
xcl_ap lp_a 0 cap_cmim w=5.7u l=5.7u
xcl_an ln_a 0 cap_cmim w=5.7u l=5.7u

* phase 2: 2.4 pF of array and 0.3 pF of switch on each summing node
vdd_b vdd_b 0 {vdd}
rdd_b vdd_b dda_b 10
xbias_b dda_b 0 dda_b vbp_b vbpc_b vcmb_b iotab_b icmp_b bostra_bias
xcmp_b icmp_b icmp_b dda_b dda_b sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
viota_b iota_b iotab_b dc 0
vcm_b vcmb_b vcm_b dc 0
vota_b dda_b ota_b dc 0
xb ota_b 0 inp_b inn_b outp_b outn_b vcm_b iota_b bostra_ota
vprb_bp lp_b outp_b dc 0
vprb_bn ln_b outn_b dc 0
iprb_bp 0 lp_b dc 0
iprb_bn 0 ln_b dc 0
xci_bp lp_b inn_b cap_cmim w=23.05u l=23.05u
xci_bn ln_b inp_b cap_cmim w=23.05u l=23.05u
rdc_bp lp_b inn_b 1g
rdc_bn ln_b inp_b 1g
xca_bp inn_b 0 cap_cmim w=40u l=40u
xca_bn inp_b 0 cap_cmim w=40u l=40u
xcs_bp inn_b 0 cap_cmim w=14.1u l=14.1u
xcs_bn inp_b 0 cap_cmim w=14.1u l=14.1u
xcl_bp lp_b 0 cap_cmim w=5.7u l=5.7u
xcl_bn ln_b 0 cap_cmim w=5.7u l=5.7u

.control
op
let power_nw = 1e9*v(dda_r)*i(vota_r)
let iota_na = 1e9*i(viota_r)
let vcm_mv = 1e3*v(vcm_r)
let offset_mv = 1e3*(v(outp_r)-v(outn_r))
let ocm_mv = 1e3*((v(outp_r)+v(outn_r))/2-v(vcm_r))
print power_nw iota_na vcm_mv offset_mv ocm_mv

* tian probes at the outputs, zero at dc, driven in antiphase
* voltage injection
alter vprb_rp acmag=1
alter vprb_rn acmag=1
alter vprb_rn acphase=180
alter vprb_ap acmag=1
alter vprb_an acmag=1
alter vprb_an acphase=180
alter vprb_bp acmag=1
alter vprb_bn acmag=1
alter vprb_bn acphase=180
ac dec 20 0.1 100meg

* current injection
alter vprb_rp acmag=0
alter vprb_rn acmag=0
alter vprb_ap acmag=0
alter vprb_an acmag=0
alter vprb_bp acmag=0
alter vprb_bn acmag=0
alter iprb_rp acmag=1
alter iprb_rn acmag=1
alter iprb_rn acphase=180
alter iprb_ap acmag=1
alter iprb_an acmag=1
alter iprb_an acphase=180
alter iprb_bp acmag=1
alter iprb_bn acmag=1
alter iprb_bn acphase=180
ac dec 20 0.1 100meg

* common-mode reference
alter iprb_rp acmag=0
alter iprb_rn acmag=0
alter iprb_ap acmag=0
alter iprb_an acmag=0
alter iprb_bp acmag=0
alter iprb_bn acmag=0
alter vcm_r acmag=1
alter vcm_a acmag=1
alter vcm_b acmag=1
ac dec 20 0.1 100meg

* differential loop gain
let tv_r = -ac1.v(outp_r)/ac1.v(lp_r)
let tv_a = -ac1.v(outp_a)/ac1.v(lp_a)
let tv_b = -ac1.v(outp_b)/ac1.v(lp_b)
let ti_r = ac2.i(vprb_rp)/(1-ac2.i(vprb_rp))
let ti_a = ac2.i(vprb_ap)/(1-ac2.i(vprb_ap))
let ti_b = ac2.i(vprb_bp)/(1-ac2.i(vprb_bp))
let dm_r = (tv_r*ti_r-1)/(tv_r+ti_r+2)
let dm_a = (tv_a*ti_a-1)/(tv_a+ti_a+2)
let dm_b = (tv_b*ti_b-1)/(tv_b+ti_b+2)

* common-mode loop gain
* the common-mode loop closes inside the cell, so its gain is taken from the closed-loop response to vcm,
* t = h/(1-h), with vcm taken at the pin. against a direct break at the sense gates it reads about
* 1 degree high at crossover, and it holds up to about ten times the crossover.
let h_r = (v(outp_r)+v(outn_r))/(2*v(vcm_r))
let h_a = (v(outp_a)+v(outn_a))/(2*v(vcm_a))
let h_b = (v(outp_b)+v(outn_b))/(2*v(vcm_b))
let cm_r = h_r/(1-h_r)
let cm_a = h_a/(1-h_a)
let cm_b = h_b/(1-h_b)

let gdm_r = db(dm_r)
let gdm_a = db(dm_a)
let gdm_b = db(dm_b)
let gcm_r = db(cm_r)
let gcm_a = db(cm_a)
let gcm_b = db(cm_b)
let pdm_r = 180+cph(dm_r)*180/pi
let pdm_a = 180+cph(dm_a)*180/pi
let pdm_b = 180+cph(dm_b)*180/pi
let pcm_r = 180+cph(cm_r)*180/pi
let pcm_a = 180+cph(cm_a)*180/pi
let pcm_b = 180+cph(cm_b)*180/pi

* loop gains for the datasheet curves
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gdm_r pdm_r gdm_a pdm_a gdm_b pdm_b

meas ac a0_reset find gdm_r at=0.1
meas ac ugf_reset when gdm_r=0
meas ac ugf_phase2 when gdm_b=0
meas ac pm_reset find pdm_r when gdm_r=0
meas ac pm_phase1 find pdm_a when gdm_a=0
meas ac pm_phase2 find pdm_b when gdm_b=0
meas ac pm_reset_last find pdm_r when gdm_r=0 cross=last
meas ac pm_phase1_last find pdm_a when gdm_a=0 cross=last
meas ac pm_phase2_last find pdm_b when gdm_b=0 cross=last
meas ac pmcm_reset find pcm_r when gcm_r=0
meas ac pmcm_phase1 find pcm_a when gcm_a=0
meas ac pmcm_phase2 find pcm_b when gcm_b=0

let dm_all = vector(6)
let dm_all[0] = pm_reset
let dm_all[1] = pm_phase1
let dm_all[2] = pm_phase2
let dm_all[3] = pm_reset_last
let dm_all[4] = pm_phase1_last
let dm_all[5] = pm_phase2_last
let cm_all = vector(3)
let cm_all[0] = pmcm_reset
let cm_all[1] = pmcm_phase1
let cm_all[2] = pmcm_phase2
let dc_gain_db = a0_reset
let dm_pm_deg = vecmin(dm_all)
let cm_pm_deg = vecmin(cm_all)
let gbw_khz = ugf_reset/1e3
print dc_gain_db dm_pm_deg cm_pm_deg gbw_khz
.endc
.end
