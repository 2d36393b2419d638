* The small case with its third CL unit drawn the right way up
.subckt pair plus minus
XC1 plus minus cap_cmim w=3.3u l=3.3u
XC2 plus minus cap_cmim w=3.3u l=3.3u
.ends pair
.subckt core v1 v2
XF1 s1 v1 pair
XF1B s1 v1 pair
XF2 s2 v2 pair
XCC cc_top cc_bot cap_cmim w=3.3u l=2.64u
XCT ct_top ct_bot cap_cmim w=3.3u l=3.3u
XCL cl_top cl_bot pair
XRIGHT cl_top cl_bot cap_cmim w=3.3u l=3.3u
.ends core
