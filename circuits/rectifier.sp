.subckt rectifier v1 vcm inp inn rs clk p1s p2s p2d ten cmpa vdda vssa

XCMP inp inn clk dp dn vdda vssa comparator

* RECTIFIER LATCH
* Cross-coupled AOI21 pair, open while p2s is high. Both comparator outputs are low in reset,
* so the latch holds through it.
XMRA1 rqb dp ra1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMRA2 ra1 p2s vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMRA3 rqb rq vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMRA4 ra2 dp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMRA5 ra2 p2s vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMRA6 rqb rq ra2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMRB1 rq dn rb1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMRB2 rb1 p2s vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMRB3 rq rqb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMRB4 rb2 dn vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMRB5 rb2 p2s vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMRB6 rq rqb rb2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos

* TEST LATCH
XMTA1 tqb dp ta1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMTA2 ta1 p1s vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMTA3 tqb tq vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMTA4 ta2 dp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMTA5 ta2 p1s vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMTA6 tqb tq ta2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMTB1 tq dn tb1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMTB2 tb1 p1s vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMTB3 tq tqb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMTB4 tb2 dn vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMTB5 tb2 p1s vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMTB6 tq tqb tb2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos

* SAMPLING SWITCH
XMSA1 sb rq sa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMSA2 sa p2d vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMSA3 sb rq vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMSA4 sb p2d vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMSI1 s sb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMSI2 s sb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XSV1 v1 rs s sb vdda vssa tgate
XSVC vcm rs sb s vdda vssa tgate

* OUTPUT SELECT
XMEI1 tenb ten vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMEI2 tenb ten vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMO1 cmpb ten o1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMO2 o1 tq vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMO3 cmpb tenb o2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMO4 o2 rq vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
XMO5 o3 ten vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMO6 o3 tq vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMO7 cmpb tenb o3 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMO8 cmpb rq o3 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the nmos
XMOI1 cmpa cmpb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives the level shifter input
XMOI2 cmpa cmpb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ twice the nmos

* ESTIMATED WIRING
* About 0.15 fF per um of metal: 0.5 fF for a stack node, 1 to 2 fF for a gate output or a pin's piece
* inside the block. dp and dn, inp and inn stay equal, since they reach the comparator's latch.
XWinp inp vssa cparasitic c=1f
XWinn inn vssa cparasitic c=1f
XWclk clk vssa cparasitic c=1f
XWdp dp vssa cparasitic c=2f
XWdn dn vssa cparasitic c=2f
XWp1s p1s vssa cparasitic c=1f
XWp2s p2s vssa cparasitic c=1f
XWp2d p2d vssa cparasitic c=1f
XWten ten vssa cparasitic c=1f
XWrq rq vssa cparasitic c=1.5f
XWrqb rqb vssa cparasitic c=1f
XWra1 ra1 vssa cparasitic c=0.5f
XWra2 ra2 vssa cparasitic c=0.5f
XWrb1 rb1 vssa cparasitic c=0.5f
XWrb2 rb2 vssa cparasitic c=0.5f
XWtq tq vssa cparasitic c=1.5f
XWtqb tqb vssa cparasitic c=1f
XWta1 ta1 vssa cparasitic c=0.5f
XWta2 ta2 vssa cparasitic c=0.5f
XWtb1 tb1 vssa cparasitic c=0.5f
XWtb2 tb2 vssa cparasitic c=0.5f
XWsa sa vssa cparasitic c=0.5f
XWsb sb vssa cparasitic c=1.5f
XWs s vssa cparasitic c=1f
XWv1 v1 vssa cparasitic c=2f
XWvcm vcm vssa cparasitic c=1f
XWrs rs vssa cparasitic c=1f
XWtenb tenb vssa cparasitic c=1f
XWcmpb cmpb vssa cparasitic c=1f
XWo1 o1 vssa cparasitic c=0.5f
XWo2 o2 vssa cparasitic c=0.5f
XWo3 o3 vssa cparasitic c=0.5f
XWcmpa cmpa vssa cparasitic c=1f
.ends rectifier
