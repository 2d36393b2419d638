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
holds it simulates its extracted netlist: ringdown, coeff, trimspan, channel,
startup, testmode and tone, the ring and idle benches of the core's own
configuration, and the ratios bench reads its MIMs. The other blocks are
schematics with estimated wire and bottom-plate loads on every net, and the
envelope, offset, decoder and pm benches hold no core. No figure is from the
model. Rows not met or not built stand in `signoff/pending` with their reasons;
CI prints that list.

The core was redrawn so that no driven bottom plate couples into its own
integrator's summing side (Layout of the core, below). The figures of the
redrawn core below are from `signoff sim` runs of its benches on the extracted
netlist, named in the last column, with the core's own idle rows from
`signoff/core.toml` and its ring from the same deck as `ringdown`. Magic's
netlist holds no capacitance at all between v2 and s1, v1 and s2, or v1 and the
top plate of CT, so the three coupling rows read zero; DRC and LVS pass
(`signoff run signoff/core.toml --only drc,lvs`).

| Row | Limit | Unit | tt | slow | fast | Run, extracted core |
|---|---|---|---|---|---|---|
| ringdown_freq, core_ring_freq | 831.6 to 848.4 | Hz | 839.40 | 839.42 | 839.38 | n2.ringdown |
| ringdown_bw | 36 to 54 | Hz | 44.950 | 44.944 | 44.956 | n2.ringdown |
| ringdown_freq_mismatch | 831.6 to 848.4 | Hz | 838.59 to 840.00 (8 values) | | | n2.coeff.tt |
| coeff_alpha_in, _l, _c | -0.2 to 0.2 | % | | +0.038, -0.049, -0.005 | | n2.coeff.slow |
| coeff_alpha_t | -0.2 to 0.2 | % | | +0.153 | | n2.coeff.slow |
| trim_low | ≤ 17.5 | dB | 17.314 | 17.319 | 17.311 | n2.trimspan |
| trim_high | ≥ 22.5 | dB | 22.707 | 22.713 | 22.702 | n2.trimspan |
| trim_step | ≤ 0.4 | dB | 0.3771 | 0.3769 | 0.3771 | n2.trimspan |
| gain_nominal | 19 to 21 | dB | 20.188 | | | n2.trimspan |
| trimspan_ring_bw (own) | -0.5 to 0.5 | % | -0.019 | -0.099 | +0.003 | n2.trimspan |
| core_idle_v1_drift (own) | -50 to 50 | uV | -19.0 | -7.7 | -29.0 | n2.idle |
| core_idle_v2_drift (own) | -50 to 50 | uV | 25.4 | 24.0 | 35.9 | n2.idle |
| coupling_v2_s1, _v1_s2, _v1_ct (own) | ≤ 0.1 fF, 0.4 fF, 25 aF | | 0, 0, 0 | | | make layout |
| startup | ≤ 500 | us | 28 | 33 | 25 | n2.startup |
| startup_final (own) | ≤ 15 | mV | 0.82 | 0.66 | 1.12 | n2.startup |
| idle_v1_drift (own) | -50 to 50 | uV | -15.2 | -1.8 | -13.8 | n2.startup |
| idle_env_drift (own) | -150 to 150 | uV | -0.83 | 0.45 | -0.82 | n2.startup |
| idle_v1_swing (own) | ≤ 5 | mV | 0.63 | 0.60 | 0.93 | n2.startup |

The n2 runs are at `trtol=1` with the earlier records (Simulation cost). Runs at
the present recipes and records (`signoff sim`, runs n3) gave:

