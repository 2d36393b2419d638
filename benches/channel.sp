channel: whole channel, one packet after rst at code 8 on the pins
.include ../circuits/channel.sp
.include pins.inc
.include guide.inc

.param test=0
.param reset_end={clock_start+4*period}
.param packet={clock_start+8*period+6u}

* CODE 8
Vt3 trim3_source 0 pwl(0 0 {ramp} {vddd})
Vt2 trim2_source 0 0
Vt1 trim1_source 0 0
Vt0 trim0_source 0 0

* ONE PERIOD OF +1.2 V
Vin vin_source 0 pwl(0 0 {ramp} {vcm} {packet} {vcm} {packet+5n} {vcm+1.2} {packet+period} {vcm+1.2} {packet+period+5n} {vcm})
Vtest vtest_source 0 pwl(0 0 {ramp} {vcm})
Vtsel tsel_source 0 0

.save v(p1) v(p2) v(rst) v(vin) v(xdut.v1) v(xdut.v2) v(xdut.vcm) v(env) v(xdut.p1e) v(xdut.p1d) i(vdda) i(vddd)
.tran 0.1u 0.85m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata channel.txt v(p1) v(p2) v(rst) v(vin) v(xdut.v1) v(xdut.v2) v(xdut.vcm) v(env) v(xdut.p1e) v(xdut.p1d)
meas tran idda avg i(vdda) from=0.35m to=0.85m
meas tran iddd avg i(vddd) from=0.35m to=0.85m
let idd_ua = -1e6*(idda+iddd)
print idd_ua
.endc
.end
