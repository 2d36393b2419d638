.subckt caparray s1 v1 cc_top cc_bot ct_top ct_bot s2 v2 cl_top cl_bot in_top in_bot strip1 strip2 strip3 strip4 strip5 strip6 strip7 strip8 strip9 strip10 strip11 strip12 strip13 strip14 strip15

* RATIO CAPACITORS
* The layout draws each capacitor as its 3.3 um units. Here each is one cap_cmim of the same
* total area and perimeter, w = 3.3(N - sqrt(N(N-1))) and l = 3.3(N + sqrt(N(N-1))), because
* hundreds of units, each with the kit's series resistor, make ngspice leak a false steady
* current into the summing nodes. The mismatch model scales with the same total area.
XCF1 s1 v1 cap_cmim w=1.650974u l=2796.74903u   $ CF1, 424 units
XCC cc_top cc_bot cap_cmim w=1.657433u l=367.94257u   $ CC, 56 units
XCT ct_top ct_bot cap_cmim w=1.816684u l=17.98332u   $ CT, 3 units
XCF2 s2 v2 cap_cmim w=1.657857u l=348.14214u   $ CF2, 53 units
XCL cl_top cl_bot cap_cmim w=1.713556u l=44.48644u   $ CL, 7 units
XCIN in_top in_bot cap_cmim w=1.669189u l=143.53081u   $ CIN base, 22 units

* LADDER
XST1 in_top strip1 cap_cmim w=3.3u l=2.89u   $ 7/8 unit
XST2 in_top strip2 cap_cmim w=3.3u l=3.30u   $ 8/8 unit
XST3 in_top strip3 cap_cmim w=3.3u l=3.30u   $ 8/8 unit
XST4 in_top strip4 cap_cmim w=3.3u l=3.30u   $ 8/8 unit
XST5 in_top strip5 cap_cmim w=3.3u l=3.71u   $ 9/8 unit
XST6 in_top strip6 cap_cmim w=3.3u l=3.71u   $ 9/8 unit
XST7 in_top strip7 cap_cmim w=3.3u l=4.13u   $ 10/8 unit
XST8 in_top strip8 cap_cmim w=3.3u l=4.13u   $ 10/8 unit
XST9 in_top strip9 cap_cmim w=3.3u l=4.13u   $ 10/8 unit
XST10 in_top strip10 cap_cmim w=3.3u l=4.54u   $ 11/8 unit
XST11 in_top strip11 cap_cmim w=3.3u l=4.54u   $ 11/8 unit
XST12 in_top strip12 cap_cmim w=3.3u l=4.95u   $ 12/8 unit
XST13 in_top strip13 cap_cmim w=3.3u l=4.95u   $ 12/8 unit
XST14 in_top strip14 cap_cmim w=3.3u l=5.36u   $ 13/8 unit
XST15 in_top strip15 cap_cmim w=3.3u l=5.78u   $ 14/8 unit
.ends caparray