| Row | Limit | Unit | Figure | Corner | Run |
|---|---|---|---|---|---|
| ringdown_freq, ringdown_bw | 831.6 to 848.4, 36 to 54 | Hz | 839.38, 44.96 | tt | n3.ringdown.tt |
| coeff_alpha_in, _l, _c, _t | -0.2 to 0.2 | % | +0.038, -0.048, -0.005, +0.138 | slow | n3.coeff.slow |
| trim_low, trim_high, trim_step | ≤ 17.5, ≥ 22.5, ≤ 0.4 | dB | 17.313, 22.707, 0.3771 | tt | n3.trimspan.tt |
| gain_nominal, trimspan_ring_bw | 19 to 21 dB, -0.5 to 0.5 % | | 20.187, -0.013 | tt | n3.trimspan.tt |
| envelope_corners | -5 to 5 | % | -0.043 | tt | n3.envelope.tt |
| envelope_offset_high, _low, _diff | ±2.4, ±2.4, ±1.1 | mV | -0.206, -0.251, +0.046 | tt | n3.envelope.tt |
| envelope_idle_drift | -13 to 13 | uV | -1.35 | tt | n3.envelope.tt |

The coefficient bench takes alpha_T from the pole radius of its record's ring, 1 +
aT = 1/r^2, so it holds the damping that the core realises; the schematic core
reads +0.017% on the same bench (run sch2.coeff.slow). The trim gains come from
the recursion identified with integrator 2's own gain and the input's feed onto
it, and `trimspan_ring_bw` holds that recursion's bandwidth against the fit of the
record's first free ring. The capacitor ratios of the drawn counts are unchanged
(ratio_alpha_l, _c, _t +0.133%, +0.133%, +0.077%, run n2.ratios).

The clean-clone CI run of bcf7538 ran the whole channel with the extracted core
at every corner (its channel bench then fitted 40 periods):

| Row | Limit | Unit | tt | slow | fast |
|---|---|---|---|---|---|
| channel_freq (own) | 831.6 to 848.4 | Hz | 839.391 | 839.406 | 839.373 |
| channel_bw (own) | 36 to 54 | Hz | 44.939 | 44.935 | 44.948 |
| channel_gain (own) | 19 to 21 | dB | 20.189 | 20.190 | 20.188 |
| supply_current | ≤ 80 | uA | 26.3 | | |
| testmode_cmp, testmode_atest (own) | 0, ≤ 1 mV | | 0, 0.000 | 0, 0.000 | 0, 0.000 |
| testmode_env (own) | -5 to 5 | % | 1.71 | 1.08 | 2.53 |

Its tone record and the envelope records at slow and fast stopped at a delayed
clock edge (Simulation cost). The tone deck with the breakpoints of
`benches/edges.inc` reads testmode_tone at +0.022 dB at tt (run n4.tone.tt). The
envelope deck holds no part of the core. The schematic table below, of the CI run
of c72782f, is written by `python3 doc/results.py channel
build/signoff/channel/spec/values.csv`. Its coeff_alpha_t is the damping
identified from v1 and v2, as the bench then took it.

The schematic table of c72782f follows. A range gives the least and greatest of
the mismatch samples, and for comparator_offset the mean less and plus three
sigma over 40 samples. Empty cells are corners where the row is not judged. The
idle rows are read from the start-up record, 34 periods after rst falls with no
input.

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

The pm bench still loads each integrator's OTA with its estimates (20 fF on the
summing node and 75 fF on the output of integrator 1, 10 fF and 15 fF on
integrator 2). The core as first drawn put about 1.5 pF and 1.7 pF there, and 0.25
pF and 0.34 pF on integrator 2, and the redrawn core puts 1.3 pF on the summing
node of integrator 1. A copy of the bench with the first loads, run outside CI
(`signoff sim`, runs `pmx.tt`, `pmx.slow` and `pmx.fast`), gave the worst
integrator 1 loop 78.1, 84.8 and 72.8 degrees and integrator 2 90.6, 98.6 and
85.9 degrees at tt, slow and fast, with at least 97.3 dB of DC loop gain.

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
clock edge ends a run (doc/failures.rst). Every transient runs at `method=gear
reltol=1e-4 trtol=7` with the step allowed to grow to 1 us between edges. The
idle step guide of `benches/guide.inc` places breakpoints from 1 us before to 0.5
us after every pin edge. The tone deck adds `benches/edges.inc`, a breakpoint
every 5 ns from 140 to 200 ns after each pin edge, where the delayed edges fall,
and the envelope deck runs at `trtol=1`. The 10 ms ring of `benches/ringdown.sp`
runs at `reltol=1e-3`, because its rows hold the frequency within 1% and the
bandwidth within 20%. The whole channel at
`reltol=1e-3` stops at 37 us with its step too small on ibias, so no other deck
takes it. The resonator rows run on a deck of the core alone (`benches/core.inc`),
whose phases follow the clocks block's delays at tt (closing 160 ns, late opening
179 ns; the whole channel measures 158 to 166 ns and 180 to 183 ns over the three
corners).

