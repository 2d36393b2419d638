.subckt ota inp inn out ib vdda vssa

* BIAS AND TAIL
XMB ib ib vdda vdda sg13_hv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ unit source, 0.5 uA at gm/ID 10
XM5 tail ib vdda vdda sg13_hv_pmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u   $ two units, 1 uA tail

* INPUT PAIR
* The pair sits in its own well tied to the tail, so body effect does not eat the headroom at 3.0 V
XM1 left inn tail tail sg13_hv_pmos w=12.4u l=1u ng=2 as=4.216p ad=2.356p ps=26.16u pd=13.16u   $ gm/ID 20 for GBW per uA, gm/gds near 1000
XM2 first inp tail tail sg13_hv_pmos w=12.4u l=1u ng=2 as=4.216p ad=2.356p ps=26.16u pd=13.16u   $ matched to XM1

* MIRROR LOAD
XM3 left left vssa vssa sg13_hv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ long for gm/gds near 300, sets the first-stage gain
XM4 first left vssa vssa sg13_hv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ matched to XM3

* OUTPUT STAGE
XM6 out first vssa vssa sg13_hv_nmos w=32u l=3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   $ eight load fingers at 4 uA, no systematic offset, gm6 60 uS
XM7 out ib vdda vdda sg13_hv_pmos w=19.2u l=2u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u   $ eight units, 4 uA

* COMPENSATION
XRZ first zero vssa rhigh w=1u l=18u   $ about 25 kohm, zero near the output pole at 2 pF
XCC zero out cap_cmim w=51.5u l=51.5u   $ 4.0 pF for 400 kHz GBW, bottom plate on the output

.ends ota
