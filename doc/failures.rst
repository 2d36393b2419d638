Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix.

Resonator and benches
---------------------

Operating point of the channel does not converge
   The kit's PSP model keeps its own minimum conductance of 1e-15 S and ignores the
   simulator's gmin, so every capacitor plate behind an open switch is almost
   singular at DC, and gmin and source stepping fail. ``rshunt=1e12`` made the
   operating point converge, but it also loads the inner node of every cap_cmim
   unit, so the 182 units on the lowpass's summing node leaked 0.3 nA and ramped
   env by about 2 mV a period. Every testbench therefore starts from a supply ramp
   at time zero with ``uic`` and no shunt, which runs at all three corners.

Transient stops with NaN after one failed Newton step
   Long runs stopped with "timestep too small" at a delayed clock edge. The first
   Newton attempt across a fast edge diverged, and the kit's OSDI devices start
   every retry from the last, diverged iterate instead of from the last accepted
   point, so each shorter step failed as well. With ``chgtol=1e-12`` the step
   control ignored the small digital nodes and stepped straight across edges. We
   keep the step control on every node (``reltol=1e-4``) and place the step near
   every edge (the entries below give the recipe).

Transient stops with NaN at a source breakpoint
   With tight step control but steps of 50 ns or more between edges, runs failed
   at the first step after a pulse corner of p1 or p2, with the circuit at rest.
   The step drops a hundredfold there. The likely cause is the pivot order, which
   the factorisation chooses at the start of the run and keeps, so a pivot that
   becomes small spoils the solution: a ``pivtol`` of 1e-9 cured a clock-only test
   deck, though not the whole channel, and KLU was slower and still failed. The
   10 ns cap keeps the drop to about twenty times.

Whole-channel period too slow for CI
   At the 10 ns cap a whole-channel period took about 37 CPU-s, so no ring-down,
   envelope or trim-span record fitted in CI. Looser tolerances died at the
   delayed clock edges, where one failed Newton step ends an OSDI run. The step
   is now allowed to grow to 1 us between edges, and an idle step guide
   (``benches/guide.inc``, a PWL source through 1 Mohm) puts breakpoints just
   before and after every pin edge and its delayed edges, so the step is short
   only where the clocks move. The resonator rows run on a deck of the core alone
   (``benches/core.inc``), which drives the phases with the clocks block's
   measured delays. Both recipes were checked against the 10 ns cap on v1 over
   40 periods after the packet with ``make recipe``: 0.013% of the ring's peak on
   the core and 0.003% on the whole channel, against the 0.02% allowed.

CI past its two hours with the extracted core
   The clean clone of f02b8ee ran for about 3.6 hours, and its start-up, envelope
   and channel benches stopped at their time-outs. With nine runs sharing the
   eight cores, a period cost 8 to 10 CPU-s on the core alone and 69 to over 90
   on the whole channel, about twice the ledger's figures, and the two 10 ms rings of
   each corner, one in each configuration, took 61 to 77 minutes each. Every deck
   now runs at ``trtol=7``, which held v1 within 0.0055% of the ring's peak on the
   core and 0.003% on the whole channel. The 10 ms ring runs at ``reltol=1e-3``
   (0.0115%), the channel and envelope records were cut to the length that their
   rows need, and the core's configuration has a core for each corner of its
   ring. A start-up record cut to 18 periods after rst falls read idle_v1_drift
   at +50.2 uV at fast (run n3.startup.fast), over the 50 uV limit, because its
   trend still held the settling after the release, so it keeps its 34 periods.

Records stopped at the delayed clock edges
   The clean clone of bcf7538 failed after 6,628 s. Three of the twelve envelope
   records (at slow and fast) and the tone record (tt) stopped with the step too
   small on ibias, each 166 to 178 ns after a pin edge, where the clocks block's
   delayed edges fall, between two corners of the step guide 50 ns apart. A
   rerun of the tone deck stopped at the same instant, and 1 pF on ibias did not
   move the stop of the envelope ring record at fast. A second idle source
   (``benches/edges.inc``) with a breakpoint every 5 ns from 140 to 200 ns after
   each pin edge carried the tone deck through, for about 6% more points, but an
   envelope record at fast then stopped 170 ns after a pin edge. The tone deck
   keeps the added breakpoints and the envelope deck runs at trtol=1, at 1.8
   times the points, which carried every one of its records through. The same
   run showed the channel's configuration on five jobs for an hour after the
   core's had ended, so the channel now takes a job for every core, and its
   record was cut to the 20 periods after the packet that its fit needs.

