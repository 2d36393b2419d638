Crossings
=========

CI judges every row at tt, slow (ss, 3.0 V, -40 C, wcs passives) and fast (ff,
3.6 V, 85 C, bcs passives). The specification's ranges allow other crossings, so
the shortest bench of each block also runs at the three corners below, with
``make crossings`` (``signoff/extra/extra.toml``). Slow and cold is the slow corner
of CI.

Every figure below is from runs made before the core was drawn, on its schematic
with estimated loads. ``make crossings`` now simulates the extracted core, and
these runs have not been repeated on it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdda, vddd
     - Temperature
     - Passives
   * - fast_low
     - ff
     - 3.0 V, 1.08 V
     - 85 C
     - bcs
   * - slow_bcs
     - ss
     - 3.0 V, 1.08 V
     - -40 C
     - bcs
   * - fast_wcs
     - ff
     - 3.6 V, 1.32 V
     - 85 C
     - wcs

Every row that these benches print was met at every crossing, on the schematic.
The figures below are from the runs in ``build/signoff/crossings.BENCH.CORNER``,
made with ``signoff sim signoff/extra/extra.toml BENCH --corner CORNER`` as the make
target does; the note below the table gives the circuits of each.

.. list-table::
   :header-rows: 1

   * - Bench (blocks)
     - Row
     - fast_low
     - slow_bcs
     - fast_wcs
   * - pm (OTA, vcm follower)
     - pm_int1, pm_int2, pm_lpf, pm_vcm (deg)
     - 75.2, 85.9, 71.3, 82.0
     - 78.4, 91.3, 74.8, 87.2
     - 81.8, 91.7, 79.4, 88.1
   * - pm
     - dcgain_int1, dcgain_int2 (dB)
     - 97.9, 98.4
     - 98.6, 99.1
     - 98.7, 99.2
   * - offset (comparator, test multiplexer)
     - comparator_offset, 3 sigma of 40 samples
     - 4.6 mV
     - 4.5 mV
     - 4.8 mV
   * - decoder (shifters, trim decoder)
     - decoder_lines
     - 0
     - 0
     - 0
   * - coeff (core)
     - coeff_alpha_in, _l, _c, _t (%)
     - +0.004, -0.010, +0.003, +0.036
     - +0.004, -0.016, +0.002, +0.006
     - +0.004, -0.006, +0.004, +0.045
   * - coeff, 8 mismatch samples
     - ringdown_freq_mismatch
     - 839.07 to 839.96 Hz
     - 839.04 to 839.92 Hz
     - 839.08 to 839.97 Hz
   * - startup (whole channel)
     - startup (us), startup_final (mV)
     - 24.0, 0.75
     - 26.0, 0.48
     - 30.0, 0.81
   * - startup
     - idle_v1_drift, idle_env_drift (uV), idle_v1_swing (mV)
     - 29.0, 7.6, 1.17
     - 22.3, 5.4, 0.55
     - 29.4, 6.8, 1.31
   * - envelope (comparator, rectifier, lowpass, vcm follower)
     - envelope_corners (%)
     - -0.10
     - -0.09
     - -0.03
   * - envelope
     - envelope_offset_high, _low, _diff (mV), envelope_idle_drift (uV)
     - -0.15, -0.22, 0.07, -1.1
     - -0.12, -0.14, 0.03, -0.7
     - -0.37, -0.44, 0.06, -2.3

The pm, startup and envelope figures are from the circuits of commit c72782f,
which mended the envelope path and loaded vcm with the lowpass's quiet vcml. The
offset, decoder and coeff figures are from the circuits before that commit and were
not run again; those benches do not hold the envelope block. Their alpha_T is the
damping identified from v1 and v2, as the coefficient bench then took it; it now
takes alpha_T from the pole radius of its ring.
