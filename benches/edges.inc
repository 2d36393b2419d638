* DELAYED-EDGE GUIDE
* The clocks block's delayed edges fall 158 to 183 ns after a pin edge over the corners. At
* trtol=7 runs of the whole channel and of the envelope path stopped there with the step too
* small, between the corners of guide.inc 50 ns apart, so this second idle source adds a
* breakpoint every 5 ns from 140 to 200 ns after each pin edge.
Vedges edges 0 pwl(0 0 0.14u 1 0.145u 0 0.15u 1 0.155u 0 0.16u 1 0.165u 0 0.17u 1 0.175u 0 0.18u 1
+ 0.185u 0 0.19u 1 0.195u 0 0.2u 1 12.14u 0 12.145u 1 12.15u 0 12.155u 1 12.16u 0 12.165u 1 12.17u 0
+ 12.175u 1 12.18u 0 12.185u 1 12.19u 0 12.195u 1 12.2u 0 12.64u 1 12.645u 0 12.65u 1 12.655u 0
+ 12.66u 1 12.665u 0 12.67u 1 12.675u 0 12.68u 1 12.685u 0 12.69u 1 12.695u 0 12.7u 1 24.64u 0
+ 24.645u 1 24.65u 0 24.655u 1 24.66u 0 24.665u 1 24.67u 0 24.675u 1 24.68u 0 24.685u 1 24.69u 0
+ 24.695u 1 24.7u 0 25u 0) r=0
Redges edges 0 1meg