Core deck with a modelled vcm
   A first core deck modelled the vcm follower as an R-L network fitted to its
   impedance. Its 6.6 mH inductor held the step near 50 ns between edges and
   cost most of the deck's time points, so the deck took the real bias block
   instead. Once the core was drawn, signoff judged the core's own rows only on
   the schematic, because the deck held the bias block, which has no layout.
   The deck models the bias block's outputs again (60 ohm in series with 6.6 mH
   parallel to 15 kohm on vcm, a 0.5 uA sink with 120 Mohm on each bias line).
   In CI this cost about a third more CPU a period than the bias block (the
   ringdown deck at tt, 5.0 against 3.8 CPU-s, runs of CI on commits 257f020
   and 5a5e16c), so only the decks that the core's own configuration runs,
   ringdown and idle, model the bias block (``benches/sources.inc``), and coeff
   and trimspan keep it (``benches/bias.inc``).

Comparator and rectifier
------------------------

Strong comparator tail
   A 4u/0.4u tail let the input pair integrate for only about 2 ns, so the latch
   mismatch dominated (sigma 3.7 mV). A weak 0.5u/4u tail and a 24u/1u pair cut
   the latch's share of the offset to a few percent.

Output buffer trip point
   The first buffers after the latch had their trip point on the latch's 0.8 V
   common-mode plateau. A strong pull-up and weak pull-down move it near 2 V.

Kickback into v1 and vcm
   About 50 fC a strobe reached v1 and vcm, and their unequal impedances moved
   the threshold by 4.3 mV between 0.5 pF and 5 pF on v1. The inputs are now
   sampled onto small capacitors whose switches open before the tail starts,
   which cuts the spread to 0.44 mV.

Balanced latches at the operating point
   The decision latches start at mid-supply in an operating point and resolve
   late, which stalled a trial. The offset bench sets them with ``.nodeset`` and
   the channel benches start from a supply ramp.

Stale decision read as a result
   A trial that stopped early left the search reading an old latch state (a false
   -16 mV at the fast corner). The offset bench now refuses to print a figure
   when any trial stops early.

Clock generator and level shifters
----------------------------------

Delay too close to its floor
   With 257 kohm the fast-corner delay was 0.160 us against a 0.15 us floor. The
   resistor was raised first, and the RC delay was later replaced (below).

Floating keeper node in the test-select latch
   The latch that sets tsel held its state with a clocked series keeper whose
   middle node had no DC path while the clock was high. In long transients a
   large time step across a delayed edge flipped the unused latch and the node
   drifted to several volts below ground, after which the simulation stopped with
   a NaN. The latch is now static, a transmission gate and a feedback inverter
   closed by a second transmission gate, so every node is driven.

Slow RC edge into a long-channel inverter
   The 0.2 us delay was an rppd resistor into 0.94 pF, read by a long-channel
   inverter that stayed in its high-gain region for about 100 ns of every edge.
   It cost most of the Newton iterations of a whole-channel period. The delay is
   now a 0.5 uA current ramp on 50 fF read by a minimum inverter, biased from the
   bias block.

Envelope lowpass
----------------

Offset of the lowpass from switch charge
   In the test-mode run at tt the envelope drifted by about -0.2 mV a period while
   v1 was near vcm, so about 0.6 fC a period reaches the lowpass's summing node. The
   likely source is the shared transmission gate, whose PMOS is twice as wide as its
   NMOS, so at vcm it releases roughly twice the channel charge, about 0.3 fC net
   for each summing-node switch that opens. With one damping unit the settled offset is that charge over
   16.9 fF, about -36 mV, reached with a time constant of 182 periods, and the
   envelope of a ring-down or a tone is still drifting when it is measured. The
   envelope rows stay pending. The fix still to be made and checked is a
   summing-node switch whose NMOS and PMOS release equal charge at vcm. The
   integrators of the core see the same charge, and v1 drifted by -0.4 mV a period
   before the packet in the same run.

   Later runs showed that the cause above was wrong. The drift was a numerical
   artefact of the capacitor arrays, not switch charge. Each array was written as
   hundreds of unit cap_cmim instances, each with the kit's 55 mOhm series resistor,
   and ngspice then drove a false steady current into the summing nodes in the hold
   phases (37 pA in the lowpass, about 143 pA on integrator 1). The current scaled
   with the resistor and vanished with one instance of the same area and perimeter.
   Every ratio capacitor of the schematics is now one cap_cmim of the units' total
   area and perimeter, and the layout will still draw the units. The remaining
   drift is physical and small, and the idle bench prints it at every corner. The
   envelope figures are now taken less an idle record of the same deck, because the
   lowpass offset settles over 182 periods and a level read just before the packet
   still moves during the window.

