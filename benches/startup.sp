startup: supply ramp with rst high, rst released after four periods, every OTA output settling, its final value and the idle drift
.include ../circuits/channel.sp
.include pins.inc
.include guide.inc

.param test=0
.param reset_end={clock_start+4*period}

* CODE 8
Vt3 trim3_source 0 pwl(0 0 {ramp} {vddd})
Vt2 trim2_source 0 0
Vt1 trim1_source 0 0
Vt0 trim0_source 0 0

* IDLE INPUTS
Vin vin_source 0 pwl(0 0 {ramp} {vcm})
Vtest vtest_source 0 pwl(0 0 {ramp} {vcm})
Vtsel tsel_source 0 0

.save v(p1) v(p2) v(rst) v(vin) v(vdda) v(xdut.v1) v(xdut.v2) v(xdut.vcm) v(env)
.tran 0.1u 1m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata startup.txt v(p1) v(p2) v(rst) v(vin) v(vdda) v(xdut.v1) v(xdut.v2) v(xdut.vcm) v(env)
.endc
.end
