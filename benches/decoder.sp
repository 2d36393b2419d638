decoder: trim pins through the level shifters and the thermometer decoder, every code and every single-bit change
.include ../circuits/levelshift.sp
.include ../circuits/trimdecode.sp
.include ../circuits/tgate.sp

.param ramp=20u
.param hold=1u
.param vcm={vdd/2}
.func edge(n) {ramp+4u+n*hold}

* SUPPLIES
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd})
Vvcm vcm 0 pwl(0 0 {ramp} {vcm})

* TRIM PINS, 1 kohm sources with 5 ns edges
* Code 0 through the ramp, a binary count to 15, then a walk that makes every single-bit
* change of every code in both directions (an Euler circuit of the 4-cube) and ends at 15.
Vt0 trim0_source 0 pwl(0 0 {edge(1)} 0 {edge(1)+5n} {vddd} {edge(2)} {vddd} {edge(2)+5n} 0 {edge(3)} 0 {edge(3)+5n} {vddd}
+ {edge(4)} {vddd} {edge(4)+5n} 0 {edge(5)} 0 {edge(5)+5n} {vddd} {edge(6)} {vddd} {edge(6)+5n} 0 {edge(7)} 0 {edge(7)+5n} {vddd}
+ {edge(8)} {vddd} {edge(8)+5n} 0 {edge(9)} 0 {edge(9)+5n} {vddd} {edge(10)} {vddd} {edge(10)+5n} 0 {edge(11)} 0 {edge(11)+5n} {vddd}
+ {edge(12)} {vddd} {edge(12)+5n} 0 {edge(13)} 0 {edge(13)+5n} {vddd} {edge(14)} {vddd} {edge(14)+5n} 0 {edge(15)} 0 {edge(15)+5n} {vddd}
+ {edge(16)} {vddd} {edge(16)+5n} 0 {edge(17)} 0 {edge(17)+5n} {vddd} {edge(19)} {vddd} {edge(19)+5n} 0 {edge(20)} 0 {edge(20)+5n} {vddd}
+ {edge(23)} {vddd} {edge(23)+5n} 0 {edge(24)} 0 {edge(24)+5n} {vddd} {edge(26)} {vddd} {edge(26)+5n} 0 {edge(27)} 0 {edge(27)+5n} {vddd}
+ {edge(31)} {vddd} {edge(31)+5n} 0 {edge(32)} 0 {edge(32)+5n} {vddd} {edge(34)} {vddd} {edge(34)+5n} 0 {edge(35)} 0 {edge(35)+5n} {vddd}
+ {edge(38)} {vddd} {edge(38)+5n} 0 {edge(39)} 0 {edge(39)+5n} {vddd} {edge(41)} {vddd} {edge(41)+5n} 0 {edge(66)} 0 {edge(66)+5n} {vddd}
+ )
Vt1 trim1_source 0 pwl(0 0 {edge(2)} 0 {edge(2)+5n} {vddd} {edge(4)} {vddd} {edge(4)+5n} 0 {edge(6)} 0 {edge(6)+5n} {vddd}
+ {edge(8)} {vddd} {edge(8)+5n} 0 {edge(10)} 0 {edge(10)+5n} {vddd} {edge(12)} {vddd} {edge(12)+5n} 0 {edge(14)} 0 {edge(14)+5n} {vddd}
+ {edge(18)} {vddd} {edge(18)+5n} 0 {edge(21)} 0 {edge(21)+5n} {vddd} {edge(25)} {vddd} {edge(25)+5n} 0 {edge(28)} 0 {edge(28)+5n} {vddd}
+ {edge(33)} {vddd} {edge(33)+5n} 0 {edge(36)} 0 {edge(36)+5n} {vddd} {edge(40)} {vddd} {edge(40)+5n} 0 {edge(42)} 0 {edge(42)+5n} {vddd}
+ {edge(43)} {vddd} {edge(43)+5n} 0 {edge(45)} 0 {edge(45)+5n} {vddd} {edge(46)} {vddd} {edge(46)+5n} 0 {edge(49)} 0 {edge(49)+5n} {vddd}
+ {edge(50)} {vddd} {edge(50)+5n} 0 {edge(52)} 0 {edge(52)+5n} {vddd} {edge(61)} {vddd} {edge(61)+5n} 0 {edge(75)} 0 {edge(75)+5n} {vddd}
+ )
Vt2 trim2_source 0 pwl(0 0 {edge(4)} 0 {edge(4)+5n} {vddd} {edge(8)} {vddd} {edge(8)+5n} 0 {edge(12)} 0 {edge(12)+5n} {vddd}
+ {edge(22)} {vddd} {edge(22)+5n} 0 {edge(29)} 0 {edge(29)+5n} {vddd} {edge(37)} {vddd} {edge(37)+5n} 0 {edge(44)} 0 {edge(44)+5n} {vddd}
+ {edge(47)} {vddd} {edge(47)+5n} 0 {edge(51)} 0 {edge(51)+5n} {vddd} {edge(53)} {vddd} {edge(53)+5n} 0 {edge(54)} 0 {edge(54)+5n} {vddd}
+ {edge(56)} {vddd} {edge(56)+5n} 0 {edge(59)} 0 {edge(59)+5n} {vddd} {edge(64)} {vddd} {edge(64)+5n} 0 {edge(67)} 0 {edge(67)+5n} {vddd}
+ {edge(68)} {vddd} {edge(68)+5n} 0 {edge(70)} 0 {edge(70)+5n} {vddd} {edge(73)} {vddd} {edge(73)+5n} 0 {edge(78)} 0 {edge(78)+5n} {vddd}
+ )
Vt3 trim3_source 0 pwl(0 0 {edge(8)} 0 {edge(8)+5n} {vddd} {edge(30)} {vddd} {edge(30)+5n} 0 {edge(48)} 0 {edge(48)+5n} {vddd}
+ {edge(55)} {vddd} {edge(55)+5n} 0 {edge(57)} 0 {edge(57)+5n} {vddd} {edge(58)} {vddd} {edge(58)+5n} 0 {edge(60)} 0 {edge(60)+5n} {vddd}
+ {edge(62)} {vddd} {edge(62)+5n} 0 {edge(63)} 0 {edge(63)+5n} {vddd} {edge(65)} {vddd} {edge(65)+5n} 0 {edge(69)} 0 {edge(69)+5n} {vddd}
+ {edge(71)} {vddd} {edge(71)+5n} 0 {edge(72)} 0 {edge(72)+5n} {vddd} {edge(74)} {vddd} {edge(74)+5n} 0 {edge(76)} 0 {edge(76)+5n} {vddd}
+ {edge(77)} {vddd} {edge(77)+5n} 0 {edge(79)} 0 {edge(79)+5n} {vddd}
+ )
Rt0 trim0_source trim0 1k
Rt1 trim1_source trim1 1k
Rt2 trim2_source trim2 1k
Rt3 trim3_source trim3 1k

