* Every trim line high, code 15.
Vth th_high 0 pwl(0 0 {ramp} {vdd})
Vth1 th1_source th_high 0
Vth2 th2_source th_high 0
Vth3 th3_source th_high 0
Vth4 th4_source th_high 0
Vth5 th5_source th_high 0
Vth6 th6_source th_high 0
Vth7 th7_source th_high 0
Vth8 th8_source th_high 0
Vth9 th9_source th_high 0
Vth10 th10_source th_high 0
Vth11 th11_source th_high 0
Vth12 th12_source th_high 0
Vth13 th13_source th_high 0
Vth14 th14_source th_high 0
Vth15 th15_source th_high 0
