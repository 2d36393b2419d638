840 Hz band-energy channel
==========================

The channel measures the energy of speech in one band around 840 Hz for the voice
wake-up path of a microcontroller on IHP SG13G2. A switched-capacitor LDI
resonator clocked at 40 kHz selects the band, a latched comparator and a sampling
switch rectify the resonator's output, and a switched-capacitor lowpass at 35 Hz
smooths the rectified samples into an envelope. The band-centre gain is trimmed by
a 4-bit code on pins. Every analog block runs on sg13_hv devices from vdda, and the
digital pins are 1.2 V logic on vddd, shifted inside the channel.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdda
     - 3.0 V to 3.6 V
   * - vddd
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 85 C
   * - Bias current into ibias
     - 1 uA
   * - Clocks p1, p2
     - 40 kHz, non-overlapping, each high 12.0 us with gaps of 0.5 us

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdda, vssa
     - supply
     - 3.0 V to 3.6 V
     - Analog supply and ground
   * - vddd
     - supply
     - 1.08 V to 1.32 V
     - Level of the digital pins
   * - ibias
     - input
     - about 0.75 V
     - 1 uA into the pin, sunk by an NMOS diode
   * - vin
     - input
     - vcm ± 70 mV in use
     - Audio input, full scale at band centre
   * - p1, p2
     - input
     - vddd
     - Clock phases
   * - rst
     - input
     - vddd
     - High clears both integrators and the lowpass. Hold rst high while the
       supplies come up, and after any supply dip. Otherwise the resonator rings
       down the charge left on its integrators, with a time constant of about 7 ms.
   * - trim3 to trim0
     - input
     - vddd
     - Gain trim code, 0 is the lowest gain
   * - test_en, test_sel
     - input
     - vddd
     - Test mode, and the atest source (0 bandpass, 1 envelope)
   * - vtest
     - input
     - analog
     - Tester level, the comparator's reference in test mode
   * - env
     - output
     - vcm + 0 to 0.4 V
     - Envelope, drives 2 pF
   * - atest
     - output
     - analog
     - Test output, off outside test mode, drives 5 pF
   * - cmp
     - output
     - vddd
     - Test decision in test mode, high when env is above vtest. Rectifier
       decision otherwise, high when v1 is above vcm

The analog ground vcm = vdda/2 is made inside the channel.

Response
--------

The resonator follows

.. code-block:: text

   (1 + aT) v1[n] = v1[n-1] - aC v2[n-1] + ain u[n-1]
   v2[n] = v2[n-1] + aL v1[n]

with aL = 7/53, aC = 56/424 and aT = 3/424 from unit counts of a 3.3 um cap_cmim
square. These counts ring at 839.65 Hz with a 44.89 Hz bandwidth. The input
capacitor is a base of 22 units and a ladder of 15 strips, which sets the gain at
840 Hz from 17.33 dB at code 0 through 20.20 dB at code 8 to 22.72 dB at code 15.

Measured figures
----------------

