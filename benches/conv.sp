conv: whole-circuit conversion, transistors, 37 C
* one 256-cycle conversion after the 16-cycle start-up wait, against the code that the sampled core voltages predict
* 0.1 fF on every node (a thousand times below any real node) and a 10 pA abstol, because the npn13G2 model
* otherwise stops the transient at switching edges with a timestep too small
.options method=gear reltol=1e-3 itl1=1000 abstol=1e-11 cshunt=1e-16
.param ten=10u len1=0 len0=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/benches/harness.inc

.control
save v(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* a 3 us step cap, because with 5 us the npn13G2 model stopped this run at 27.1 ms
tran 1u 34.2m 0 3u
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
