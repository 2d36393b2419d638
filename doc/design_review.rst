Design review
=============

The plan of the channel was reviewed before circuit work by reviewers who saw only
the specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed where it held. No limit was eased. The last column names
the bench, row or test that now covers the case; where that part is not built yet,
the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The damping written as an inverting delayed term cannot be built as a
       single-ended parasitic-insensitive branch. The buildable branch (CT across
       CF1 in p1) gives (1 + aT) v1[n], so a fit of the old form reads aT, aC and
       ain 0.7% low and the old counts ring at 838.0 Hz.
     - Breaks three coefficient rows
     - Branch types fixed for CIN, CC, CT and CL. Every fit and the model use the
       (1 + aT) form. Counts 424, 56, 3 and 53, 7 ring at 839.65 Hz and 44.89 Hz.
     - ``coeff`` rows; ``tests/test_resonator.py`` (poles of the counts)
   * - R2
     - With CL delay-free and inverting as well as CC, the loop is regenerative
       (poles 1.137 and 0.873) and v1 reaches a rail in about 1 ms.
     - Blocks the function
     - CL is non-inverting and delayed, sampling v1 at the end of p1.
     - ``ringdown`` rows; ``tests/test_ringfit.py`` (a growing ring gives a
       negative bandwidth); ``tests/test_resonator.py`` (regenerative poles)
   * - R3
     - A one-period packet at full scale rings v1 at only 5 mV, so sample errors
       of 10 uV give 0.8% in aT and 1 mV of threshold error gives 15% envelope
       error.
     - Breaks ``coeff_alpha_t`` and ``envelope_corners``
     - Packet of +1.2 V for one period at code 15 (115 mV ring). Envelope taken
       less its level before the packet. Coefficient fit shown to resolve 0.05%
       of aT on synthetic records.
     - ``coeff`` and ``envelope_corners`` rows; ``tests/test_coeff.py``
   * - R4
     - The trim budget's envelope needs a tone of 1.43 times full scale, which
       drives v1 past its swing at code 15, and several offsets were missing from
       the budget.
     - Breaks ``trim_gain``
     - 60 mV tone, tester trip level found first with the tone off, vote over
       1000 periods, gains defined at 840 Hz.
     - ``trim`` row on the model, not built yet (pending)
   * - R5
     - At 84 dB of OTA gain the integrator leak alone is 0.189% of aT.
     - Breaks ``coeff_alpha_t`` after extraction
     - 90 dB at every corner for both integrators, and the damping error split
       into leak, settling and coupling shares.
     - ``coeff_alpha_t`` row; loop gain printed by the ``pm`` bench
   * - R6
     - Resetting the comparator at the falling edge kicks v1 or vcm by 4 to 6 mV
       while CL freezes its sample, a relay term in the loop.
     - Breaks ring-down and envelope rows
     - The comparator is reset only from the delayed falling edge to the next
       pin rising edge, and the test-mode mux switches in the same window.
     - ``ringdown`` rows; ``idle_v1_swing`` row of the idle run of the whole
       channel with no input
   * - R7
     - atest's 5 pF on v1 or env lowers the output pole 3 to 4 times and no phase
       margin case loaded it.
     - Degrades margin in test mode
     - The ``pm`` bench loads atest for each test_sel in its loops.
     - ``pm_int1`` and ``pm_lpf`` rows (cases ``int1_p1_test``,
       ``int1_p2_test``, ``lpf_p1_test``)
   * - R8
     - Trim eighths drawn as small squares carry too much perimeter, so ain at
       code 8 is 1.47% off its unit-count ratio at the slow corner.
     - Breaks ``coeff_alpha_in``
     - The ladder is drawn as strips of the unit's width, and every fractional
       ratio is computed from the kit's area and perimeter terms.
     - ``coeff_alpha_in`` row; ``ratios`` bench; ``tests/test_resonator.py``
   * - R9
     - Code 0 sat 0.09 dB inside ``trim_low``, so 1 fF of coupling or a 72 dB OTA
       takes it out.
     - Breaks trim rows after extraction
     - Base of 22 units and strips of 7 to 14 eighths (17.33 dB to 22.72 dB,
       steps at most 0.377 dB). Couplings between the integrators kept small.
     - ``trimspan`` rows
   * - R10
     - The CPU ledger left out the trim span. Sixteen 10 ms fits would take 66
       minutes a run.
     - Breaks the CI time aim
     - ``trimspan`` uses one identification ring and a short packet at each code.
       The ledger is kept in periods and the cost of a period is measured.
     - CI time recorded in the README

