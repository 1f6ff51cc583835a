clip: conversion from a supply ramp with the integrator at a rail, transistors
* a 16-cycle conversion at the corner temperature, against the ideal code of the sampled core voltages clipped to 0 to 15
* 0.1 fF on every node (a thousand times below any real node) and a 10 pA abstol, because the npn13G2 model
* otherwise stops the transient at switching edges with a timestep too small
.options method=gear reltol=1e-3 itl1=1000 abstol=1e-11 cshunt=1e-16
.param ten=1u len1=1 len0=0
Vdda vdda 0 pwl(0 0 100u {vdd})
Vddd vddd 0 pwl(0 0 100u {vddd})
.include $ROOT/benches/harness.inc

* both integrating capacitors start charged to a full rail
.ic v(xdut.sump)={vdd} v(xdut.von)=0 v(xdut.sumn)=0 v(xdut.vop)={vdd}

.control
save v(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1u 4.4m 0 5u
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
