* The bias block makes vcm and the two OTA currents, as in the channel. Its envelope and
* clock branches sink into 1 Mohm loads. About a quarter cheaper a period than sources.inc.
Vbias bias_supply 0 pwl(0 0 {ramp} {vdd})
Ibias bias_supply ibias pwl(0 0 {ramp} 1u)
Rib3 vdda ib3 1meg
Rib4 vdda ib4 1meg
xbias ibias vcm ib1 ib2 ib3 ib4 vdda 0 bias
