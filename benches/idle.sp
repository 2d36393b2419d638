idle: resonator core alone at code 15 after rst, no input, drift of v1 and v2 a period
.include ../circuits/core.sp
.include core.inc
.include sources.inc

.param reset_end={clock_start+4*period}

* CODE 15
.include code15.inc

* NO INPUT
Vin vin_source vcm 0

.save v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm)
.tran 0.1u 1.2m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata idle.txt v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm)
.endc
.end
