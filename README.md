faintband: 840 Hz band-energy channel on IHP SG13G2
====================================================

This is the first channel of a voice wake-up filter bank for a low-power
microcontroller. A switched-capacitor LDI resonator clocked at 40 kHz selects a
45 Hz band around 840 Hz, a latched comparator and a sampling switch rectify the
band, and a switched-capacitor lowpass at 35 Hz turns the rectified samples into
an envelope. The resonator's response is set only by ratios of cap_cmim units in
parasitic-insensitive branches, and its gain is trimmed by a 4-bit code through a
thermometer ladder of 15 capacitor strips. One comparator serves the rectifier and
the test decision, and it is reset only in the window after the delayed falling
edge of each phase. Every analog block and its local logic run on sg13_hv devices
from vdda = 3.0 V to 3.6 V; the digital pins are 1.2 V logic on vddd.

```
            +---------------------- channel ----------------------------+
 vin ------>| core: integrator 1 (v1) <-> integrator 2 (v2)             |
            |        CIN base + 15 strips <- trimdecode <- trim[3:0]    |
            |                 |v1                                       |
            |                 v                                         |
            |  testmux --> comparator --> rectifier latch --> envelope -|--> env
 vtest ---->|     |             |              test latch --> leveldown-|--> cmp
            |     +-----------------------------------------------------|--> atest
 p1, p2 --->| levelup --> clocks (delayed phases, comparator clock)     |
 rst ------>| levelup                                                   |
 ibias ---->| bias: mirrors for four OTAs and the clocks, vcm = vdda/2  |
            +-----------------------------------------------------------+
```

Results
-------

The resonator core is drawn (Layout of the core, below), and every bench that
holds it simulates its extracted netlist: ringdown, coeff, trimspan, ratios,
channel, startup, testmode and tone, and the ring and idle benches of the core's
own configuration. The other blocks are schematics with estimated wire and
bottom-plate loads on every net, and the envelope, offset, decoder and pm benches
hold no core. No figure is from the model. The run of each figure is the CI run
of `signoff run signoff/channel.toml` and `signoff run signoff/core.toml` on a
clean clone (`.ci/run` of commit CICOMMIT), unless the table says otherwise. Rows
not met or not built stand in `signoff/pending` with their reasons; CI prints that
list.

The tables are written by `python3 doc/results.py channel build/signoff/channel/spec/values.csv`
and `python3 doc/results.py core build/signoff/core/spec/values.csv` from the figures of
that run. A range gives the least and greatest of the mismatch
samples, and for comparator_offset the mean less and plus three sigma over 40
samples. Empty cells are corners where the row is not judged. The idle rows are
read from the start-up record, 34 periods after rst falls with no input. Every
pending row, with its best figure and the attempts made, is in `signoff/pending`.

| Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| ringdown_freq | 831.6 to 848.4 | Hz | 839.61 | 839.59 | 839.62 | met |
| ringdown_freq_stretch | 835.8 to 844.2 | Hz | 839.61 | 839.59 | 839.62 | met |
| ringdown_freq_mismatch | 831.6 to 848.4 | Hz | 839.06 to 839.95 (8 values) |  |  | met |
| ringdown_bw | 36 to 54 | Hz | 44.54 | 44.53 | 44.549 | met |
| ratio_alpha_l | -0.2 to 0.2 | % | 0.13306 |  |  | met |
| ratio_alpha_c | -0.2 to 0.2 | % | 0.13306 |  |  | met |
| ratio_alpha_t | -0.2 to 0.2 | % | 0.07742 |  |  | met |
| coeff_alpha_in | -0.2 to 0.2 | % |  | 0.0045063 |  | met |
| coeff_alpha_l | -0.2 to 0.2 | % |  | -0.013705 |  | met |
| coeff_alpha_c | -0.2 to 0.2 | % |  | 0.0031816 |  | met |
| coeff_alpha_t | -0.2 to 0.2 | % |  | 0.020706 |  | met |
| trim_low | ≤ 17.5 | dB | 17.395 | 17.396 | 17.392 | met |
| trim_high | ≥ 22.5 | dB | 22.79 | 22.792 | 22.786 | met |
| trim_step | ≤ 0.4 | dB | 0.37739 | 0.37719 | 0.37766 | met |
| pm_int1 | ≥ 60 | deg | 80.661 | 88.718 | 75.165 | met |
| pm_int2 | ≥ 60 | deg | 91.859 | 102.1 | 85.897 | met |
| pm_lpf | ≥ 60 | deg | 77.792 | 87.546 | 71.173 | met |
| pm_vcm | ≥ 60 | deg | 88.123 | 98.332 | 82.074 | met |
| startup | ≤ 500 | us | 28 | 33.001 | 25 | met |
| comparator_offset | -15 to 15 | mV | -4.6547 to 4.3481 (2 values) |  |  | met |
| supply_current | ≤ 80 | uA | 26.285 |  |  | met |
| envelope_corners | -5 to 5 | % | -0.11057 | -0.062871 | -0.066662 | met |
| gain_nominal | 19 to 21 | dB | 20.266 |  |  | met |
| model_freq | -0.5 to 0.5 | % |  |  |  | pending |
| trim_gain | 19.5 to 20.5 | dB |  |  |  | pending |
| logic_bench | ≤ 0 | count |  |  |  | pending |
| logic_reset | ≤ 0 | count |  |  |  | pending |
| flow_violations | ≤ 0 | count |  |  |  | pending |
| flow_setup_slow | ≥ 0 | ns |  |  |  | pending |
| flow_hold_slow | ≥ 0 | ns |  |  |  | pending |
| flow_setup_fast | ≥ 0 | ns |  |  |  | pending |
| flow_hold_fast | ≥ 0 | ns |  |  |  | pending |
| channel_freq (own) | 831.6 to 848.4 | Hz | 839.61 | 839.58 | 839.63 | met |
| channel_bw (own) | 36 to 54 | Hz | 44.539 | 44.525 | 44.548 | met |
| channel_gain (own) | 19 to 21 | dB | 20.265 | 20.268 | 20.262 | met |
| decoder_lines (own) | ≤ 0 | count | 0 | 0 | 0 | met |
| startup_final (own) | ≤ 15 | mV | 0.53572 | 0.38927 | 1.1687 | met |
| idle_v1_drift (own) | -50 to 50 | uV | 20.587 | 15.758 | 44.164 | met |
| idle_env_drift (own) | -150 to 150 | uV | 6.434 | 4.2417 | 8.9067 | met |
| idle_v1_swing (own) | ≤ 5 | mV | 0.78061 | 0.37986 | 1.8373 | met |
| envelope_offset_high (own) | -2.4 to 2.4 | mV | -0.21745 | -0.17026 | -0.3762 | met |
| envelope_offset_low (own) | -2.4 to 2.4 | mV | -0.26584 | -0.16518 | -0.5252 | met |
| envelope_offset_diff (own) | -1.1 to 1.1 | mV | 0.048394 | -0.005075 | 0.149 | met |
| envelope_idle_drift (own) | -13 to 13 | uV | -1.3525 | -0.91842 | -2.4268 | met |
| dcgain_int1 (own) | ≥ 90 | dB | 98.876 | 98.637 | 98.715 | met |
| dcgain_int2 (own) | ≥ 90 | dB | 99.375 | 99.149 | 99.194 | met |
| testmode_cmp (own) | ≤ 0 | count | 0 | 0 | 0 | met |
| testmode_atest (own) | ≤ 1 | mV | 1e-07 | 6.4166e-08 | 8.2e-06 | met |
| testmode_env (own) | -5 to 5 | % | 0.15176 | -0.08826 | 0.31818 | met |
| testmode_tone (own) | -0.05 to 0.05 | dB | 0.021482 |  |  | met |

Commands
--------

The main job, the ring-down of the resonator core at a corner (tt unless
`CORNER` is given), with its figures:

    make ringdown

The tests, which install the Python packages, size the OTA from the gm/ID
tables, run the Python tests and run `signoff run` on each configuration in
`signoff/`:

    make check

`.ci/run` installs what CI needs and calls `make check` with an empty home. Both
need ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command
`signoff`, which the project uses and does not contain. `signoff run` judges every
row of `signoff/channel.toml` against the specification's limits, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is
on the pending list.

Runs outside CI are in `signoff/extra/extra.toml`: `make crossings` (the shortest
bench of each block at the corners between tt, slow and fast, recorded in
`doc/crossings.rst`), `make swapped` (the ring-down with p1 and p2 exchanged, which
writes the fit's test case `tests/cases/ring_phase_ends.txt`) and `make recipe`
(the step recipe against the strict settings).

Simulation cost
---------------

The kit's PSP models run through OSDI, and ngspice-45 restarts a rejected Newton
step of an OSDI device from its diverged iterate, so one failed step at a fast
clock edge ends a run (doc/failures.rst). Every transient therefore runs at
`method=gear reltol=1e-4 trtol=1`. The step may grow to 1 us between edges, and
the idle step guide of `benches/guide.inc` places breakpoints from 1 us before to
0.5 us after every pin edge, where the delayed edges fall. The resonator rows run
on a deck of the core alone (`benches/core.inc`), whose phases follow the clocks
block's delays at tt (closing 160 ns, late opening 179 ns; the whole channel
measures 158 to 166 ns and 180 to 183 ns over the three corners).

The recipe was checked against the same decks at a 10 ns cap with `make recipe`,
on v1 over 40 periods after the packet: the largest difference is 0.013% of the
ring's peak on the core alone (1.5 ms decks, runs `rdshort` and `rdstrict`) and
0.003% on the whole channel (the tt run of `channel` against a 1.4 ms strict run),
inside the 0.02% allowed. The strict whole-channel deck took 5,080 points and
50.8 CPU-s a period against 2,853 points and 35.3 CPU-s with the recipe.

Ledger of the decks that CI runs, from ngspice's own counts (`rusage`) at tt, with
eight to eleven runs sharing the 8 cores:

