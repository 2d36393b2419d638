* Supply, phases and trim lines of the core alone. The deck gives reset_end and the sources
* vin_source and th1_source to th15_source, includes bias.inc or sources.inc for vcm and the
* bias lines, and runs its transient with uic.

* START
.param vcm={vdd/2}
.param period=25u
.param ramp=20u
.param clock_start={2*period}
.param swap=0

* SUPPLY
Vdda vdda 0 pwl(0 0 {ramp} {vdd})

* PHASES
* Edges and delays of the clocks block at tt, 1 kohm behind each. p1e and p2e close
* 0.16 us after the pin edge and open 7 ns after it, and p1d and p2d open 0.18 us after it.
.param closing=0.1600u
.param early_open=7n
.param late_open=0.1789u
* swap=1 exchanges p1 and p2, as if the pins were crossed.
.param p1_start={clock_start+swap*12.5u}
.param p2_start={clock_start+12.5u-swap*12.5u}
Vp1e p1e_source 0 pulse(0 {vdd} {p1_start+closing} 3n 0.3n {12u-closing+early_open} {period})
Vp1d p1d_source 0 pulse(0 {vdd} {p1_start+closing} 3n 3n {12u-closing+late_open} {period})
Vp2e p2e_source 0 pulse(0 {vdd} {p2_start+closing} 3n 0.3n {12u-closing+early_open} {period})
Vp2d p2d_source 0 pulse(0 {vdd} {p2_start+closing} 3n 3n {12u-closing+late_open} {period})
Vrst rst_source 0 pwl(0 0 {ramp} {vdd} {reset_end+7n} {vdd} {reset_end+8n} 0)
Rp1e p1e_source p1e 1k
Rp1d p1d_source p1d 1k
Rp2e p2e_source p2e 1k
Rp2d p2d_source p2d 1k
Rrst rst_source rst 1k

* INPUT AND TRIM LINES, 1 kohm and 10 kohm sources
Rin vin_source vin 1k
Rth1 th1_source th1 10k
Rth2 th2_source th2 10k
Rth3 th3_source th3 10k
Rth4 th4_source th4 10k
Rth5 th5_source th5 10k
Rth6 th6_source th6 10k
Rth7 th7_source th7 10k
Rth8 th8_source th8 10k
Rth9 th9_source th9 10k
Rth10 th10_source th10 10k
Rth11 th11_source th11 10k
Rth12 th12_source th12 10k
Rth13 th13_source th13 10k
Rth14 th14_source th14 10k
Rth15 th15_source th15 10k

.include guide.inc

* WIRING OUTSIDE THE CORE
* The routes that the channel gives these nets (circuits/channel.sp), so the core alone sees the same loads.
XWp1e p1e 0 cparasitic c=30f
XWp1d p1d 0 cparasitic c=30f
XWp2e p2e 0 cparasitic c=30f
XWp2d p2d 0 cparasitic c=30f
XWvcm vcm 0 cparasitic c=40f
XWib1 ib1 0 cparasitic c=20f
XWib2 ib2 0 cparasitic c=20f
XWrst rst 0 cparasitic c=20f
XWvin vin 0 cparasitic c=10f
XWv1 v1 0 cparasitic c=20f
XWth1 th1 0 cparasitic c=15f
XWth2 th2 0 cparasitic c=15f
XWth3 th3 0 cparasitic c=15f
XWth4 th4 0 cparasitic c=15f
XWth5 th5 0 cparasitic c=15f
XWth6 th6 0 cparasitic c=15f
XWth7 th7 0 cparasitic c=15f
XWth8 th8 0 cparasitic c=15f
XWth9 th9 0 cparasitic c=15f
XWth10 th10 0 cparasitic c=15f
XWth11 th11 0 cparasitic c=15f
XWth12 th12 0 cparasitic c=15f
XWth13 th13 0 cparasitic c=15f
XWth14 th14 0 cparasitic c=15f
XWth15 th15 0 cparasitic c=15f

xdut vin v1 v2 vcm p1e p1d p2e p2d rst th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 ib1 ib2 vdda 0 core
