.subckt bias ibias vcm ib1 ib2 ib3 ib4 vdda vssa

* REFERENCE DIODE
XMR ibias ibias vssa vssa sg13_hv_nmos w=4u l=5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ two units for the 1 uA bench current, about 0.75 V

* MIRROR OUTPUTS
* Each unit sinks 0.5 uA. L = 5 um keeps the error from the 1.8 V drain difference near 3%
XM1 ib1 ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ integrator 1
XM2 ib2 ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ integrator 2
XM3 ib3 ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ envelope lowpass
XM4 ib4 ibias vssa vssa sg13_hv_nmos w=4u l=5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ two units, 1 uA for the clock delays
XMF ibf ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ vcm follower

* VCM DIVIDER
* Four equal segments a side, so the tap tracks vdda/2 across corners. About 0.8 uA at tt
XRH1 vdda top1 vssa rhigh w=0.5u l=170u
XRH2 top1 top2 vssa rhigh w=0.5u l=170u
XRH3 top2 top3 vssa rhigh w=0.5u l=170u
XRH4 top3 half vssa rhigh w=0.5u l=170u
XRL1 half bottom1 vssa rhigh w=0.5u l=170u
XRL2 bottom1 bottom2 vssa rhigh w=0.5u l=170u
XRL3 bottom2 bottom3 vssa rhigh w=0.5u l=170u
XRL4 bottom3 vssa vssa rhigh w=0.5u l=170u
XCH half vssa cap_cmim w=36u l=36u   $ 2 pF on the 1 Mohm tap, corner near 80 kHz

* VCM FOLLOWER
XFOLLOW half vcm vcm ibf vdda vssa ota

* ESTIMATED WIRING
* Links between the resistor segments about 1 fF, nodes inside the block 1 to 5 fF. The lines to the OTAs
* and the clocks are estimated in the channel.
XWibias ibias vssa cparasitic c=5f   $ gate line of all six mirror units
XWib1 ib1 vssa cparasitic c=1f
XWib2 ib2 vssa cparasitic c=1f
XWib3 ib3 vssa cparasitic c=1f
XWib4 ib4 vssa cparasitic c=1f
XWibf ibf vssa cparasitic c=3f
XWtop1 top1 vssa cparasitic c=1f
XWtop2 top2 vssa cparasitic c=1f
XWtop3 top3 vssa cparasitic c=1f
XWhalf half vssa cparasitic c=3f
XWbottom1 bottom1 vssa cparasitic c=1f
XWbottom2 bottom2 vssa cparasitic c=1f
XWbottom3 bottom3 vssa cparasitic c=1f
XWvcm vcm vssa cparasitic c=5f
XWota_out vcm vssa cparasitic c=45f   $ bottom plate of the follower's 4 pF; the OTA is drawn in the core
XWota_ib ibf vssa cparasitic c=3f
.ends bias
