.subckt testmux v1 vcm env vtest inp inn atest tsel ten tsl vdda vssa

* LOCAL COMPLEMENTS
XMI1 tselb tsel vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMI2 tselb tsel vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMI3 tslb tsl vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMI4 tslb tsl vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos

* ATEST ENABLES
XMA1 bpb ten a1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMA2 a1 tslb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMA3 bpb ten vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMA4 bpb tslb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMA5 bp bpb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMA6 bp bpb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMA7 evb ten a2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMA8 a2 tsl vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMA9 evb ten vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMA10 evb tsl vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMA11 ev evb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMA12 ev evb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos

* COMPARATOR INPUTS
* tsel must change only while clk is low. The comparator's sampling switches are closed then,
* and its sampling capacitors need the rest of the window to settle on the new source.
XSP1 v1 inp tselb tsel vdda vssa tgate
XSP2 env inp tsel tselb vdda vssa tgate
XSN1 vcm inn tselb tsel vdda vssa tgate
XSN2 vtest inn tsel tselb vdda vssa tgate

* ATEST
XSA1 v1 atest bp bpb vdda vssa tgate
XSA2 env atest ev evb vdda vssa tgate

* ESTIMATED WIRING
* About 0.15 fF per um of metal: 0.5 fF for a stack node, 1 to 2 fF for a gate output or a pin's piece
* inside the block. inp and inn stay equal on their way to the comparator.
XWtsel tsel vssa cparasitic c=1.5f
XWtselb tselb vssa cparasitic c=1.5f
XWtsl tsl vssa cparasitic c=1f
XWtslb tslb vssa cparasitic c=1f
XWten ten vssa cparasitic c=1f
XWa1 a1 vssa cparasitic c=0.5f
XWa2 a2 vssa cparasitic c=0.5f
XWbpb bpb vssa cparasitic c=1f
XWbp bp vssa cparasitic c=1f
XWevb evb vssa cparasitic c=1f
XWev ev vssa cparasitic c=1f
XWv1 v1 vssa cparasitic c=2f
XWenv env vssa cparasitic c=2f
XWvcm vcm vssa cparasitic c=1f
XWvtest vtest vssa cparasitic c=1f
XWinp inp vssa cparasitic c=1f
XWinn inn vssa cparasitic c=1f
XWatest atest vssa cparasitic c=2f
.ends testmux
