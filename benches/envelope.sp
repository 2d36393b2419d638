envelope: envelope path alone, one copy, four records in turn: a held 840 Hz ring on v1, v1 idle at vcm, v1 pinned 20 mV above and below vcm
.include ../circuits/levelshift.sp
.include ../circuits/bias.sp
.include ../circuits/clocks.sp
.include ../circuits/testmux.sp
.include ../circuits/rectifier.sp
.include ../circuits/envelope.sp
.include guide.inc

* STEP RECIPE
* At trtol=7 records of this path stopped at the clocks block's delayed edges with the step
* too small, with or without the breakpoints of edges.inc, so this deck keeps trtol=1.
.options trtol=1

* START
* As in pins.inc: supply ramp from zero with rst high, clocks from time zero, rst released
* at a p1 rising edge four periods after clock_start.
.param vcm={vdd/2}
.param period=25u
.param ramp=20u
.param clock_start={2*period}
.param reset_end={clock_start+4*period}

* RECORDS
* One copy of the path, so no other copy loads the clock lines or vcm. The control block runs
* the records in turn, each from time zero, with record set to 0 ring, 1 idle, 2 high, 3 low.
.param record=0
.param ring_periods=24
.param pinned_periods=24
.csparam ring_stop={reset_end+ring_periods*period}
.csparam pinned_stop={reset_end+pinned_periods*period}

* RING
* The ring of the core after a packet at code 15: 115 mV, 840 Hz, decaying with the 45 Hz
* bandwidth. The held value steps once a period, over 1 us from 2 us into p1, where the core's
* v1 moves, so the comparator and the sampling switch see the value of the last p1 end.
.param ring={record == 0 ? 115m : 0}
.param fring=840
.param bw=45
.param ring_start={reset_end+2*period+2u}
.param decay={3.14159265*bw*period}
.param turn={2*3.14159265*fring*period}
.param edge=0.04
.func held(x) {max(floor(x)-1+min((x-floor(x))/edge,1),0)}

* PINNED LEVEL
.param pinned={record == 2 ? 20m : record == 3 ? -20m : 0}

* SUPPLIES AND BIAS
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd})
Vbias bias_supply 0 pwl(0 0 {ramp} {vdd})
Ibias bias_supply ibias pwl(0 0 {ramp} 1u)

* CLOCKS AND CONTROL, 1 kohm sources with 5 ns edges
Vp1 p1_source 0 pulse({vddd} 0 {clock_start-13u} 5n 5n 12.995u {period})
Vp2 p2_source 0 pulse(0 {vddd} {clock_start+12.5u} 5n 5n 11.995u {period})
Vrst rst_source 0 pwl(0 0 {ramp} {vddd} {reset_end} {vddd} {reset_end+5n} 0)
Rp1 p1_source p1 1k
Rp2 p2_source p2 1k
Rrst rst_source rst 1k
Rten 0 test_en 1k
Rtsel 0 test_sel 1k
Vtest vtest_source 0 pwl(0 0 {ramp} {vcm})
Rtest vtest_source vtest 1k

* V1 SOURCE, 1 kohm
Bv1 v1_source 0 v={vcm+pinned}*min(time/{ramp},1) + {ring}*exp(-{decay}*held((time-{ring_start})/{period}))*sin({turn}*held((time-{ring_start})/{period}))
Rv1 v1_source v1 1k

* BLOCKS, wired as in the channel
XUP1 p1 p1h p1hb vddd vdda 0 levelup
XUP2 p2 p2h p2hb vddd vdda 0 levelup
XURST rst rsth rsthb vddd vdda 0 levelup
XUTEN test_en ten tenb vddd vdda 0 levelup
XUTSL test_sel tsl tslb vddd vdda 0 levelup
XBIAS ibias vcm ib1 ib2 ib3 ib4 vdda 0 bias
XCLK p1h p2h ten p1e p1d p1s p2e p2d p2s clk tsel ib4 vdda 0 clocks
XMUX v1 vcm env vtest cinp cinn atest tsel ten tsl vdda 0 testmux
XRECT v1 vcml cinp cinn rs clk p1s p2s p2d ten cmpa vdda 0 rectifier
XENV rs env vcm vcml p1e p1d p2e p2d rsth ib3 vdda 0 envelope
XDCMP cmpa cmp vddd 0 leveldown

* LOADS
Cenv env 0 2p
Catest atest 0 5p
Ccmp cmp 0 0.5p

* ESTIMATED WIRING
* The channel's routes of the nets kept.
XWp1 p1 0 cparasitic c=5f
XWp2 p2 0 cparasitic c=5f
XWrst rst 0 cparasitic c=5f
XWtest_en test_en 0 cparasitic c=5f
XWtest_sel test_sel 0 cparasitic c=5f
XWp1h p1h 0 cparasitic c=5f
XWp2h p2h 0 cparasitic c=5f
XWrsth rsth 0 cparasitic c=20f
XWten ten 0 cparasitic c=15f
XWtsl tsl 0 cparasitic c=10f
XWcmpa cmpa 0 cparasitic c=5f
XWcmp cmp 0 cparasitic c=5f
XWibias ibias 0 cparasitic c=5f
XWvcm vcm 0 cparasitic c=40f
XWib3 ib3 0 cparasitic c=20f
XWib4 ib4 0 cparasitic c=15f
XWp1e p1e 0 cparasitic c=30f
XWp1d p1d 0 cparasitic c=30f
XWp2e p2e 0 cparasitic c=30f
XWp2d p2d 0 cparasitic c=30f
XWp1s p1s 0 cparasitic c=10f
XWp2s p2s 0 cparasitic c=10f
XWclk clk 0 cparasitic c=20f
XWtsel tsel 0 cparasitic c=10f
XWv1 v1 0 cparasitic c=20f
XWenv env 0 cparasitic c=20f
XWvtest vtest 0 cparasitic c=10f
XWcinp cinp 0 cparasitic c=5f
XWcinn cinn 0 cparasitic c=5f
XWatest atest 0 cparasitic c=10f
XWrs rs 0 cparasitic c=10f
XWvcml vcml 0 cparasitic c=10f

.save v(p1) v(p2) v(rst) v(vcm) v(v1) v(env)

.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&ring_stop 0 1u uic
rusage totiter tranpoints trantime
wrdata envelope_ring.txt v(p1) v(p2) v(rst) v(vcm) v(v1) v(env)
destroy all
alterparam record=1
reset
tran 0.1u $&ring_stop 0 1u uic
rusage totiter tranpoints trantime
wrdata envelope_idle.txt v(p1) v(p2) v(rst) v(vcm) v(v1) v(env)
destroy all
alterparam record=2
reset
tran 0.1u $&pinned_stop 0 1u uic
rusage totiter tranpoints trantime
wrdata envelope_high.txt v(p1) v(p2) v(rst) v(vcm) v(v1) v(env)
destroy all
alterparam record=3
reset
tran 0.1u $&pinned_stop 0 1u uic
rusage totiter tranpoints trantime
wrdata envelope_low.txt v(p1) v(p2) v(rst) v(vcm) v(v1) v(env)
.endc
.end
