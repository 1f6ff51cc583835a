agree: whole-circuit 128-cycle conversion at 37 C, transistors, against the model
* the agree command runs this deck after the cells of the corner and sample, and then the model's own
* prediction of the same conversion
.param len1=0 len0=1
.options temp=37
.include $ROOT/benches/harness.inc

* the summing nodes and outputs give the integrator state after the last transfer
.control
set probes = ( v(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(xdut.sump) v(xdut.sumn) v(xdut.vop) v(xdut.von) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) )
save $probes
* the step cap and clock points of the conversion deck
tran 1u 18.2m 0 1u
rusage all
set wr_singlescale
set wr_vecnames
wrdata samples.txt $probes
.endc
.end
