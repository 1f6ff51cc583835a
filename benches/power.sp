power: analog supply power of the whole circuit while converting, transistors
.param len1=1 len0=0
.include $ROOT/benches/harness.inc

.control
set probes = ( v(vdda) i(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) )
save $probes
* a 1 us step cap, so that no step crosses a whole slow ramp of the clock generator; the clock points
* of stimulus.inc hold the step short after each CLK edge
tran 1u 4.4m 0 1u
rusage all
set wr_singlescale
set wr_vecnames
wrdata samples.txt $probes
.endc
.end
