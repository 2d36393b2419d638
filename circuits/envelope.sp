.subckt envelope rs env vcm p1e p1d p2e p2d rst ib vdda vssa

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

* INTEGRATOR
XOTA vcm s3 env ib vdda vssa ota
XRST s3 env rst rstb vdda vssa tgate
XCF3 s3 env cap_cmim w=1.652273u l=1199.54773u   $ 182 units as one, as in the core's array; 35 Hz with one unit in and one of damping

* INPUT, bottom plate driven by the rectifier's sampling switch
XCIN in_top rs cap_cmim w=3.3u l=3.3u
XIN1 in_top vcm p2e p2eb vdda vssa tgate
XIN2 in_top s3 p1e p1eb vdda vssa tgate

* DAMPING, across CF3 in p1 and emptied in p2
XCD d_top d_bot cap_cmim w=3.3u l=3.3u
XD1 env d_bot p1d p1db vdda vssa tgate
XD2 d_bot vcm p2d p2db vdda vssa tgate
XD3 d_top s3 p1e p1eb vdda vssa tgate
XD4 d_top vcm p2e p2eb vdda vssa tgate

* ESTIMATED WIRING
XWenv env vssa cparasitic c=40f
XWs3 s3 vssa cparasitic c=10f
XWin_top in_top vssa cparasitic c=3f
XWrs rs vssa cparasitic c=3f
XWd_top d_top vssa cparasitic c=3f
XWd_bot d_bot vssa cparasitic c=3f
.ends envelope
