trimspan: resonator core alone, one identification ring and a packet at each of the 16 codes
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include core.inc
.include bias.inc

.param reset_end={clock_start+4*period}
.param ring={clock_start+6*period+6u}
.param step={8*period}
.param first_code={clock_start+30*period+6u}
.param first_packet={first_code+4*period}

* CODES 0 TO 15
* Code c is set at first_code + c*step, in p1 while vin rests, and gets its packet four periods later.
Vth1 th1_source 0 pwl(0 0 {first_code+1*step} 0 {first_code+1*step+5n} {vdd})
Vth2 th2_source 0 pwl(0 0 {first_code+2*step} 0 {first_code+2*step+5n} {vdd})
Vth3 th3_source 0 pwl(0 0 {first_code+3*step} 0 {first_code+3*step+5n} {vdd})
Vth4 th4_source 0 pwl(0 0 {first_code+4*step} 0 {first_code+4*step+5n} {vdd})
Vth5 th5_source 0 pwl(0 0 {first_code+5*step} 0 {first_code+5*step+5n} {vdd})
Vth6 th6_source 0 pwl(0 0 {first_code+6*step} 0 {first_code+6*step+5n} {vdd})
Vth7 th7_source 0 pwl(0 0 {first_code+7*step} 0 {first_code+7*step+5n} {vdd})
Vth8 th8_source 0 pwl(0 0 {first_code+8*step} 0 {first_code+8*step+5n} {vdd})
Vth9 th9_source 0 pwl(0 0 {first_code+9*step} 0 {first_code+9*step+5n} {vdd})
Vth10 th10_source 0 pwl(0 0 {first_code+10*step} 0 {first_code+10*step+5n} {vdd})
Vth11 th11_source 0 pwl(0 0 {first_code+11*step} 0 {first_code+11*step+5n} {vdd})
Vth12 th12_source 0 pwl(0 0 {first_code+12*step} 0 {first_code+12*step+5n} {vdd})
Vth13 th13_source 0 pwl(0 0 {first_code+13*step} 0 {first_code+13*step+5n} {vdd})
Vth14 th14_source 0 pwl(0 0 {first_code+14*step} 0 {first_code+14*step+5n} {vdd})
Vth15 th15_source 0 pwl(0 0 {first_code+15*step} 0 {first_code+15*step+5n} {vdd})

* PACKETS, +1.2 V at code 0 to ring, then 1.2 V of alternating sign at each code
Vring vin_source ring_packet pwl(0 0 {ramp} {vcm} {ring} {vcm} {ring+5n} {vcm+1.2} {ring+period} {vcm+1.2} {ring+period+5n} {vcm})
Vup ring_packet down pulse(0 1.2 {first_packet} 5n 5n {period-5n} {2*step})
Vdown down 0 pulse(0 -1.2 {first_packet+step} 5n 5n {period-5n} {2*step})

* RECORD, with the trim lines so that the post reads the code of each packet
.save v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(th15)
.tran 0.1u 4.1m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata trim.txt v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(th15)
.endc
.end
