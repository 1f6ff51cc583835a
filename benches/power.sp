power: analog supply power of the whole circuit while converting, transistors
.options method=gear reltol=1e-3 itl1=1000
.param ten=10u len1=1 len0=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/benches/harness.inc

.control
save v(clk) v(vdda) i(vdda) v(rst) v(done)
tran 1u 4.4m 0 5u
rusage totaltime
let halfv = 0.5*v(vdda)[length(v(vdda))-1]

* mean over the 16 cycles of the first conversion
meas tran treset when v(rst)=halfv fall=1
let tstart = floor(treset/125e-6)*125e-6
let tend = tstart + 16*125e-6
meas tran ivdda avg i(vdda) from=$&tstart to=$&tend
let analog_power_uw = -ivdda*halfv*2e6
let analog_current_na = -ivdda*1e9
echo "analog_power_uw = $&analog_power_uw"
echo "analog_current_na = $&analog_current_na"
.endc
.end