Decision-dependent lowpass offset
   With v1 held 20 mV above or below vcm the envelope path settled 7.5 mV and
   5.1 mV above the ideal lowpass at tt, and 8.3 mV and 4.2 mV at fast, and the
   envelope of a ring read 5.7% high at fast. In each period that the rectifier is
   set, env takes a fixed extra step of about 12 uV at tt and 22 uV at fast. vcm dips
   about 7 mV within 5 ns of each p2 falling edge, just as the lowpass input
   capacitor is sampled. With the decision clear the capacitor's bottom plate sits
   on vcm and follows the dip, which cancels across it. With the decision set it
   sits on v1 and keeps the dip. A first attempt closed the rectifier's vcm switch
   only in p1d, so the bottom plate no longer returns to vcm at the p2 falling
   edge, and changed nothing, so that return is not the cause. A second attempt put
   1 pF of cap_cmim from vcm to vssa inside the envelope block. On a 30-period ring
   record at tt it removed both the decision-dependent step and the idle drift,
   and the full envelope bench at fast gave -0.22% on the ring and 0.33 mV between
   the pinned offsets, with both offsets near -3.3 mV and an idle drift of
   -14 uV a period, still outside their ±2.4 mV and ±13 uV rows. An earlier
   envelope bench with four copies of the path on one set of clocks gave offsets
   about twice as large, because the copies loaded the shared clock lines, so the
   bench now runs one copy at a time.

   The third attempt found two more causes and mended all three. First, the
   common offset left by the second attempt was leakage, not switch charge: on
   idle records of the path with v1 20 mV below vcm, env drifted -0.9 uV a period
   at tt, -8.1 uV at tt and 85 C, -3.1 uV at ff and 27 C and -16.6 uV at fast, and
   with the clocks frozen in p1 or p2 it kept drifting at 85 C. An off PMOS of the
   shared transmission gate, with its well on vdda and its diffusions at vcm,
   leaked 0.4 pA into the node at 85 C and 0.85 pA at ff (DC runs of one device),
   against 10 fA for the NMOS, and seven such sides reach the lowpass's summing
   node in p1. Second, the 1 pF on vcm changed the vcm waveform that the core's
   switches sample, and v1 drifted 80 uV a period in idle at tt instead of 9 uV
   (startup bench, run ``varB.startup.tt``); the well change alone gave 9.6 uV
   (``varA.startup.tt``). The design now has:

   - ``tgatecm`` (circuits/tgate.sp) on the summing node and both top plates,
     with the PMOS in a well on vcm, so its diffusions sit at zero bias. With no
     body effect its channel holds more charge, so it is 0.7 um wide, where a
     run of one gate between two 200 fF capacitors at vcm left at most 0.13 fC
     of net charge at any corner.
   - An NMOS alone as the lowpass's reset switch, so no PMOS diffusion on vdda
     reaches s3.
   - A quiet vcml, vcm through 107 kohm with 1 pF, which both in_top and the
     rectifier's clear state sample, so the kick on vcm cancels with the decision
     clear and is absent with it set. The core's vcm carries no decoupling.

   The envelope bench (runs ``env4.tt``, ``env4.slow``, ``env4.fast``, schematic)
   then gives -0.11%, -0.06% and -0.07% on the ring, pinned offsets within
   -0.53 mV to -0.17 mV, their difference within 0.15 mV and an idle drift of
   -1.4, -0.9 and -2.4 uV a period. v1's idle drift in the whole channel is now
   20.6, 15.8 and 44.2 uV a period at tt, slow and fast (``st4``), up from 9, 10
   and 26 uV, since the core's switches now sample a vcm without the envelope's
   kicks; it stays inside its ±50 uV row. The same PMOS leakage reaches the
   core's summing nodes, whose switches still have their wells on vdda. An
   NMOS-only version of the four lowpass switches gave the same v1 drift
   (``varN.st.tt``, ``varN.st.fast``) and its envelope run at tt stopped with "timestep too small"
   in the supply ramp, so it was not taken.

