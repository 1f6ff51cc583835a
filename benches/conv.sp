conv: whole-circuit conversion, transistors, 37 C
* one 256-cycle conversion after the 16-cycle start-up wait, against the code that the sampled core voltages predict
.options method=gear reltol=1e-3 itl1=1000
.param ten=10u len1=0 len0=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/benches/harness.inc

.control
save v(clk) v(clkd) v(vdda) i(vdda) v(done) v(rst) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.line_l) v(xdut.line_h) v(xdut.vop) v(xdut.von)
tran 1u 34.2m 0 5u
rusage totaltime
let halfv = 0.5*v(vdda)[length(v(vdda))-1]

* cycle 0 begins at the clk fall before the reset window closes
meas tran treset when v(rst)=halfv fall=1
let tstart = floor(treset/125e-6)*125e-6
let tdone = tstart + 255*125e-6 + 10e-6
meas tran tdonerise when v(done)=halfv rise=1

* conversion code
let code = 0
let weight = 1
foreach bitnode code0 code1 code2 code3 code4 code5 code6 code7
  meas tran level find v($bitnode) at=$&tdone
  if level > halfv
    let code = code + weight
  end
  let weight = 2*weight
end

* sampled core voltages
* vbe at the end of phase 1, delta-vbe as line_h at the end of phase 2 less line_l at the end of phase 1
let cycle = 0
let sumvbe = 0
let sumdvbe = 0
while cycle < 256
  let tend1 = tstart + cycle*125e-6 + 62.2e-6
  let tend2 = tstart + cycle*125e-6 + 124.7e-6
  meas tran vl find v(xdut.line_l) at=$&tend1
  meas tran vh find v(xdut.line_h) at=$&tend2
  let sumvbe = sumvbe + vl
  let sumdvbe = sumdvbe + vh - vl
  let cycle = cycle + 1
end
let vbe = sumvbe/256
let dvbe = sumdvbe/256
let mu_prime_pred = (108*dvbe - 9*vbe)/(vbe + 18*dvbe)
let code_pred = 255*mu_prime_pred + 0.5
let code_error_signed = code - code_pred
let code_error_lsb = abs(code_error_signed)
let mu_prime = (code - 0.5)/255
meas tran ivdda avg i(vdda) from=$&tstart to=$&tdone
let analog_power_uw = -ivdda*halfv*2e6
let vbe_mv = vbe*1e3
let dvbe_mv = dvbe*1e3
echo "code = $&code"
echo "mu_prime = $&mu_prime"
echo "mu_prime_pred = $&mu_prime_pred"
echo "code_pred = $&code_pred"
echo "code_error_signed = $&code_error_signed"
echo "code_error_lsb = $&code_error_lsb"
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "analog_power_uw = $&analog_power_uw"
.endc
.end
