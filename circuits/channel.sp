.subckt channel vin p1 p2 rst trim3 trim2 trim1 trim0 test_en test_sel vtest env atest cmp ibias vdda vddd vssa

* LEVEL SHIFTERS
XUP1 p1 p1h p1hb vddd vdda vssa levelup
XUP2 p2 p2h p2hb vddd vdda vssa levelup
XURST rst rsth rsthb vddd vdda vssa levelup
XUTEN test_en ten tenb vddd vdda vssa levelup
XUTSL test_sel tsl tslb vddd vdda vssa levelup
XUT0 trim0 t0 t0b vddd vdda vssa levelup
XUT1 trim1 t1 t1b vddd vdda vssa levelup
XUT2 trim2 t2 t2b vddd vdda vssa levelup
XUT3 trim3 t3 t3b vddd vdda vssa levelup
XDCMP cmpa cmp vddd vssa leveldown

* BIAS AND PHASES
XBIAS ibias vcm ib1 ib2 ib3 ib4 vdda vssa bias
XCLK p1h p2h ten p1e p1d p1s p2e p2d p2s clk tsel ib4 vdda vssa clocks
XDEC t0 t1 t2 t3 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 vdda vssa trimdecode

* RESONATOR
XCORE vin v1 v2 vcm p1e p1d p2e p2d rsth th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 ib1 ib2 vdda vssa core

* RECTIFIER AND TEST PATH
XMUX v1 vcm env vtest cinp cinn atest tsel ten tsl vdda vssa testmux
XRECT v1 vcml cinp cinn rs clk p1s p2s p2d ten cmpa vdda vssa rectifier

* ENVELOPE
XENV rs env vcm vcml p1e p1d p2e p2d rsth ib3 vdda vssa envelope

* ESTIMATED WIRING
* Routes between blocks at about 0.1 fF per um, on top of each block's own estimate: 5 to 10 fF from a pin
* or between neighbours, 15 to 20 fF across the core, 30 to 40 fF for the phases and vcm, which reach every block.
* The unused complements of the shifters end at their shifter.
XWp1 p1 vssa cparasitic c=5f
XWp2 p2 vssa cparasitic c=5f
XWrst rst vssa cparasitic c=5f
XWtest_en test_en vssa cparasitic c=5f
XWtest_sel test_sel vssa cparasitic c=5f
XWtrim0 trim0 vssa cparasitic c=5f
XWtrim1 trim1 vssa cparasitic c=5f
XWtrim2 trim2 vssa cparasitic c=5f
XWtrim3 trim3 vssa cparasitic c=5f
XWp1h p1h vssa cparasitic c=5f
XWp2h p2h vssa cparasitic c=5f
XWrsth rsth vssa cparasitic c=20f
XWten ten vssa cparasitic c=15f
XWtsl tsl vssa cparasitic c=10f
XWt0 t0 vssa cparasitic c=5f
XWt1 t1 vssa cparasitic c=5f
XWt2 t2 vssa cparasitic c=5f
XWt3 t3 vssa cparasitic c=5f
XWcmpa cmpa vssa cparasitic c=5f
XWcmp cmp vssa cparasitic c=5f
XWibias ibias vssa cparasitic c=5f
XWvcm vcm vssa cparasitic c=40f
XWib1 ib1 vssa cparasitic c=20f
XWib2 ib2 vssa cparasitic c=20f
XWib3 ib3 vssa cparasitic c=20f
XWib4 ib4 vssa cparasitic c=15f
XWp1e p1e vssa cparasitic c=30f
XWp1d p1d vssa cparasitic c=30f
XWp2e p2e vssa cparasitic c=30f
XWp2d p2d vssa cparasitic c=30f
XWp1s p1s vssa cparasitic c=10f
XWp2s p2s vssa cparasitic c=10f
XWclk clk vssa cparasitic c=20f
XWtsel tsel vssa cparasitic c=10f
XWth1 th1 vssa cparasitic c=15f
XWth2 th2 vssa cparasitic c=15f
XWth3 th3 vssa cparasitic c=15f
XWth4 th4 vssa cparasitic c=15f
XWth5 th5 vssa cparasitic c=15f
XWth6 th6 vssa cparasitic c=15f
XWth7 th7 vssa cparasitic c=15f
XWth8 th8 vssa cparasitic c=15f
XWth9 th9 vssa cparasitic c=15f
XWth10 th10 vssa cparasitic c=15f
XWth11 th11 vssa cparasitic c=15f
XWth12 th12 vssa cparasitic c=15f
XWth13 th13 vssa cparasitic c=15f
XWth14 th14 vssa cparasitic c=15f
XWth15 th15 vssa cparasitic c=15f
XWvin vin vssa cparasitic c=10f
XWv1 v1 vssa cparasitic c=20f
XWenv env vssa cparasitic c=20f
XWvtest vtest vssa cparasitic c=10f
XWcinp cinp vssa cparasitic c=5f
XWcinn cinn vssa cparasitic c=5f
XWatest atest vssa cparasitic c=10f
XWrs rs vssa cparasitic c=10f
XWvcml vcml vssa cparasitic c=10f
.ends channel
