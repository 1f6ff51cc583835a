clip: two back-to-back conversions after the integrator is driven to a rail, transistors
* two 16-cycle conversions at the corner temperature, each against the ideal code of its own sampled core voltages
* clipped to 0 to 15
.param len1=1 len0=0
.include $ROOT/benches/harness.inc

* saturating kick
* cycle 0 starts at 2.125 ms, after the two CLKD falls of the reset synchronizer and 14 wait cycles, so
* 2.066 ms lies in phase 2 of the last wait cycle, where int_rst is high but the reset is open. 1.2 pC
* between the summing nodes takes one integrator output to its rail and pulls the summing nodes apart, as a
* conversion out of range does over many cycles. Below 35 C, where the code lies low, VOP is driven up,
* which reads as ones, and above it VOP is driven down, so that at every corner a loop left stuck at the
* rail reads far from the ideal code. The source sits between the summing nodes, which the amplifier holds
* together, so its 1 Gohm carries next to nothing while idle.
Vkick kick 0 pwl(0 0 2.066m 0 2.067m 1 2.090m 1 2.091m 0)
Bkick xdut.sumn xdut.sump I=50n*v(kick)*(temper < 35 ? 1 : -1)
Rkick xdut.sumn xdut.sump 1g

.control
set probes = ( v(vdda) v(rst) v(xdut.line_l) v(xdut.line_h) v(xdut.vop) v(xdut.von) v(xdut.sump) v(xdut.sumn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) )
save $probes
* a 1 us step cap, so that no step crosses a whole slow ramp of the clock generator; the clock points
* of stimulus.inc hold the step short after each CLK edge
tran 1u 6.2m 0 1u
rusage all
set wr_singlescale
set wr_vecnames
wrdata samples.txt $probes
.endc
.end