* LEVEL SHIFTERS AND DECODER
XUT0 trim0 t0 t0b vddd vdda 0 levelup
XUT1 trim1 t1 t1b vddd vdda 0 levelup
XUT2 trim2 t2 t2b vddd vdda 0 levelup
XUT3 trim3 t3 t3b vddd vdda 0 levelup
XDEC t0 t1 t2 t3 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 vdda 0 trimdecode

* LADDER LOADS
* Each line drives the core's local inverter and the gates of its strip's two transmission
* gates, with the strip and the input bottom plate held at vcm.
XMNth1 th1b th1 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth1 th1b th1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA1 strip1 vcm th1 th1b vdda 0 tgate
XLB1 strip1 vcm th1b th1 vdda 0 tgate
XMNth2 th2b th2 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth2 th2b th2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA2 strip2 vcm th2 th2b vdda 0 tgate
XLB2 strip2 vcm th2b th2 vdda 0 tgate
XMNth3 th3b th3 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth3 th3b th3 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA3 strip3 vcm th3 th3b vdda 0 tgate
XLB3 strip3 vcm th3b th3 vdda 0 tgate
XMNth4 th4b th4 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth4 th4b th4 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA4 strip4 vcm th4 th4b vdda 0 tgate
XLB4 strip4 vcm th4b th4 vdda 0 tgate
XMNth5 th5b th5 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth5 th5b th5 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA5 strip5 vcm th5 th5b vdda 0 tgate
XLB5 strip5 vcm th5b th5 vdda 0 tgate
XMNth6 th6b th6 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth6 th6b th6 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA6 strip6 vcm th6 th6b vdda 0 tgate
XLB6 strip6 vcm th6b th6 vdda 0 tgate
XMNth7 th7b th7 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth7 th7b th7 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA7 strip7 vcm th7 th7b vdda 0 tgate
XLB7 strip7 vcm th7b th7 vdda 0 tgate
XMNth8 th8b th8 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth8 th8b th8 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA8 strip8 vcm th8 th8b vdda 0 tgate
XLB8 strip8 vcm th8b th8 vdda 0 tgate
XMNth9 th9b th9 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth9 th9b th9 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA9 strip9 vcm th9 th9b vdda 0 tgate
XLB9 strip9 vcm th9b th9 vdda 0 tgate
XMNth10 th10b th10 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth10 th10b th10 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA10 strip10 vcm th10 th10b vdda 0 tgate
XLB10 strip10 vcm th10b th10 vdda 0 tgate
XMNth11 th11b th11 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth11 th11b th11 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA11 strip11 vcm th11 th11b vdda 0 tgate
XLB11 strip11 vcm th11b th11 vdda 0 tgate
XMNth12 th12b th12 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth12 th12b th12 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA12 strip12 vcm th12 th12b vdda 0 tgate
XLB12 strip12 vcm th12b th12 vdda 0 tgate
XMNth13 th13b th13 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth13 th13b th13 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA13 strip13 vcm th13 th13b vdda 0 tgate
XLB13 strip13 vcm th13b th13 vdda 0 tgate
XMNth14 th14b th14 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth14 th14b th14 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA14 strip14 vcm th14 th14b vdda 0 tgate
XLB14 strip14 vcm th14b th14 vdda 0 tgate
XMNth15 th15b th15 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth15 th15b th15 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLA15 strip15 vcm th15 th15b vdda 0 tgate
XLB15 strip15 vcm th15b th15 vdda 0 tgate

.save v(vdda) v(trim0) v(trim1) v(trim2) v(trim3) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(th15)
.tran 10n {edge(80)} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage trantime traniter tranpoints
wrdata decoder.txt v(vdda) v(trim0) v(trim1) v(trim2) v(trim3) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(th15)
.endc
.end