Second review
-------------

A second reading of the plan and the specification, without simulation, raised the
cases below. Each is entered here as it bears on the design now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No bench runs test mode on transistors. With env and vtest swapped at the
       comparator, or the input mux changing after the p1 strobe, every row still
       passes, while on silicon cmp is inverted and the trim search ends at code 0
       or 15 (about 17.3 or 22.7 dB).
     - Breaks ``trim_gain`` on silicon
     - A short whole-channel run with test_en high at each corner, stepping vtest
       below and above env and checking cmp's polarity, the unchanged envelope and
       atest for both values of test_sel.
     - ``testmode`` bench at tt, slow and fast, rows ``testmode_cmp``,
       ``testmode_atest`` and ``testmode_env``
   * - S2
     - The plan gives the trim search no start condition. Started by reset or by
       test_en, it runs during the tester's trip-level ramp with the tone off and
       raises done with a meaningless code after 0.31 s, which the tester then
       fuses.
     - Breaks ``trim_gain`` on silicon
     - trim_search gets a start input. It stays idle with done low until start
       rises, and the tester raises start only after the tone and the final vtest
       are applied.
     - ``trim_search`` and the ``logic`` rows, not built yet (pending, with the
       rule in the pending entry)
   * - S3
     - The plan's 1 fF coupling limit between the integrators is too loose. 1 fF
       from v2 onto summing node 1 adds 0.26% to the measured aT, above the whole
       ±0.2% row, and 1 fF from v1 onto summing node 2 lowers the damping by 2.1%
       of aT and lifts code 0 from 17.33 dB to 17.51 dB, past ``trim_low``.
     - Breaks ``coeff_alpha_t`` and ``trim_low`` after extraction
     - Separate limits before layout: 0.1 fF from v2 onto summing node 1 and
       0.4 fF from v1 onto summing node 2, both wires shielded. The core schematic
       carries exactly these couplings as its estimates (``XKV2S1``, ``XKV1S2``).
     - ``coeff`` and ``trimspan`` rows, now on the extracted core; the couplings
       themselves are the own rows ``coupling_v2_s1``, ``coupling_v1_s2`` and
       ``coupling_v1_ct`` of ``signoff/core.toml``, read from the extracted netlist

Review of the first cut
-----------------------

