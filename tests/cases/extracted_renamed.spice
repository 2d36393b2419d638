* core, extracted by Magic, with summing node 2 renamed
.subckt core v1 s1 v2 sum2 vssa
X0 s1 v1 cap_cmim l=3.3u w=3.3u
X1 s1 v1 cap_cmim l=3.3u w=3.3u
X2 s1 v1 cap_cmim l=3.3u
+ w=3.3u
X3 sum2 v2 cap_cmim l=3.3u w=3.3u
X4 sum2 v2 cap_cmim l=3.3u w=3.3u
X5 ct_top ct_bot cap_cmim l=2.89u w=3.3u
X6 vssa vssa cap_cmim l=3.3u w=3.3u
X7 vssa vssa cap_cmim l=3.3u w=3.3u
X8 v1 s1 vssa vssa sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u
Cw0 v2 s1 4.0e-17
Cw1 s1 v2 2.5e-17
Cw2 v1 sum2 3.1e-16
Cw3 v1 ct_top 1.2e-17
Cw4 s1 vssa 2.1e-14
.ends core