OTA and bias
------------

Mirror ratio offset
   The bias mirror outputs run about 3% high because their drains sit 1.8 V above
   the diode. L = 5 um keeps the error at that level, and it is accepted.

Core layout
-----------

Ratio capacitors of the array read high after the first drawing
   In the first drawing of the array the summing-node lines ran on the same
   metal as the bottom-plate lines, beside them. The extracted array put CT 41%
   high and CC and CL 7% high, because each line coupled to the driven plates
   and lines of its own column and not in proportion to its unit count. The top
   nets now run on Metal2 under a Metal3 shield on vssa, the bottom nets on Metal4
   under the plates, a Metal5 strip on vssa guards each top-plate tap, and a vssa
   riser stands between any summing-node stub and a driven one. The parasitic
   of every ratio capacitor is now about 0.54 fF a unit, and the ratios move by
   at most 0.12% (aT) in the extraction of the array alone.

Coefficients of the extracted core off their ratios
   Three layouts of the channel between the switch field and the array were
   simulated on the coefficient bench at slow (``signoff sim``).

   * In the first, each net had one Metal4 track, and v1 and s1, cc_top and
     cc_bot, cl_top and cl_bot lay on neighbouring tracks. Each pair added to its
     branch: aL +1.45%, aC +0.54%, aT +0.36%, ain -0.30% (run ``x.coeff.slow``),
     and the core rang at 849.6 Hz at tt, past the limit (run ``try.ring.tt``).
   * In the second, the summing-node side nets took the tracks next to the
     array, the driven nets those next to the switches, every track moved to
     Metal5 over a Metal4 plane on vssa, and the switch field was placed so that
     no long riser of one kind runs beside one of the other. Every input branch
     then read low: ain -0.38%, aL -0.78%, aC -0.44%, aT -0.53%, and the ring
     fell to 834.0 Hz (runs ``v3.coeff.slow`` and ``v3.ring.tt``). Runs of the
     same deck with parts of the extracted couplings removed found the cause.
     With only the capacitances to ground kept, every coefficient was within
     0.03%. With only those between the summing-node side and the driven nets,
     the whole error came back. 20 fF added from cc_bot to cc_top or to in_top
     raised aC by 1.93%, but 20 fF from cc_bot straight into s1 moved aC by
     0.03% and aT by 4.8%, because the charge coupled into s1 in one phase
     leaves it in the other. The array's units couple to their neighbours'
     summing node, so each input branch lost part of its parasitic share, by
     its own amount.
   * The third adds a plate capacitor of Metal4 under Metal5 across each input
     branch, sized from the extracted couplings of the core: 4.5 fF on CC, 1.0 fF
     on CL and 2.2 fF on CIN. With 0.3 fF on CT as well, ain, aL and aC came
     within 0.02% and aT read +0.43% (run ``v4.coeff.slow``). A run without
     CT's capacitor put aT at -0.10% plus what its own stubs added, so it was cut
     to a 1 um plate with its stubs 6 um apart. Then ain read -0.008%, aL
     -0.048%, aC -0.012% and aT +0.118%, and the mismatch samples rang at
     838.6 Hz to 840.3 Hz (run ``v5.coeff.slow``). The capacitors are sized
     at slow, where the MIM reads 10% high. Metal capacitance does not follow
     the MIM's corners, so at tt and fast each correction is estimated to be off
     by a tenth to a fifth of its share, 0.05% to 0.16%, which the ring-down
     rows at those corners include.