Each recipe was compared on v1 at the phase ends with the deck it replaced, on
copies of the CI decks cut short and run six at a time. On 1.35 ms of the extracted
ringdown deck at tt (40 periods after the packet), against the same deck at a 10
ns cap, the largest difference is 0.0004% of the ring's peak at `trtol=1`,
0.0055% at `trtol=7` and 0.0115% at `trtol=7 reltol=1e-3`, for 401, 234 and 104
to 140 CPU-s. Looser still (`reltol=2e-3 trtol=15`, `reltol=3e-3`) saved only 18%
of the points for 0.015% to 0.017%, so the ring keeps `reltol=1e-3`. On 0.45 ms of
the whole channel with the extracted core (ten periods after the packet) `trtol=7`
ran through at tt, slow and fast, within 2.5 uV of v1 (0.003% of its peak) and 4 uV
of env of the `trtol=1` run, for 637 against 976 CPU-s. `make recipe` repeats the
ringdown and channel comparisons on full decks and was not run with these recipes.

At `trtol=7` the clean-clone CI run of bcf7538 lost three of the twelve envelope
records (slow and fast) and the tone record (tt), each stopped at a delayed edge
with its step too small. A run is repeated exactly, so a rerun of the tone deck
stopped at the same instant, and the channel, startup and testmode decks, which
ran through at every corner in that run, keep `trtol=7`. With `benches/edges.inc`
the tone deck ran through (run n4.tone.tt), but an envelope record at fast still
stopped, 170 ns after a pin edge. The envelope deck therefore keeps `trtol=1`, at
1.8 times the points of `trtol=7`, and each of its records was run through at
`trtol=1` at tt, slow and fast (runs v1 and the CI run of f02b8ee).

Each record is the shortest that resolves its rows. The ring of the ringdown and
ring benches is fitted over 10 ms. The channel bench fits 20 periods after the
packet; on the 1.35 ms records of the CI run of bcf7538 the 20-period fit is
within 0.002 Hz and 0.03 Hz of the 39-period fit at tt and fast. The start-up
record ends 34 periods after rst falls, and the envelope bench's records run 24
periods after rst falls, enough for the 20 samples of its settled-offset fit.

Ledger of the decks that CI runs, in periods of 25 us and CPU-s a period, from
the clean-clone CI run of bcf7538 on this machine (eight cores, eight runs at a
time).

| Deck | What it holds | Runs in CI | Periods a run | CPU-s a period |
|---|---|---|---|---|
| ringdown (channel), ring (core) | extracted core alone, bias by sources.inc | tt, slow, fast, in each configuration | 460 | 2.7 to 2.9 |
| idle (core) | extracted core alone, bias by sources.inc | tt, slow, fast | 48 | 4.4 to 4.9 |
| coeff | extracted core alone, bias block | slow, 8 samples at tt | 74 | 3.6 to 4.7 |
| trimspan | extracted core alone, bias block | tt, slow, fast | 164 | 4.2 to 4.4 |
| envelope | envelope path, four records | tt, slow, fast | 30 + 30 + 30 + 30 | 13 to 15 at trtol=7, about 27 at trtol=1 (runs v1) |
| channel | whole channel | tt, slow, fast | 34 (54 in that run) | 41 to 44 |
| startup | whole channel | tt, slow, fast | 40 | 43 to 44 |
| testmode | whole channel and an idle lowpass | tt, slow, fast | 32 | 47 to 49 |
| tone | whole channel, breakpoints of edges.inc | tt | 28 | 44 (run n4.tone.tt) |
| decoder | shifters and trim decoder | tt, slow, fast | 3 ms at a 10 ns cap | 112 to 117 CPU-s a run |