The core is drawn, and a figure marked extracted is from a bench that holds its
extracted netlist, in the run named (``signoff sim`` runs of the drawn core). The
envelope, offset, decoder and pm benches hold no core, and a figure marked
schematic is from the schematic CI run of c72782f, before the core was drawn. The
whole-channel ring, gain and current figures have not yet been repeated on the
drawn core outside CI. None is from the model. The README lists every row of the specification with
its limit and its figure at each corner, and the rows not yet met stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Conditions and bench
   * - Ring frequency, core alone
     - 839.40 Hz (tt), 839.42 Hz (slow), 839.38 Hz (fast)
     - code 15, 10 ms fit after one packet; ringdown; extracted, runs n2.ringdown
   * - Bandwidth from the decay, core alone
     - 44.95 Hz (tt), 44.94 Hz (slow), 44.96 Hz (fast)
     - code 15, 10 ms fit; ringdown; extracted, runs n2.ringdown
   * - Ring frequency and bandwidth, whole channel
     - 839.37 to 839.41 Hz and 44.94 to 44.95 Hz
     - code 8 on the pins, 40-period fit, three corners; channel; extracted core,
       clean-clone CI run of bcf7538
   * - Gain at 840 Hz
     - 17.31 dB at code 0, 20.19 dB at code 8, 22.71 dB at code 15, steps at most 0.377 dB
     - tt; trimspan (slow and fast within 0.01 dB); extracted, runs n2.trimspan
   * - Supply current, vdda and vddd
     - 26.3 uA (tt), 25.4 uA (slow), 27.7 uA (fast)
     - while ringing; channel; extracted core, clean-clone CI run of bcf7538
   * - Capacitor ratios against the specification
     - +0.133%, +0.133%, +0.077% (aL, aC, aT)
     - drawn unit counts; ratios; extracted MIMs, run n2.ratios
   * - Coefficients against their capacitor ratios
     - +0.038%, -0.049%, -0.005%, +0.153% (ain, aL, aC, aT)
     - slow, identified from v1 and v2, aT from the ring's decay; coeff; extracted, run n2.coeff.slow
   * - Ring frequency over mismatch
     - 838.59 Hz to 840.00 Hz
     - tt, 8 samples; coeff; extracted, run n2.coeff.tt
   * - OTA phase margin and DC loop gain, worst loop
     - 71.2 deg (lowpass OTA, fast), at least 98.6 dB (integrators)
     - worst of tt, slow, fast; pm; schematic (with the extracted loads, outside CI: 72.8 deg at fast, at least 97.3 dB)
   * - Comparator offset
     - 4.7 mV at three sigma
     - tt, 40 mismatch samples; offset; schematic
   * - Start-up from a 20 us supply ramp
     - 28 us (tt), 33 us (slow), 25 us (fast)
     - every OTA output within 10 mV of its final value; startup; extracted, runs n2.startup
   * - Envelope against the ideal rectifier and lowpass
     - -0.11% (tt), -0.06% (slow), -0.07% (fast)
     - ring of 115 mV through 1 kohm, less the idle record; envelope; schematic
   * - Settled lowpass offset, decisions pinned
     - -0.53 mV to -0.17 mV, at most 0.15 mV between set and clear
     - v1 held 20 mV above and below vcm, three corners; envelope; schematic

The lowpass's summing-node and top-plate switches have their PMOS in a well on
vcm, so they do not leak into the summing node at 85 C, and its input capacitor
and the rectifier's clear state both sample vcml, a copy of vcm through a 100 ns
lowpass, so the clock edges' kick on vcm does not depend on the decision
(doc/failures.rst).

Layout
------

The resonator core is drawn (``layout/core.py``) and every bench that holds it
simulates its extracted netlist: Magic's capacitance extraction with the parallel
unit MIMs merged, within 1 aF of Magic's on every pair of nets. The other blocks
are still schematics with estimated loads. The core measures 349 um by 262 um.
Its capacitor array keeps the units of each integrator about one centre inside a
ring of dummies, with the top plates on the summing-node side. No input unit
neighbours a feedback unit of its own integrator, and shields keep the bottom
lines of CT and CL off every summing-node net, so the branch ratios are set by
the cap_cmim units alone (doc/failures.rst).

.. figure:: core_layout.png

   The core as drawn by layout/core.py: the switch field at the bottom, the
   channel of Metal5 tracks over a Metal4 plane, and OTA 1, the capacitor array
   and OTA 2 above it. Plot by doc/plots.py.

Figures
-------

.. figure:: ring_tt.png

   Ring-down of the core alone after one packet at code 15, tt, schematic, from
   the ringdown bench before the core was drawn. The points are v1 against vcm at the end of each p1.

.. figure:: loops_tt.png

   Loop gains of the four OTAs in their feedback, both phases and with atest's
   5 pF in test mode, tt, schematic, from the pm bench.

Both plots are written by ``make plots`` (doc/plots.py) from the run folders that
it names.
