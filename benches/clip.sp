clip: conversion from a supply ramp with the integrator at a rail, transistors
* a 16-cycle conversion at the corner temperature, against the ideal code of the sampled core voltages clipped to 0 to 15
.options method=gear reltol=1e-3 itl1=1000 abstol=1e-14
.param ten=1u len1=1 len0=0
Vdda vdda 0 pwl(0 0 100u {vdd})
Vddd vddd 0 pwl(0 0 100u {vddd})
.include $ROOT/benches/harness.inc

* both integrating capacitors start charged to a full rail
.ic v(xdut.sump)={vdd} v(xdut.von)=0 v(xdut.sumn)=0 v(xdut.vop)={vdd}

.control
save v(clk) v(vdda) v(done) v(rst) v(code0) v(code1) v(code2) v(code3) v(xdut.line_l) v(xdut.line_h)
tran 1u 4.4m 0 5u
rusage totaltime
let halfv = 0.5*v(vdda)[length(v(vdda))-1]

* cycle 0 begins at the clk fall before the reset window closes
meas tran treset when v(rst)=halfv fall=1
let tstart = floor(treset/125e-6)*125e-6
let tdone = tstart + 15*125e-6 + 10e-6

* conversion code
let code = 0
let weight = 1
foreach bitnode code0 code1 code2 code3
  meas tran level find v($bitnode) at=$&tdone
  if level > halfv
    let code = code + weight
  end
  let weight = 2*weight
end

* sampled core voltages
let cycle = 0
let sumvbe = 0
let sumdvbe = 0
while cycle < 16
  let tend1 = tstart + cycle*125e-6 + 62.2e-6
  let tend2 = tstart + cycle*125e-6 + 124.7e-6
  meas tran vl find v(xdut.line_l) at=$&tend1
  meas tran vh find v(xdut.line_h) at=$&tend2
  let sumvbe = sumvbe + vl
  let sumdvbe = sumdvbe + vh - vl
  let cycle = cycle + 1
end
let vbe = sumvbe/16
let dvbe = sumdvbe/16
let mu_prime_pred = (108*dvbe - 9*vbe)/(vbe + 18*dvbe)

* ideal code, clipped to the 16-cycle range
let code_pred = 15*mu_prime_pred + 0.5
if code_pred < 0
  let code_pred = 0
end
if code_pred > 15
  let code_pred = 15
end
let code_error_signed = code - code_pred
let code_error_lsb = abs(code_error_signed)
let vbe_mv = vbe*1e3
let dvbe_mv = dvbe*1e3
echo "code = $&code"
echo "mu_prime_pred = $&mu_prime_pred"
echo "code_pred = $&code_pred"
echo "code_error_signed = $&code_error_signed"
echo "code_error_lsb = $&code_error_lsb"
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
.endc
.end