The pm bench is an AC analysis, the offset bench 40 short comparator runs and
the ratios bench reads the netlist. `make signoff` runs `signoff/channel.toml`
and `signoff/core.toml` side by side, the core's with three jobs, one for each
corner of its ring, and the channel's with one job for every core, so the
machine is oversubscribed while the core's runs last and no core stands idle
after they end. signoff starts the runs of each configuration in the order of
its rows, so the test-mode rows stand first among the project's own rows.

CI (`make check`) runs the Python tests, builds and extracts the core (`make
layout`), and runs both configurations with every bench at its corners and
samples and the planted faults. The clean clone of c72782f, before the core was
drawn, passed `.ci/run` in 4,945 s and that of 257f020 in 6,610 s. The clean clone
of bcf7538 ran for 6,628 s and failed on the stopped envelope and tone records
above. Its core configuration ended after 26 minutes, and the channel's then ran
on five jobs for the rest. By the counts above the benches of both
configurations now total about 660 CPU-min, about 82 minutes on eight cores.
The clean clone of 2596519 passed `.ci/run` in 6,616 s (110 minutes), with the
channel's configuration open only on its pending rows and the core's signed off.
Its decks took 25% to 45% more CPU than the same decks in the run of bcf7538 and
the single runs above (the testmode records 2,150 to 2,200 CPU-s against 1,500 to
1,570, the envelope records 900 to 1,150 against about 770), and the three
envelope runs, which signoff starts after the start-up, offset and current runs,
ended last after about 70 minutes each. That leaves 10 minutes of CI's 120, far
over the 30 that it aims at, so the next records to shorten or move are the
envelope path's and the whole channel's.

Layout of the core
------------------

The resonator core is drawn by `layout/core.py`, a gdstk script that generates each
of the kit's PCells alone in KLayout's Python into `build/layout/pcells` and lays
the wiring itself. The switch field (48 transmission gates and 20 local inverters
in one row, NMOS over a vssa-tied substrate strip and PMOS in a vdda well) lies at
the bottom. Above it runs a channel of Metal5 tracks, one for each net, over a
Metal4 plane on vssa, so a riser crosses the other nets' tracks shielded. Over the
channel sit OTA 1, the capacitor array and OTA 2, mirrored. In the array,
integrator 1's CC, CIN base and CT fill three centre columns of 27 units, with a
column of dummies either side and CF1's 424 units in the eight columns beyond
each, and the 15 ladder strips lie in a row at its lower edge. Integrator 2's CL
fills the centre column of seven units and CF2 eight more, each column between
columns of dummies. Each array sits in a ring of dummy units, with a vssa wall
between the two. Top plates are on the summing-node side. The order of the
switches and of the tracks keeps v1 away from s2 and the top plate of CT, and v2
away from s1, and the script refuses a riser of one that crosses a track of the
other.

A driven bottom plate couples to its neighbours' top plates. Into a unit of its
own integrator's input branches the charge adds to that branch, but charge
coupled into a summing node leaves again in the other phase and moves the ring's
damping (doc/failures.rst). So no input unit neighbours a feedback unit of its
own integrator, every column's first bottom line beside the taps is vssa, a
Metal3 shield lies between the top and bottom lines, and no bottom line of CT or
CL crosses a bus of a summing-node net. The branch ratios are set by the
cap_cmim units alone. The layout plot is `doc/core_layout.png`.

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
