coeff: resonator core alone at the nominal code, one packet after rst, recursion identified from phase ends
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include core.inc
.include bias.inc

.param reset_end={clock_start+4*period}
.param packet={clock_start+8*period+6u}

* CODE 8
Vth th_high 0 pwl(0 0 {ramp} {vdd})
Vth1 th1_source th_high 0
Vth2 th2_source th_high 0
Vth3 th3_source th_high 0
Vth4 th4_source th_high 0
Vth5 th5_source th_high 0
Vth6 th6_source th_high 0
Vth7 th7_source th_high 0
Vth8 th8_source th_high 0
Vth9 th9_source 0 0
Vth10 th10_source 0 0
Vth11 th11_source 0 0
Vth12 th12_source 0 0
Vth13 th13_source 0 0
Vth14 th14_source 0 0
Vth15 th15_source 0 0

* ONE PERIOD OF +1.2 V
Vin vin_source 0 pwl(0 0 {ramp} {vcm} {packet} {vcm} {packet+5n} {vcm+1.2} {packet+period} {vcm+1.2} {packet+period+5n} {vcm})

* RECORD, 63 periods of ring after the packet, of which the post needs 60
.save v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm)
.tran 0.1u 1.85m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata coeff.txt v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm)
.endc
.end
