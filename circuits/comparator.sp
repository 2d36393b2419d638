.subckt comparator inp inn clk outp outn vdda vssa

* CLOCK
* The input switches open on clkb and the pair starts on clkd about 1 ns later, so the
* kickback of the evaluation stays on the sampling capacitors and never reaches v1 or vcm.
XMCP clkb clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives two switch gates
XMCN clkb clk vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ half the pmos
XMD1P clkm clkb vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long, sets the delay
XMD1N clkm clkb vssa vssa sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long, sets the delay
XMD2P clkd clkm vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives the tail and four reset gates
XMD2N clkd clkm vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ half the pmos

* INPUT SAMPLING
XSP inp sp clkb clk vdda vssa tgate
XSN inn sn clkb clk vdda vssa tgate
XCI1 sp vssa cap_cmim w=10u l=10u   $ 152 fF, holds the sample against the kickback
XCI2 sn vssa cap_cmim w=10u l=10u   $ matched to XCI1

* INPUT PAIR
* The tail is a weak switch on purpose. Starved to about 20 uA, the pair runs at high gm/Id and
* gains enough before the latch fires that the latch adds little offset.
XMT tail clkd vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak, flows only until the latch settles
XM1 xn sp tail vdda sg13_hv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.7u pd=48.7u   $ 24 um2 pmos, wide for high gm/Id
XM2 xp sn tail vdda sg13_hv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.7u pd=48.7u   $ matched to XM1

* LATCH
XM3 ln lp xn vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.03 of its mismatch reaches the input
XM4 lp ln xp vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ matched to XM3
XM5 ln lp vssa vssa sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.03 of its mismatch reaches the input
XM6 lp ln vssa vssa sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ matched to XM5

* RESET
XMR1 xn clkd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ clears tens of fF well inside 0.3 us
XMR2 xp clkd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to XMR1
XMR3 ln clkd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to XMR1
XMR4 lp clkd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to XMR1

* OUTPUT BUFFERS
* Both latch nodes rise together to about 0.8 V before they split. The first inverters trip
* near 2 V, so only the winner reaches the outputs. The latch nodes are sensitive to load,
* about 1.5 mV of offset per fF of imbalance, so keep lp and ln symmetric in layout.
XMB1P lpb lp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ strong pull-up, high trip point
XMB1N lpb lp vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak pull-down
XMB2P lnb ln vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ matched to XMB1P
XMB2N lnb ln vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to XMB1N
XMB3P outp lpb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives two latch gates and wiring
XMB3N outp lpb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ half the pmos
XMB4P outn lnb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ matched to XMB3P
XMB4N outn lnb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to XMB3N

* ESTIMATED WIRING
* About 0.15 fF per um of metal, with 1% of each sampling capacitor for its bottom plate on sp and sn.
* Each pair carries the same load, because 1 fF of imbalance at the latch is about 1.5 mV of offset.
XWclk clk vssa cparasitic c=1f
XWclkb clkb vssa cparasitic c=2f
XWclkm clkm vssa cparasitic c=1f
XWclkd clkd vssa cparasitic c=2f
XWinp inp vssa cparasitic c=1f
XWinn inn vssa cparasitic c=1f
XWsp sp vssa cparasitic c=3f
XWsn sn vssa cparasitic c=3f
XWtail tail vssa cparasitic c=2f
XWxn xn vssa cparasitic c=2f
XWxp xp vssa cparasitic c=2f
XWln ln vssa cparasitic c=1.5f
XWlp lp vssa cparasitic c=1.5f
XWlnb lnb vssa cparasitic c=1f
XWlpb lpb vssa cparasitic c=1f
XWoutp outp vssa cparasitic c=1f
XWoutn outn vssa cparasitic c=1f
.ends comparator