Damping of the extracted core below its ratio
   With the plate capacitors above, the coefficient bench identified alpha_T
   within 0.12% of CT/CF1 at slow, but the core's ring decayed 1.7% slower than
   that (44.12 Hz against the 44.89 Hz of the drawn counts), and code 0 gave
   17.51 dB at fast once the gain was taken with the ring's own damping. The
   fits had no own gain for integrator 2, so they took its effect as a late part
   of alpha_L and a damping near the ratio. The coefficient bench now takes
   alpha_T from the pole radius of its ring, and the trim-span gains come from a
   recursion with integrator 2's own gain and the input's feed onto it, whose
   bandwidth is held against the record's first free ring.

   The cause was the coupling of driven bottom plates into their own
   integrator's summing side. A plate switched between the other integrator's
   output and vcm puts charge into the summing node at each edge, and that
   output moves between the two edges, so the charge does not cancel. Runs of
   the coefficient deck at slow with couplings removed from the merged netlist
   (runs ``varA`` to ``varD``) and a charge analysis of the extracted
   capacitances with ideal switches and OTAs, which matched each run within
   0.1% of alpha_T, gave the terms:

   * 133 aF from cc_bot to cl_top, -1.9%: XCC2 stood beside XCL3, and their
     risers ran side by side.
   * 1.0 fF from cl_bot to s2, -1.8%: CL's units sat among CF2's units, and
     CL's bottom line crossed the bus of s2.
   * 4.9 fF from cc_bot to s1, +1.1%: CC's units sat among CF1's units.
   * 0.6 fF from CT's and CL's bottom plates into CC's and CIN's top plates,
     +1.1%, which adds to CT.

   The plate capacitors had been sized against the sum of these. Now each
   integrator's input units never neighbour its feedback units. CC, CIN and CT
   fill three centre columns of 27 rows, with a column of dummies either side
   and CF1 beyond, and in integrator 2 every column stands between columns of
   dummies, with CL in the centre one. The first bottom slot of every column
   carries vssa, the Metal3 shield also runs under the bottom lines, and the top
   nets of the centre columns and s2 reach their pins through buses above the
   array, so that no bottom line of CT or CL crosses a bus of a summing-node
   net. XCC2 moved beside XCC1, CT's two pins stand a column apart with a vssa
   riser between, and the plate capacitors were removed. Each step was checked
   by the charge analysis of a fresh extraction before a simulation. At slow the
   coefficient deck then read ain +0.038%, aL -0.049%, aC -0.005% and alpha_T
   from the ring +0.158% (run ``n1.coeff.slow``), where the charge analysis of
   the same netlist gives +0.048%, so the integrators' own loss adds about
   0.11%. The trim-span decks gave 17.31 dB to 22.71 dB in steps of at most
   0.377 dB at tt, slow and fast, with the identified ring within 0.12% of the
   free ring's bandwidth (runs ``n1.trimspan.tt``, ``.slow`` and ``.fast``).

   Moving XCC2 away from XCL3 first put XCL3 beside the p2e inverter. Its output
   coupled 0.2 fF into cl_top, against 0.07 fF from any other switch, and p2eb's
   falling edge lands while cl_top is on s2 and its rising edge while cl_top
   floats, so integrator 2 took a steady 0.4 mV a period. The core's idle drift
   of v2 read -159 uV and -187 uV a period at tt and fast (runs ``n1.idle.tt``
   and ``n1.idle.fast``). XCC2 and XCC1 now stand between that inverter and CL's
   switches, and CL's top plate is beside no local inverter.

LVS refuses the estimated wire loads
   signoff's LVS refuses the kit's cparasitic instances as ideal elements, which
   cannot be drawn ("the schematic holds ideal elements"). The core's estimated
   loads were dropped with its layout, and so were the OTA's, since the OTA is
   drawn in the core. Where the OTA is still a schematic (the lowpass and the
   vcm follower), its output bottom plate and bias line are estimated in the
   block around it, and its inner nodes have no estimate.

Via stack PCell broken by string counts
   The kit's via_stack PCell takes its column and row counts as integers. Given
   as strings, as the other PCells take their parameters, they break it. The
   layout script passes them as integers.

Extraction refuses a netlist that is not made yet
   ``signoff extract`` checks the ``extracted`` path of the cell before it
   writes Magic's netlist, which the merged netlist is made from. The core's
   configuration takes the path from ``[vars]``, and ``make layout`` extracts with
   it empty.
