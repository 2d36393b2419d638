pm: loop gain of each OTA in its own feedback, both phases, normal and test loads
.include ../circuits/channel.sp

.param vcm={vdd/2}
Vdda vdda 0 {vdd}
Vcm vcm 0 {vcm}

* Each loop is broken at the OTA output by a series voltage and a shunt current
* injection (Middlebrook), and 1e15 H closes it at DC only.

* INT1 P1, transfer, code 15
XO0 vcm s0 a0 ib0 vdda 0 ota
Iib0 ib0 0 0.5u
Vz0 b0 a0 dc 0 ac 1
Iz0 0 b0 dc 0 ac 0
Lfb0 b0 s0 1e15
XF0 s0 b0 cap_cmim w=68.99u l=68.99u   $ CF1
XWS0 s0 0 cparasitic c=20f
XWV0 b0 0 cparasitic c=75f
XT0 s0 t0 vdda 0 vdda 0 tgate
XTB0 b0 tb0 vdda 0 vdda 0 tgate
XCT0 t0 tb0 cap_cmim w=5.75u l=5.75u   $ CT
XI0 s0 i0 vdda 0 vdda 0 tgate
XCI0 i0 vcm cap_cmim w=21.4u l=21.4u   $ CIN at code 15
XC0 s0 c0 vdda 0 vdda 0 tgate
XCC0 c0 vcm cap_cmim w=25.04u l=25.04u   $ CC, v2 held
XL0 b0 l0 vdda 0 vdda 0 tgate
XCL0 vcm l0 cap_cmim w=8.82u l=8.82u   $ CL sampling v1
XM0 b0 vcm e0 vt0 ip0 in0 at0 0 0 0 vdda 0 testmux
XK0 ip0 in0 0 op0 on0 vdda 0 comparator
Ve0 e0 0 {vcm}
Vt0 vt0 0 {vcm}
Cat0 at0 0 5p

* INT1 P2, hold
XO1 vcm s1 a1 ib1 vdda 0 ota
Iib1 ib1 0 0.5u
Vz1 b1 a1 dc 0 ac 1
Iz1 0 b1 dc 0 ac 0
Lfb1 b1 s1 1e15
XF1 s1 b1 cap_cmim w=68.99u l=68.99u   $ CF1
XWS1 s1 0 cparasitic c=20f
XWV1 b1 0 cparasitic c=75f
XR1 b1 r1 vdda 0 vdda 0 tgate
XCR1 vcm r1 cap_cmim w=3.3u l=3.3u   $ lowpass input unit
XM1 b1 vcm e1 vt1 ip1 in1 at1 0 0 0 vdda 0 testmux
XK1 ip1 in1 0 op1 on1 vdda 0 comparator
Ve1 e1 0 {vcm}
Vt1 vt1 0 {vcm}
Cat1 at1 0 5p

* INT1 P1 TEST, transfer, atest on v1
XO2 vcm s2 a2 ib2 vdda 0 ota
Iib2 ib2 0 0.5u
Vz2 b2 a2 dc 0 ac 1
Iz2 0 b2 dc 0 ac 0
Lfb2 b2 s2 1e15
XF2 s2 b2 cap_cmim w=68.99u l=68.99u   $ CF1
XWS2 s2 0 cparasitic c=20f
XWV2 b2 0 cparasitic c=75f
XT2 s2 t2 vdda 0 vdda 0 tgate
XTB2 b2 tb2 vdda 0 vdda 0 tgate
XCT2 t2 tb2 cap_cmim w=5.75u l=5.75u   $ CT
XI2 s2 i2 vdda 0 vdda 0 tgate
XCI2 i2 vcm cap_cmim w=21.4u l=21.4u   $ CIN at code 15
XC2 s2 c2 vdda 0 vdda 0 tgate
XCC2 c2 vcm cap_cmim w=25.04u l=25.04u   $ CC, v2 held
XL2 b2 l2 vdda 0 vdda 0 tgate
XCL2 vcm l2 cap_cmim w=8.82u l=8.82u   $ CL sampling v1
XM2 b2 vcm e2 vt2 ip2 in2 at2 0 vdda 0 vdda 0 testmux
XK2 ip2 in2 0 op2 on2 vdda 0 comparator
Ve2 e2 0 {vcm}
Vt2 vt2 0 {vcm}
Cat2 at2 0 5p

