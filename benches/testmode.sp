testmode: whole channel with test_en high, ringing at code 15, atest and cmp checked for both test_sel, beside an idle copy of the lowpass
.include ../circuits/channel.sp
.include pins.inc
.include guide.inc

.param test=1
.param reset_end={clock_start+4*period}
.param packet={clock_start+8*period+6u}
.param swap={clock_start+18*period+12.25u}

* CODE 15
Vt3 trim3_source 0 pwl(0 0 {ramp} {vddd})
Vt2 trim2_source 0 pwl(0 0 {ramp} {vddd})
Vt1 trim1_source 0 pwl(0 0 {ramp} {vddd})
Vt0 trim0_source 0 pwl(0 0 {ramp} {vddd})

* ONE PERIOD OF +1.2 V
Vin vin_source 0 pwl(0 0 {ramp} {vcm} {packet} {vcm} {packet+5n} {vcm+1.2} {packet+period} {vcm+1.2} {packet+period+5n} {vcm})

* VTEST AND TEST_SEL
* Both change in the gap after p1 of period 18: vtest from 40 mV below vcm to 40 mV
* above, so cmp must fall, and test_sel from the bandpass to the envelope.
Vtest vtest_source 0 pwl(0 0 {ramp} {vcm-40m} {swap} {vcm-40m} {swap+5n} {vcm+40m})
Vtsel tsel_source 0 pwl(0 0 {swap} 0 {swap+5n} {vddd})

* IDLE LOWPASS
* A copy of the envelope lowpass on the channel's own phases, vcm and reset, with its input
* held at its own vcml, as the rectifier holds rs when clear. Switch charge moves the lowpass's
* level with a time constant of 182 periods, so the envelope is taken against this copy rather
* than against its level before the packet.
* Its bias is a mirror of its own, as in the bias block: an ideal current source into the OTA
* stops the transient during the supply ramp, and so does a further unit on ibias at slow.
Xidle vcml_idle env_idle xdut.vcm vcml_idle xdut.p1e xdut.p1d xdut.p2e xdut.p2d xdut.rsth ib_idle vdda 0 envelope
Iidle bias_supply ibias_idle pwl(0 0 {ramp} 1u)
XMRidle ibias_idle ibias_idle 0 0 sg13_hv_nmos w=4u l=5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMidle ib_idle ibias_idle 0 0 sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cidle env_idle 0 2p

.save v(p1) v(p2) v(rst) v(vin) v(vtest) v(test_sel) v(xdut.v1) v(xdut.vcm) v(env) v(env_idle) v(atest) v(cmp)
+ v(xdut.p1d) v(xdut.clk) v(xdut.xrect.xcmp.sp)
.tran 0.1u 0.8m 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints trantime
wrdata testmode.txt v(p1) v(p2) v(rst) v(vin) v(vtest) v(test_sel) v(xdut.v1) v(xdut.vcm) v(env) v(env_idle) v(atest) v(cmp)
+ v(xdut.p1d) v(xdut.clk) v(xdut.xrect.xcmp.sp)
.endc
.end
