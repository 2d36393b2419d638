tone: test decision with a 60 mV tone at 840 Hz and code 8, atest on env, the sampling capacitor's share of v1 at the test strobe
.include ../circuits/channel.sp
.include pins.inc
.include guide.inc
.include edges.inc

.param test=1
.param reset_end={clock_start+4*period}

* CODE 8
Vt3 trim3_source 0 pwl(0 0 {ramp} {vddd})
Vt2 trim2_source 0 0
Vt1 trim1_source 0 0
Vt0 trim0_source 0 0

* TONE, 60 mV at 840 Hz on vcm
Vin vin_rest 0 pwl(0 0 {ramp} {vcm})
Vtone vin_source vin_rest sin(0 60m 840)

* TESTER
Vtest vtest_source 0 pwl(0 0 {ramp} {vcm})
Vtsel tsel_source 0 pwl(0 0 {ramp} {vddd})

.save v(p1) v(p2) v(rst) v(vin) v(xdut.v1) v(xdut.vcm) v(env) v(cmp) v(xdut.p1d) v(xdut.clk) v(xdut.xrect.xcmp.sp)
.tran 0.1u 0.7m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata tone.txt v(p1) v(p2) v(rst) v(vin) v(xdut.v1) v(xdut.vcm) v(env) v(cmp) v(xdut.p1d) v(xdut.clk) v(xdut.xrect.xcmp.sp)
.endc
.end