* INT1 P2 TEST, hold, atest on v1
XO3 vcm s3 a3 ib3 vdda 0 ota
Iib3 ib3 0 0.5u
Vz3 b3 a3 dc 0 ac 1
Iz3 0 b3 dc 0 ac 0
Lfb3 b3 s3 1e15
XF3 s3 b3 cap_cmim w=68.99u l=68.99u   $ CF1
XWS3 s3 0 cparasitic c=20f
XWV3 b3 0 cparasitic c=75f
XR3 b3 r3 vdda 0 vdda 0 tgate
XCR3 vcm r3 cap_cmim w=3.3u l=3.3u   $ lowpass input unit
XM3 b3 vcm e3 vt3 ip3 in3 at3 0 vdda 0 vdda 0 testmux
XK3 ip3 in3 0 op3 on3 vdda 0 comparator
Ve3 e3 0 {vcm}
Vt3 vt3 0 {vcm}
Cat3 at3 0 5p

* INT2 P2, transfer
XO4 vcm s4 a4 ib4 vdda 0 ota
Iib4 ib4 0 0.5u
Vz4 b4 a4 dc 0 ac 1
Iz4 0 b4 dc 0 ac 0
Lfb4 b4 s4 1e15
XF4 s4 b4 cap_cmim w=24.36u l=24.36u   $ CF2
XWS4 s4 0 cparasitic c=10f
XWV4 b4 0 cparasitic c=15f
XL4 s4 l4 vdda 0 vdda 0 tgate
XCL4 l4 vcm cap_cmim w=8.82u l=8.82u   $ CL

* INT2 P1, hold, driving CC
XO5 vcm s5 a5 ib5 vdda 0 ota
Iib5 ib5 0 0.5u
Vz5 b5 a5 dc 0 ac 1
Iz5 0 b5 dc 0 ac 0
Lfb5 b5 s5 1e15
XF5 s5 b5 cap_cmim w=24.36u l=24.36u   $ CF2
XWS5 s5 0 cparasitic c=10f
XWV5 b5 0 cparasitic c=15f
XC5 b5 c5 vdda 0 vdda 0 tgate
XCC5 vcm c5 cap_cmim w=25.04u l=25.04u   $ CC into the virtual ground of integrator 1

* LPF P1, transfer, env pin
XO6 vcm s6 a6 ib6 vdda 0 ota
Iib6 ib6 0 0.5u
Vz6 b6 a6 dc 0 ac 1
Iz6 0 b6 dc 0 ac 0
Lfb6 b6 s6 1e15
XF6 s6 b6 cap_cmim w=45.18u l=45.18u   $ 182 units
XWS6 s6 0 cparasitic c=10f
XWV6 b6 0 cparasitic c=40f
XI6 s6 i6 vdda 0 vdda 0 tgate
XCI6 i6 vcm cap_cmim w=3.3u l=3.3u   $ input unit
XD6 s6 d6 vdda 0 vdda 0 tgate
XDB6 b6 db6 vdda 0 vdda 0 tgate
XCD6 d6 db6 cap_cmim w=3.3u l=3.3u   $ damping unit
Cenv6 b6 0 2p
XM6 v6 vcm b6 vt6 ip6 in6 at6 0 0 0 vdda 0 testmux
XK6 ip6 in6 0 op6 on6 vdda 0 comparator
Vv6 v6 0 {vcm}
Vt6 vt6 0 {vcm}
Cat6 at6 0 5p

* LPF P1 TEST, transfer, atest on env
XO7 vcm s7 a7 ib7 vdda 0 ota
Iib7 ib7 0 0.5u
Vz7 b7 a7 dc 0 ac 1
Iz7 0 b7 dc 0 ac 0
Lfb7 b7 s7 1e15
XF7 s7 b7 cap_cmim w=45.18u l=45.18u   $ 182 units
XWS7 s7 0 cparasitic c=10f
XWV7 b7 0 cparasitic c=40f
XI7 s7 i7 vdda 0 vdda 0 tgate
XCI7 i7 vcm cap_cmim w=3.3u l=3.3u   $ input unit
XD7 s7 d7 vdda 0 vdda 0 tgate
XDB7 b7 db7 vdda 0 vdda 0 tgate
XCD7 d7 db7 cap_cmim w=3.3u l=3.3u   $ damping unit
Cenv7 b7 0 2p
XM7 v7 vcm b7 vt7 ip7 in7 at7 vdda vdda vdda vdda 0 testmux
XK7 ip7 in7 0 op7 on7 vdda 0 comparator
Vv7 v7 0 {vcm}
Vt7 vt7 0 {vcm}
Cat7 at7 0 5p

