.subckt tgate a b en enb vdda vssa
XMN a en b vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ small for low charge injection
XMP a enb b vdda sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ twice the nmos, flat Ron about vcm
.ends tgate

.subckt tgatecm a b en enb well vssa
* For nodes that sit at vcm: a summing node or a top plate. The PMOS is in its own well on vcm, so
* its diffusions sit at zero bias and do not leak into the node (0.2 pA a side at 85 C with the well
* on vdda). With no body effect its channel holds more charge, so it is narrower than in tgate.
XMN a en b vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as in tgate
XMP a enb b well sg13_hv_pmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u   $ releases the NMOS's charge at vcm within 0.13 fC at every corner
.ends tgatecm