| Deck | What it holds | Runs in CI | Periods a run | Points a period | Iterations a period | CPU-s a period | CPU-min a run |
|---|---|---|---|---|---|---|---|
| ringdown | core alone | tt, slow, fast | 460 | 823 | 2,247 | 1.93 | 15 (17.6 at slow and fast) |
| coeff | core alone | slow, 8 samples at tt | 74 | 823 | 2,243 | 1.67 | 2.1 |
| trimspan | core alone | tt, slow, fast | 164 | 844 | 2,305 | 1.80 | 4.9 |
| envelope | envelope path, four records | tt, slow, fast | 46 + 46 + 36 + 36 | 2,812 | 9,140 | 11.4 | 31.2 |
| channel | whole channel | tt, slow, fast | 116 | 2,853 | 9,264 | 35.3 | 68 |
| startup | whole channel | tt, slow, fast | 40 | 2,815 | 9,163 | 28.0 | 18.7 |
| testmode | whole channel and an idle lowpass | tt, slow, fast | 32 | 2,816 | 9,187 | 29.1 | 15.5 |
| tone | whole channel | tt | 28 | 2,806 | 9,162 | 29.5 | 13.8 |
| decoder | shifters and trim decoder | tt, slow, fast | 3 ms at a 10 ns cap | | | | 1.5 |

The pm bench is an AC analysis, the offset bench 40 short comparator runs and
the ratios bench reads the netlist. These counts come from the
tt runs of each deck made while the benches were built (ringdown
`scratch.sim.ringdown`, channel `channel_tt`, envelope `env4.tt`, and the runs of
each bench under `build/signoff/`), with eight to eleven ngspice runs sharing the machine. The
ring-down of the core needs about 50 CPU-min over its three corners, where the
whole channel's ring-down at a 10 ns cap needed about 4.7 CPU-h a corner.

CI (`make check`) runs the Python tests, every bench of `signoff/channel.toml` at
its corners and samples, and the planted fault. The clean clone of commit c72782f
passed `.ci/run` in 4,945 s (82 minutes) on the 8-core machine, of which the spec
check took 4,927 s, and its verdict is `SIGNOFF OPEN`, with 40 of 49 spec items
passed and the nine rows of the model, the trim search, the logic and the flow
open. This is inside the 120 minutes but above the 60 aimed at. The three channel
runs set the length: each needs about 68 CPU-min, and signoff started them 13 to
23 minutes into the check. Six ngspice runs at the lowest priority shared the
machine for the first 60 minutes and three at normal priority for the last 20.

Layout of the core
------------------

The resonator core is drawn by `layout/core.py`, a gdstk script that generates each
of the kit's PCells alone in KLayout's Python into `build/layout/pcells` and lays
the wiring itself. The switch field (48 transmission gates and 20 local inverters
in one row, NMOS over a vssa-tied substrate strip and PMOS in a vdda well) lies at
the bottom. Above it runs a channel of Metal5 tracks, one for each net, over a
Metal4 plane on vssa, so a riser crosses the other nets' tracks shielded. Over the
channel sit OTA 1, the capacitor array and OTA 2, mirrored. In the array,
integrator 1's CF1, CC, CT and CIN base share one centre in 27 by 19 units with
the 15 ladder strips in a row at its edge, and integrator 2's CF2 and CL share
another in 9 by 7, each in a ring of dummy units, with a vssa wall between them.
Top plates are on the summing-node side. The order of the switches and of the
tracks keeps v1 away from s2 and the top plate of CT, and v2 away from s1, and
the script refuses a riser of one that crosses a track of the other.

A bottom plate in the array also couples to its neighbours' summing node, and
charge coupled straight into s1 or s2 leaves again in the other phase, so the
input branches first read 0.4% to 0.8% below their ratios (doc/failures.rst).
Four plate capacitors of Metal4 under Metal5, one across each input branch, give
back the missing share. The layout plot is `doc/core_layout.png`.

`make layout` builds the GDS, extracts it with signoff's Magic extraction
(capacitance only) and writes the netlist that is simulated,
`build/layout/core_merged.spice`. It is Magic's netlist with every group of
parallel unit MIMs between the same two nets written as one cap_cmim of their
total area and perimeter (`faintband/extracted.py`), because hundreds of unit
instances make ngspice leak into the summing nodes. Every other element is kept,
and the merge fails if the capacitance between any two nets differs from
Magic's by more than 1 aF. No GDS or extracted netlist is committed.

Layout of the sources
---------------------

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE subcircuits |
| `layout/` | The gdstk script of the resonator core |
| `benches/` | ngspice testbenches, sharing `pins.inc` (whole channel), `core.inc` (core alone) and `guide.inc` (step guide) |
| `faintband/` | Measurement code: ring-down fit, coefficient identification, envelope, loop gains, netlist ratios, post-processing of each bench, gm/ID tables |
| `sizing/` | gm/ID sweep and the OTA sizing script |
| `signoff/` | Sign-off configuration, the locked limits, the pending list, and `extra/` for the runs outside CI |
| `tests/` | Python tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures, crossings, and the scripts of the plots and the results table |
