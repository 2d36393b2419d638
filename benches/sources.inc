* The bias block as the core sees it: the vcm follower fits 60 ohm in series with 6.6 mH
* parallel to 15 kohm, and each OTA's bias line is a 0.5 uA sink with 120 Mohm across it.
* For decks that must hold the drawn core alone.
Vvcm vcm_source 0 pwl(0 0 {ramp} {vcm})
Rvcm vcm_source vcm_follower 60
Lvcm vcm_follower vcm 6.6m
Rvcm_high vcm_follower vcm 15k
Iib1 ib1 0 pwl(0 0 {ramp} 0.5u)
Rib1 ib1 0 120meg
Iib2 ib2 0 pwl(0 0 {ramp} 0.5u)
Rib2 ib2 0 120meg
