.subckt clocks p1 p2 ten p1e p1d p1s p2e p2d p2s clk tsel ib vdda vssa

* DELAY BIAS
XMBP ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 1 uA from the bias block
XMBM nb ib vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ half the diode, 0.5 uA
XMBN nb nb vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ sets the discharge current

* PHASE 1 DELAY
* A constant current ramps 50 fF through the inverter threshold, so both edges are delayed
* by about 0.2 us and the next inverter sees a fast, straight edge.
XMN10 p1b p1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ unit inverter
XMP10 p1b p1 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 p1src ib vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 0.5 uA charge
XMS2 p1ramp p1b p1src vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 p1ramp p1b p1snk vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4 p1snk nb vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 0.5 uA discharge
XC1 p1ramp vssa cap_cmim w=5.7u l=5.7u   $ 50 fF
XMN12 p1db p1ramp vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP12 p1db p1ramp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN13 p1d p1db vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP13 p1d p1db vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHASE 1 GATES
XMN14 p1e p1b vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN15 p1e p1db vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP14 p1e_mid p1b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ doubled for the series pair
XMP15 p1e p1db p1e_mid vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN16 p1s_mid p1b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ doubled for the series pair
XMN17 p1s p1db p1s_mid vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP16 p1s p1b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP17 p1s p1db vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHASE 2 DELAY
XMN20 p2b p2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP20 p2b p2 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 p2src ib vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 p2ramp p2b p2src vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 p2ramp p2b p2snk vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS8 p2snk nb vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2 p2ramp vssa cap_cmim w=5.7u l=5.7u
XMN22 p2db p2ramp vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP22 p2db p2ramp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN23 p2d p2db vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP23 p2d p2db vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHASE 2 GATES
XMN24 p2e p2b vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN25 p2e p2db vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP24 p2e_mid p2b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP25 p2e p2db p2e_mid vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN26 p2s_mid p2b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN27 p2s p2db p2s_mid vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP26 p2s p2b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP27 p2s p2db vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPARATOR CLOCK
* clk is p1s OR p2s. A two-input NOR keeps the stack short.
XMN30 clkb p1s vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN31 clkb p2s vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP30 clk_mid p1s vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ doubled for the series pair
XMP31 clkb p2s clk_mid vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN34 clklocal clkb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ latch clock, kept off the output
XMP34 clklocal clkb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN35 clk clkb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP35 clk clkb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TEST PHASE LATCH
* qa is set by p2d and cleared by p1d rather than by the strobes. It then changes
* 0.2 us after clk rises, so it never races the closing of the tsel latch.
XMN40 qa_mid p2db vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ internal loads only
XMN41 qa qab qa_mid vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP40 qa p2db vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP41 qa qab vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN42 qab_mid p1db vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN43 qab qa qab_mid vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP42 qab p1db vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP43 qab qa vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TSEL LATCH
* A static latch: the stored node is always driven, by the data gate while clk is low and by
* the feedback inverter while clk is high, so no node of the latch can float.
XMN44 data_mid ten vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ internal loads only
XMN45 datab qa data_mid vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP44 datab ten vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP45 datab qa vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTIN datab store clkb clklocal vdda vssa tgate   $ open only while clk is low
XMN47 tsel store vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP47 tsel store vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN48 hold tsel vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP48 hold tsel vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTHOLD hold store clklocal clkb vdda vssa tgate   $ closes the loop while clk is high

* ESTIMATED WIRING
* About 0.15 fF per um of metal: 0.5 fF for a stack node, 1 to 2 fF for a gate output, 3 fF for a bias line
* across the block. The outputs carry only their piece inside the block; the channel holds their long routes.
XWib ib vssa cparasitic c=3f
XWnb nb vssa cparasitic c=3f
XWp1 p1 vssa cparasitic c=1f
XWp1b p1b vssa cparasitic c=2f
XWp1src p1src vssa cparasitic c=0.5f
XWp1snk p1snk vssa cparasitic c=0.5f
XWp1ramp p1ramp vssa cparasitic c=1.5f   $ lengthens the 0.2 us delay by about 3%
XWp1db p1db vssa cparasitic c=2f
XWp1d p1d vssa cparasitic c=1f
XWp1e p1e vssa cparasitic c=1f
XWp1e_mid p1e_mid vssa cparasitic c=0.5f
XWp1s p1s vssa cparasitic c=1f
XWp1s_mid p1s_mid vssa cparasitic c=0.5f
XWp2 p2 vssa cparasitic c=1f
XWp2b p2b vssa cparasitic c=2f
XWp2src p2src vssa cparasitic c=0.5f
XWp2snk p2snk vssa cparasitic c=0.5f
XWp2ramp p2ramp vssa cparasitic c=1.5f   $ matched to p1ramp, so both phases keep the same delay
XWp2db p2db vssa cparasitic c=2f
XWp2d p2d vssa cparasitic c=1f
XWp2e p2e vssa cparasitic c=1f
XWp2e_mid p2e_mid vssa cparasitic c=0.5f
XWp2s p2s vssa cparasitic c=1f
XWp2s_mid p2s_mid vssa cparasitic c=0.5f
XWclkb clkb vssa cparasitic c=2f
XWclk_mid clk_mid vssa cparasitic c=0.5f
XWclklocal clklocal vssa cparasitic c=1.5f
XWclk clk vssa cparasitic c=1f
XWqa qa vssa cparasitic c=1f
XWqa_mid qa_mid vssa cparasitic c=0.5f
XWqab qab vssa cparasitic c=1f
XWqab_mid qab_mid vssa cparasitic c=0.5f
XWten ten vssa cparasitic c=1f
XWdata_mid data_mid vssa cparasitic c=0.5f
XWdatab datab vssa cparasitic c=1f
XWstore store vssa cparasitic c=1f
XWtsel tsel vssa cparasitic c=1f
XWhold hold vssa cparasitic c=1f
.ends clocks
