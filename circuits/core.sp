.subckt core vin v1 v2 vcm p1e p1d p2e p2d rst th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 ib1 ib2 vdda vssa

* LOCAL CLOCK INVERTERS
XMNp1e p1eb p1e vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum size, drives a few tgates
XMPp1e p1eb p1e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp1d p1db p1d vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPp1d p1db p1d vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp2e p2eb p2e vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPp2e p2eb p2e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp2d p2db p2d vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPp2d p2db p2d vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNrst rstb rst vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPrst rstb rst vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth1 th1b th1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth1 th1b th1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth2 th2b th2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth2 th2b th2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth3 th3b th3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth3 th3b th3 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth4 th4b th4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth4 th4b th4 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth5 th5b th5 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth5 th5b th5 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth6 th6b th6 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth6 th6b th6 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth7 th7b th7 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth7 th7b th7 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth8 th8b th8 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth8 th8b th8 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth9 th9b th9 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth9 th9b th9 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth10 th10b th10 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth10 th10b th10 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth11 th11b th11 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth11 th11b th11 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth12 th12b th12 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth12 th12b th12 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth13 th13b th13 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth13 th13b th13 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth14 th14b th14 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth14 th14b th14 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNth15 th15b th15 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPth15 th15b th15 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATOR 1
XOTA1 vcm s1 v1 ib1 vdda vssa ota
XRST1 s1 v1 rst rstb vdda vssa tgate

* CIN, non-inverting and delayed
XIN1 vin in_bot p2d p2db vdda vssa tgate
XIN2 in_bot vcm p1d p1db vdda vssa tgate
XIN3 in_top vcm p2e p2eb vdda vssa tgate
XIN4 in_top s1 p1e p1eb vdda vssa tgate

* LADDER, a strip follows in_bot when its line is high and rests at vcm otherwise
XLA1 strip1 in_bot th1 th1b vdda vssa tgate
XLB1 strip1 vcm th1b th1 vdda vssa tgate
XLA2 strip2 in_bot th2 th2b vdda vssa tgate
XLB2 strip2 vcm th2b th2 vdda vssa tgate
XLA3 strip3 in_bot th3 th3b vdda vssa tgate
XLB3 strip3 vcm th3b th3 vdda vssa tgate
XLA4 strip4 in_bot th4 th4b vdda vssa tgate
XLB4 strip4 vcm th4b th4 vdda vssa tgate
XLA5 strip5 in_bot th5 th5b vdda vssa tgate
XLB5 strip5 vcm th5b th5 vdda vssa tgate
XLA6 strip6 in_bot th6 th6b vdda vssa tgate
XLB6 strip6 vcm th6b th6 vdda vssa tgate
XLA7 strip7 in_bot th7 th7b vdda vssa tgate
XLB7 strip7 vcm th7b th7 vdda vssa tgate
XLA8 strip8 in_bot th8 th8b vdda vssa tgate
XLB8 strip8 vcm th8b th8 vdda vssa tgate
XLA9 strip9 in_bot th9 th9b vdda vssa tgate
XLB9 strip9 vcm th9b th9 vdda vssa tgate
XLA10 strip10 in_bot th10 th10b vdda vssa tgate
XLB10 strip10 vcm th10b th10 vdda vssa tgate
XLA11 strip11 in_bot th11 th11b vdda vssa tgate
XLB11 strip11 vcm th11b th11 vdda vssa tgate
XLA12 strip12 in_bot th12 th12b vdda vssa tgate
XLB12 strip12 vcm th12b th12 vdda vssa tgate
XLA13 strip13 in_bot th13 th13b vdda vssa tgate
XLB13 strip13 vcm th13b th13 vdda vssa tgate
XLA14 strip14 in_bot th14 th14b vdda vssa tgate
XLB14 strip14 vcm th14b th14 vdda vssa tgate
XLA15 strip15 in_bot th15 th15b vdda vssa tgate
XLB15 strip15 vcm th15b th15 vdda vssa tgate

* CC, inverting and delay-free
XCC1 v2 cc_bot p1d p1db vdda vssa tgate
XCC2 cc_bot vcm p2d p2db vdda vssa tgate
XCC3 cc_top s1 p1e p1eb vdda vssa tgate
XCC4 cc_top vcm p2e p2eb vdda vssa tgate

* CT, across CF1 in p1 and emptied in p2
XCT1 v1 ct_bot p1d p1db vdda vssa tgate
XCT2 ct_bot vcm p2d p2db vdda vssa tgate
XCT3 ct_top s1 p1e p1eb vdda vssa tgate
XCT4 ct_top vcm p2e p2eb vdda vssa tgate

* INTEGRATOR 2
XOTA2 vcm s2 v2 ib2 vdda vssa ota
XRST2 s2 v2 rst rstb vdda vssa tgate

* CL, non-inverting and delayed
XCL1 v1 cl_bot p1d p1db vdda vssa tgate
XCL2 cl_bot vcm p2d p2db vdda vssa tgate
XCL3 cl_top vcm p1e p1eb vdda vssa tgate
XCL4 cl_top s2 p2e p2eb vdda vssa tgate

* CAPACITORS
XARRAY s1 v1 cc_top cc_bot ct_top ct_bot s2 v2 cl_top cl_bot in_top in_bot strip1 strip2 strip3 strip4 strip5 strip6 strip7 strip8 strip9 strip10 strip11 strip12 strip13 strip14 strip15 caparray

.ends core
