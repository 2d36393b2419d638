* core, extracted by Magic, cut off before its end
.subckt core v1 s1 v2 s2 vssa
X0 s1 v1 cap_cmim l=3.3u w=3.3u
X1 s1 v1 cap_cmim l=3.3u w=3.3q
