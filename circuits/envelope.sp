.subckt envelope rs env vcm vcml p1e p1d p2e p2d rst ib vdda vssa

* LOCAL CLOCK INVERTERS
XMNp1e p1eb p1e vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum size, drives a few tgates
XMPp1e p1eb p1e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp1d p1db p1d vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPp1d p1db p1d vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp2e p2eb p2e vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPp2e p2eb p2e vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNp2d p2db p2d vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPp2d p2db p2d vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATOR
* Every switch on the summing node and the two top plates is a tgatecm, with its PMOS in a well on
* vcm. With the well on vdda each PMOS side leaked about 0.2 pA into the node at 85 C (0.4 pA at ff),
* and the lowpass settled 3 mV low at fast.
XOTA vcm s3 env ib vdda vssa ota
XMRST s3 rst env vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ NMOS alone: s3 and env sit at vcm in reset, and no PMOS diffusion leaks into s3
XCF3 s3 env cap_cmim w=1.652273u l=1199.54773u   $ 182 units as one, as in the core's array; 35 Hz with one unit in and one of damping

* INPUT, bottom plate driven by the rectifier's sampling switch
XCIN in_top rs cap_cmim w=3.3u l=3.3u
XIN1 in_top vcml p2e p2eb vcm vssa tgatecm   $ samples the quiet vcml, as the rectifier's clear state does
XIN2 in_top s3 p1e p1eb vcm vssa tgatecm

* DAMPING, across CF3 in p1 and emptied in p2
XCD d_top d_bot cap_cmim w=3.3u l=3.3u
XD1 env d_bot p1d p1db vdda vssa tgate
XD2 d_bot vcm p2d p2db vdda vssa tgate
XD3 d_top s3 p1e p1eb vcm vssa tgatecm
XD4 d_top vcm p2e p2eb vcm vssa tgatecm   $ on vcm with XD2, so a kick on vcm cancels across CD

* QUIET VCM FOR THE INPUT
* The clock edges kick vcm by about 7 mV just as in_top is sampled. With the rectifier set, the
* bottom plate sits on v1 and the kick stays in the sample. vcml is vcm through a lowpass of
* 100 ns, and both in_top and the rectifier's clear state (rs) sample it. A 1 pF decoupling on vcm
* itself changed the core's switch charge and moved v1 by 80 uV a period in idle.
XRVL vcm vcml vssa rhigh w=1u l=72u   $ about 107 kohm; the input draws at most 0.3 nA, 30 uV
XCVL vcml vssa cap_cmim w=25.8u l=25.8u   $ about 1 pF, 100 ns with XRVL

* ESTIMATED WIRING
* The OTA is drawn in the core and has no estimates of its own, so its output bottom plate and bias
* gate line are estimated here. Its inner nodes have no estimate outside the core.
XWota_out env vssa cparasitic c=45f   $ bottom plate of the OTA's 4 pF
XWota_ib ib vssa cparasitic c=3f
XWenv env vssa cparasitic c=40f
XWs3 s3 vssa cparasitic c=10f
XWin_top in_top vssa cparasitic c=3f
XWrs rs vssa cparasitic c=3f
XWd_top d_top vssa cparasitic c=3f
XWd_bot d_bot vssa cparasitic c=3f
XWvcml vcml vssa cparasitic c=3f
.ends envelope
