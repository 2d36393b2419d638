.subckt trimdecode t0 t1 t2 t3 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 vdda vssa

* CODE AT LEAST 1, t3 + t2 + t1 + t0
XMN1 th1b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum size throughout, the code is static
XMN2 th1b t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 th1b t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 th1b t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 th1b t3 p1_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 p1_1 t2 p1_2 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 p1_2 t1 p1_3 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 p1_3 t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 th1 th1b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 th1 th1b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 2, t3 + t2 + t1
XMN6 th2b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7 th2b t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN8 th2b t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 th2b t3 p2_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 p2_1 t2 p2_2 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8 p2_2 t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9 th2 th2b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP9 th2 th2b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 3, t3 + t2 + t1 t0
XMN10 th3b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN11 th3b t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN12 th3b t1 n3_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN13 n3_1 t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP10 th3b t3 p3_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP11 p3_1 t2 p3_2 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP12 p3_2 t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP13 p3_2 t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN14 th3 th3b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP14 th3 th3b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 4, t3 + t2
XMN15 th4b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN16 th4b t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP15 th4b t3 p4_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP16 p4_1 t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN17 th4 th4b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP17 th4 th4b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 5, t3 + t2 (t1 + t0)
XMN18 th5b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN19 th5b t2 n5_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN20 n5_1 t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN21 n5_1 t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP18 th5b t3 p5_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP19 p5_1 t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP20 p5_1 t1 p5_2 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP21 p5_2 t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN22 th5 th5b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP22 th5 th5b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 6, t3 + t2 t1
XMN23 th6b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN24 th6b t2 n6_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN25 n6_1 t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP23 th6b t3 p6_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP24 p6_1 t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP25 p6_1 t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN26 th6 th6b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP26 th6 th6b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 7, t3 + t2 t1 t0
XMN27 th7b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN28 th7b t2 n7_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN29 n7_1 t1 n7_2 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN30 n7_2 t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP27 th7b t3 p7_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP28 p7_1 t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP29 p7_1 t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP30 p7_1 t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN31 th7 th7b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP31 th7 th7b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 8, t3
XMN32 th8b t3 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP32 th8b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN33 th8 th8b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP33 th8 th8b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 9, t3 (t2 + t1 + t0)
XMN34 th9b t3 n9_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN35 n9_1 t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN36 n9_1 t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN37 n9_1 t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP34 th9b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP35 th9b t2 p9_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP36 p9_1 t1 p9_2 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP37 p9_2 t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN38 th9 th9b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP38 th9 th9b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 10, t3 (t2 + t1)
XMN39 th10b t3 n10_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN40 n10_1 t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN41 n10_1 t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP39 th10b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP40 th10b t2 p10_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP41 p10_1 t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN42 th10 th10b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP42 th10 th10b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 11, t3 (t2 + t1 t0)
XMN43 th11b t3 n11_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN44 n11_1 t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN45 n11_1 t1 n11_2 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN46 n11_2 t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP43 th11b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP44 th11b t2 p11_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP45 p11_1 t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP46 p11_1 t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN47 th11 th11b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP47 th11 th11b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 12, t3 t2
XMN48 th12b t3 n12_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN49 n12_1 t2 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP48 th12b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP49 th12b t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN50 th12 th12b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP50 th12 th12b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 13, t3 t2 (t1 + t0)
XMN51 th13b t3 n13_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN52 n13_1 t2 n13_2 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN53 n13_2 t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN54 n13_2 t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP51 th13b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP52 th13b t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP53 th13b t1 p13_1 vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP54 p13_1 t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN55 th13 th13b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP55 th13 th13b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 14, t3 t2 t1
XMN56 th14b t3 n14_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN57 n14_1 t2 n14_2 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN58 n14_2 t1 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP56 th14b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP57 th14b t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP58 th14b t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN59 th14 th14b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP59 th14 th14b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CODE AT LEAST 15, t3 t2 t1 t0
XMN60 th15b t3 n15_1 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN61 n15_1 t2 n15_2 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN62 n15_2 t1 n15_3 vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN63 n15_3 t0 vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP60 th15b t3 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP61 th15b t2 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP62 th15b t1 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP63 th15b t0 vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN64 th15 th15b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP64 th15 th15b vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ESTIMATED WIRING
* About 0.15 fF per um of metal: 0.5 fF for a stack node, 1 fF for a gate output, 6 fF for a code line past all fifteen gates.
XWt0 t0 vssa cparasitic c=6f
XWt1 t1 vssa cparasitic c=6f
XWt2 t2 vssa cparasitic c=6f
XWt3 t3 vssa cparasitic c=6f
XWth1b th1b vssa cparasitic c=1f
XWp1_1 p1_1 vssa cparasitic c=0.5f
XWp1_2 p1_2 vssa cparasitic c=0.5f
XWp1_3 p1_3 vssa cparasitic c=0.5f
XWth1 th1 vssa cparasitic c=1f
XWth2b th2b vssa cparasitic c=1f
XWp2_1 p2_1 vssa cparasitic c=0.5f
XWp2_2 p2_2 vssa cparasitic c=0.5f
XWth2 th2 vssa cparasitic c=1f
XWth3b th3b vssa cparasitic c=1f
XWn3_1 n3_1 vssa cparasitic c=0.5f
XWp3_1 p3_1 vssa cparasitic c=0.5f
XWp3_2 p3_2 vssa cparasitic c=0.5f
XWth3 th3 vssa cparasitic c=1f
XWth4b th4b vssa cparasitic c=1f
XWp4_1 p4_1 vssa cparasitic c=0.5f
XWth4 th4 vssa cparasitic c=1f
XWth5b th5b vssa cparasitic c=1f
XWn5_1 n5_1 vssa cparasitic c=0.5f
XWp5_1 p5_1 vssa cparasitic c=0.5f
XWp5_2 p5_2 vssa cparasitic c=0.5f
XWth5 th5 vssa cparasitic c=1f
XWth6b th6b vssa cparasitic c=1f
XWn6_1 n6_1 vssa cparasitic c=0.5f
XWp6_1 p6_1 vssa cparasitic c=0.5f
XWth6 th6 vssa cparasitic c=1f
XWth7b th7b vssa cparasitic c=1f
XWn7_1 n7_1 vssa cparasitic c=0.5f
XWn7_2 n7_2 vssa cparasitic c=0.5f
XWp7_1 p7_1 vssa cparasitic c=0.5f
XWth7 th7 vssa cparasitic c=1f
XWth8b th8b vssa cparasitic c=1f
XWth8 th8 vssa cparasitic c=1f
XWth9b th9b vssa cparasitic c=1f
XWn9_1 n9_1 vssa cparasitic c=0.5f
XWp9_1 p9_1 vssa cparasitic c=0.5f
XWp9_2 p9_2 vssa cparasitic c=0.5f
XWth9 th9 vssa cparasitic c=1f
XWth10b th10b vssa cparasitic c=1f
XWn10_1 n10_1 vssa cparasitic c=0.5f
XWp10_1 p10_1 vssa cparasitic c=0.5f
XWth10 th10 vssa cparasitic c=1f
XWth11b th11b vssa cparasitic c=1f
XWn11_1 n11_1 vssa cparasitic c=0.5f
XWn11_2 n11_2 vssa cparasitic c=0.5f
XWp11_1 p11_1 vssa cparasitic c=0.5f
XWth11 th11 vssa cparasitic c=1f
XWth12b th12b vssa cparasitic c=1f
XWn12_1 n12_1 vssa cparasitic c=0.5f
XWth12 th12 vssa cparasitic c=1f
XWth13b th13b vssa cparasitic c=1f
XWn13_1 n13_1 vssa cparasitic c=0.5f
XWn13_2 n13_2 vssa cparasitic c=0.5f
XWp13_1 p13_1 vssa cparasitic c=0.5f
XWth13 th13 vssa cparasitic c=1f
XWth14b th14b vssa cparasitic c=1f
XWn14_1 n14_1 vssa cparasitic c=0.5f
XWn14_2 n14_2 vssa cparasitic c=0.5f
XWth14 th14 vssa cparasitic c=1f
XWth15b th15b vssa cparasitic c=1f
XWn15_1 n15_1 vssa cparasitic c=0.5f
XWn15_2 n15_2 vssa cparasitic c=0.5f
XWn15_3 n15_3 vssa cparasitic c=0.5f
XWth15 th15 vssa cparasitic c=1f
.ends trimdecode