* VCM, follower on the switched plates
XO8 vcm a8x a8 ib8 vdda 0 ota
Iib8 ib8 0 0.5u
Vz8 b8 a8 dc 0 ac 1
Iz8 0 b8 dc 0 ac 0
Rfb8 b8 a8x 1
XL8 b8 0 cap_cmim w=31.57u l=31.57u   $ about 1.5 pF of plates and OTA inputs
XRD8 b8 d8 0 rhigh w=1u l=72u   $ the envelope block's quiet vcml: 107 kohm
XD8 d8 0 cap_cmim w=25.8u l=25.8u   $ and 1 pF
XW8 b8 0 cparasitic c=100f

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1m 100meg
alter @vz0[acmag]=0
alter @iz0[acmag]=1
alter @vz1[acmag]=0
alter @iz1[acmag]=1
alter @vz2[acmag]=0
alter @iz2[acmag]=1
alter @vz3[acmag]=0
alter @iz3[acmag]=1
alter @vz4[acmag]=0
alter @iz4[acmag]=1
alter @vz5[acmag]=0
alter @iz5[acmag]=1
alter @vz6[acmag]=0
alter @iz6[acmag]=1
alter @vz7[acmag]=0
alter @iz7[acmag]=1
alter @vz8[acmag]=0
alter @iz8[acmag]=1
ac dec 40 1m 100meg
* LOOP GAIN, (Tv Ti - 1) / (Tv + Ti + 2)
let tv0 = -ac1.v(a0)/ac1.v(b0)
let ti0 = ac2.i(vz0)/(1-ac2.i(vz0))
let t0 = (tv0*ti0-1)/(tv0+ti0+2)
let int1_p1_re = real(t0)
let int1_p1_im = imag(t0)
let tv1 = -ac1.v(a1)/ac1.v(b1)
let ti1 = ac2.i(vz1)/(1-ac2.i(vz1))
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let int1_p2_re = real(t1)
let int1_p2_im = imag(t1)
let tv2 = -ac1.v(a2)/ac1.v(b2)
let ti2 = ac2.i(vz2)/(1-ac2.i(vz2))
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let int1_p1_test_re = real(t2)
let int1_p1_test_im = imag(t2)
let tv3 = -ac1.v(a3)/ac1.v(b3)
let ti3 = ac2.i(vz3)/(1-ac2.i(vz3))
let t3 = (tv3*ti3-1)/(tv3+ti3+2)
let int1_p2_test_re = real(t3)
let int1_p2_test_im = imag(t3)
let tv4 = -ac1.v(a4)/ac1.v(b4)
let ti4 = ac2.i(vz4)/(1-ac2.i(vz4))
let t4 = (tv4*ti4-1)/(tv4+ti4+2)
let int2_p2_re = real(t4)
let int2_p2_im = imag(t4)
let tv5 = -ac1.v(a5)/ac1.v(b5)
let ti5 = ac2.i(vz5)/(1-ac2.i(vz5))
let t5 = (tv5*ti5-1)/(tv5+ti5+2)
let int2_p1_re = real(t5)
let int2_p1_im = imag(t5)
let tv6 = -ac1.v(a6)/ac1.v(b6)
let ti6 = ac2.i(vz6)/(1-ac2.i(vz6))
let t6 = (tv6*ti6-1)/(tv6+ti6+2)
let lpf_p1_re = real(t6)
let lpf_p1_im = imag(t6)
let tv7 = -ac1.v(a7)/ac1.v(b7)
let ti7 = ac2.i(vz7)/(1-ac2.i(vz7))
let t7 = (tv7*ti7-1)/(tv7+ti7+2)
let lpf_p1_test_re = real(t7)
let lpf_p1_test_im = imag(t7)
let tv8 = -ac1.v(a8)/ac1.v(b8)
let ti8 = ac2.i(vz8)/(1-ac2.i(vz8))
let t8 = (tv8*ti8-1)/(tv8+ti8+2)
let vcm_re = real(t8)
let vcm_im = imag(t8)
wrdata pm.txt int1_p1_re int1_p1_im int1_p2_re int1_p2_im int1_p1_test_re int1_p1_test_im int1_p2_test_re int1_p2_test_im int2_p2_re int2_p2_im int2_p1_re int2_p1_im lpf_p1_re lpf_p1_im lpf_p1_test_re lpf_p1_test_im vcm_re vcm_im
.endc
.end
