ringdown: resonator core alone, one packet after rst at code 15, fit over 10 ms
.include ../circuits/core.sp
.include core.inc
.include sources.inc

* STEP RECIPE
* The ring's rows hold its frequency within 1% and its decay within 20%, so the 10 ms record
* runs at a looser tolerance. make recipe holds it against the strict settings.
.options reltol=1e-3

.param reset_end={clock_start+4*period}
.param packet={clock_start+8*period+6u}

* CODE 15
.include code15.inc

* ONE PERIOD OF +1.2 V
Vin vin_source 0 pwl(0 0 {ramp} {vcm} {packet} {vcm} {packet+5n} {vcm+1.2} {packet+period} {vcm+1.2} {packet+period+5n} {vcm})

.save v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm)
.tran 0.1u 11.5m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata ring.txt v(p1e) v(p2e) v(rst) v(vin) v(v1) v(v2) v(vcm)
.endc
.end