The first cut (every block on sg13_hv transistors, schematic) was read again
through its netlists, benches, measurement code and records, with short
simulations of single blocks and of the whole channel at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every array capacitor was written as hundreds of unit cap_cmim instances,
       each with the kit's 55 mOhm series resistor, and ngspice drove a false
       steady current into the summing nodes in the hold phases (37 pA in the
       lowpass, about 143 pA on integrator 1). The envelope failure of the first
       cut was this artefact, not switch charge.
     - Untrue figures on every transient row
     - Each ratio capacitor is one cap_cmim of the units' total area and
       perimeter (``circuits/caparray.sp``, ``circuits/envelope.sp``). The layout
       keeps the units.
     - ``idle`` bench at every corner, rows ``idle_v1_drift``,
       ``idle_env_drift`` and ``idle_v1_swing``; the envelope bench's idle
       record. The extracted core waits for its layout (pending ``core_layout``).
   * - D2
     - The envelope figure subtracted a level taken just before the packet,
       while the lowpass offset settles over 182 periods.
     - Untrue envelope figures
     - The envelope is taken less an idle record of the same deck, and the
       settled offset is measured with the decisions pinned each way.
     - ``envelope_corners`` and the envelope bench's offset rows
   * - D3
     - In test mode the comparator's sampling capacitors carry v1 onto env every
       period, about 1.9 mV between the tone-off trip level and the tone by hand.
     - Hazard to ``trim_gain``
     - A transistor test decision with the 60 mV tone at tt. The term goes into
       the trim budget and the model.
     - ``tone`` bench at tt; the model's trim row waits for the model (pending)
   * - D4
     - The startup bench held rst high, took its first sample at the first p1
       fall and compared each output only with its own final value, so a vcm
       stuck at a rail passed.
     - A row that cannot fail
     - rst is released inside the record, samples start at the supply ramp and
       the final values are checked against vdda/2 and vcm.
     - ``startup`` rows; ``tests/test_startup.py`` with a stuck vcm
   * - D5
     - The ratios bench counted a capacitor only with its plates in one order.
     - A check that misses a real slip
     - Both orders are counted, and a capacitor whose top plate is not on its
       summing node fails with its instance name.
     - ``ratios`` bench; ``tests/test_ratios.py`` with
       ``tests/cases/ratios_upright.sp`` and ``ratios_feedback_reversed.sp``
   * - D6
     - The post-processing of the ring-down, coefficient, trim-span and startup
       records never ran on a record with a known answer.
     - Hazard
     - Known-answer tests on synthetic records, with garbled records and
       exchanged columns or phases.
     - ``tests/test_ring_post.py``, ``tests/test_coeff_records.py``,
       ``tests/test_startup.py``, ``tests/test_envelope_bench.py``,
       ``tests/test_recipe.py``
   * - D7
     - The pm bench printed margins only, several nets had no estimated wire
       load, and one figure was quoted for two different benches.
     - Untrue or missing figures
     - Each loop's DC gain is fitted below its dominant pole and printed, every
       net carries a wire estimate (``ESTIMATED WIRING`` in each block, the
       channel's routes in ``circuits/channel.sp`` and ``benches/core.inc``), and
       each figure in the README names its own run.
     - ``dcgain_int1`` and ``dcgain_int2`` rows; ``tests/test_loops.py``
   * - D8
     - A whole-channel period cost about 37 CPU-s, so nine locked rows never ran
       in CI.
     - Blocks sign-off of nine rows
     - Ring-down on the core alone, the envelope on the envelope path, the
       current on a short whole-channel packet deck, the mismatch row on the
       coefficient bench and the nominal gain on the trim-span bench, all on the
       sparse step guide with a 1 us step.
     - CPU ledger and CI time in the README
   * - D9
     - Between the reset release and the packet the envelope follows numerical
       noise, so step recipes differ there by up to 3 mV.
     - Untrue envelope figures
     - Recipes are judged on v1 after the packet, and envelope figures are taken
       less the idle record.
     - ``make recipe`` (figures in the README); ``envelope_corners``

Review of the revised bench plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the resonator rows on the core alone, no row sees the whole
       channel's resonator, its decoder or its shifters. A decoder with trim[2]
       and trim[3] swapped still gives 15 lines at code 15.
     - Lets a real defect pass
     - A whole-channel packet deck at every corner with the code on the pins,
       and a decoder bench over all 16 codes at every corner.
     - ``channel_freq``, ``channel_bw`` and ``supply_current`` rows;
       ``decoder_lines`` row and ``tests/test_decoder.py`` (bits 2 and 3 swapped)
   * - V2
     - Envelope rows on whole-channel records do not fit in CI.
     - Blocks CI
     - The envelope row runs on the envelope path driven by a ring through a
       source impedance, with its idle record.
     - ``envelope`` bench; CPU ledger in the README
   * - V3
     - The idle record's decisions are made on v1 near vcm, so the settled
       offset depends on the decision pattern.
     - Untrue envelope figure; hazard to ``trim_gain``
     - The offset is measured with the decisions pinned each way, as own rows on
       the settled offset and on the difference.
     - Offset rows of the envelope bench at every corner
   * - V4
     - The coefficient identification without constant terms reads an offset on
       v1 as a coefficient error.
     - Untrue coefficient figures
     - Constant terms in both equations, tested on synthetic records with
       offsets.
     - ``coeff`` rows; ``tests/test_coeff_records.py``
   * - V5
     - Magic writes the drawn units one by one, which brings the artefact back
       in an extracted simulation.
     - Breaks the extracted rows
     - The project's extracted netlist merges parallel unit MIMs, tested net pair
       by net pair against Magic's.
     - ``faintband.extracted`` (``tests/test_extracted.py``) and ``make layout``,
       which refuses a merged netlist more than 1 aF off Magic's on any net pair;
       the idle rows ``core_idle_v1_drift`` and ``core_idle_v2_drift`` of
       ``signoff/core.toml`` on the extracted core

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The coupling figures read a net pair that the netlist does not hold as
       zero, so a renamed summing node passed every coupling row.
     - A check that cannot fail
     - A net that the extracted core does not name fails the command.
     - ``couplings`` rows; ``tests/test_extracted.py`` (a renamed summing node)
   * - E2
     - Plate capacitors tuned to the extractor set the branch ratios, and hid
       couplings into the summing nodes that narrowed the ring 1.7%.
     - Response not set by ratios
     - Input and feedback units kept apart, lines shielded, plates removed.
     - ``coeff_alpha_t``, trim rows, ``trimspan_ring_bw``
