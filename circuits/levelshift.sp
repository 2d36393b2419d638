.subckt levelup in out outb vddd vdda vssa
* CROSS-COUPLED STAGE
XMN1 a in vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1.08 V of drive at -40 C must overpower the pmos
XMN2 b vddd in vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate on vddd, discharges b into the low input, so no vddd inverter is needed
XMP1 a b vdda vdda sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ long and narrow, about a fifth of the nmos at the slow corner
XMP2 b a vdda vdda sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT BUFFERS
XMN3 out a vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 out a vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 outb b vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 outb b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ESTIMATED WIRING
* About 0.15 fF per um of metal inside the cell; the routes to its loads are in the channel.
XWin in vssa cparasitic c=1f
XWa a vssa cparasitic c=1f
XWb b vssa cparasitic c=1f
XWout out vssa cparasitic c=1f
XWoutb outb vssa cparasitic c=1f
.ends levelup

.subckt leveldown in out vddd vssa
* INVERTER ON VDDD
XMN1 inb in vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 inb in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ sees only vddd of gate drive

* NMOS PUSH-PULL
XMN2 vddd in out vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ follower with its gate at vdda, so it still passes the full vddd
XMN3 out inb vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.5 pF off chip with vddd of gate drive

* ESTIMATED WIRING
* About 0.15 fF per um of metal inside the cell; the route to the pin is in the channel.
XWin in vssa cparasitic c=1f
XWinb inb vssa cparasitic c=1f
XWout out vssa cparasitic c=2f
.ends leveldown
