# fracn: fractional-N clock synthesizer on IHP SG13G2

fracn multiplies a 4 MHz reference into the switching clock of a power-management chip's
DC-DC converters. A range pin selects 60 to 120 MHz or 120 to 240 MHz, and a 16-bit
fractional word sets the frequency in steps of fref/65536 (61 Hz). It is a charge-pump
PLL built from sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). The divider is
steered by a dithered third-order, 8-level sigma-delta modulator.

What sets the design apart is the timed offset. Every rising reference edge fires an
80 ns one-shot, and for that time an OFFSET branch sinks a copy of the pump current. The
loop then settles with the reference leading the divider by about the pulse, so only the
UP pulse width carries phase, and a mismatch between UP and DN only scales the loop gain
instead of folding the modulator's noise into fractional spurs.

```
            +-------+ up/dn  +-------------------+ vpump +--------+ vctrl +-----+ ivco +--------+
 ref --+--->|  PFD  |------->| CP: UP, DN and    |------>| 3rd-   |------>| V2I |----->| 5-stage|--+--> outbuf --> clk_out
 4 MHz |    |       |------->| OFFSET, steered   |       | order  |       |range|      | ring   |  |    (200 fF)
       |    +-------+        | to vpump or vidle |       | filter |       |trim |      | VCO    |  +--> clkbuf --> clk_div
       |        ^ div        +-------------------+       +--------+       +-----+      +--------+          |
       |        |              ^ off       ^ idlebuf          ^ preset (vpre) while rst_n is low          |
       +--> one-shot (80 ns) --+                                                                           |
            +------------------------------------------------------------------------------------------+  |
            | logic on the VCO clock: multi-modulus divider 12..64, dithered 3rd-order sigma-delta     |<-+
            +------------------------------------------------------------------------------------------+
```

## Results

Every figure below names its run and comes from the schematic (transistor level with
estimated wire loads) unless it says extracted. "Rehearsal" is the `.ci/run` of commit
39aa764 on a clean clone with an empty HOME on 2026-12-20 (108.6 minutes in all), whose
only failure outside the pending list was the band bench's old 10-minute time-out. Since
then the preset follower drives the bus through a second stage, the PFD's reset path was
resized, the whole loop simulates the drawn PFD, pump and follower from their merged
extraction, and the logic's input bridge reads between 0.4 and 0.6 of the supply; those
rows name the `signoff sim` runs that read them. The lock rows were not rerun on exactly
this circuit before this table was written; the whole run of `.ci/run` prints them.

| Row | Limit | tt | ss_cold | ff_hot | Source and status |
|---|---|---|---|---|---|
| lock_low, lock_low_typical: worst 8-cycle error from 24 us, 118 MHz | 0.1% | 0.175% | 0.181% | 0.121% | rehearsal, fast setting (tt after its gear fallback); pending |
| lock_high, lock_high_typical: the same at 238 MHz | 0.1% | 0.062% | 4.60% | 0.180% | rehearsal, fast setting; met at tt; pending (ss_cold: band not reached; ff_hot) |
| freq_low: reference cycles 97 to 128 | 300 ppm | 16.9 ppm | 271 ppm | 68 ppm | rehearsal; met |
| freq_high | 300 ppm | 116 ppm | 37,824 ppm | 248 ppm | rehearsal; pending at ss_cold |
| freq_low_mismatch: 3 samples at tt | 300 ppm | 71, 11, 103 ppm | | | rehearsal; met |
| freq_high_mismatch: 3 samples at tt | 300 ppm | 26, 55, 101 ppm | | | rehearsal; met |
| cp_mismatch: mean + 3 sigma of 30 samples, extracted pump, -40 / 125 C | 8% (stretch 3%) | 1.24 / 1.92% | worst of both ends 2.67% (125 C) | worst of both ends below 2.67% | signoff sim of commit e6f6bf1; met, stretch met |
| band_low, band_high: best code's margin, -40 / 125 C | 0% | low 60.1 / 27.6%, high 19.0 / 31.3% | low 9.0 / 28.5%, high -6.1 / 4.1% | low 53.8 / 19.5%, high 37.6 / 21.6% | band check; band_high pending at ss_cold |
| supply_current: locked at 240 MHz, cycles 57 to 64 | 1,100 uA | 435.5 uA | | | rehearsal; met |
| vco_start, -40 and 125 C | 0.35 V | 0 V | 0 V | 0 V | rehearsal; met (the ring runs on its floor current) |
| idle_buffer_stability: least over four pump states and 0.35 to 0.75 V, -40 / 125 C | 60 deg | 82.6 / 72.8 deg | 87.5 / 77.4 deg | 77.6 / 68.3 deg | rehearsal; met |
| preset_settled (project row) | 5 mV | 0.55 mV | 0.88 mV | 0.56 mV | signoff sim of commit 0af8904; met |
| preset_follower_stability (project row), -40 / 125 C | 60 deg | 69.0 / 69.0 deg | 71.8 / 71.6 deg | 64.2 / 64.0 deg | signoff sim of commit 0af8904; met |
| pfd_reset_delay (project row), extracted, -40 / 125 C | 250 to 500 ps | 334.5 / 364.8 ps | 437.0 / 477.1 ps | 269.4 / 281.3 ps | signoff sim of commit 1d811b2; met |
| pfd_skew (project row), extracted, -40 / 125 C | 30 ps | 12.1 / 15.3 ps | 15.6 / 19.7 ps | 10.8 / 13.3 ps | signoff sim of commit 1d811b2; met |
| oneshot_width, oneshot_end (project rows), -40 / 125 C | 60 to 100 ns, end after 0 | 79.1 / 77.9 ns, 20.7 / 21.8 ns | 80.8 / 78.4 ns, 18.9 / 21.3 ns | 77.9 / 75.5 ns, 22.0 / 24.3 ns | rehearsal; met |

The planted fault (the idle buffer's Miller capacitor a decade too small) was caught in
the rehearsal. The rows of the phase margin, the spurs, the model's agreement, the
logic's bench and the flow have no bench yet (pending).

Crossed corners (`make crossed`, outside CI): the PFD, one-shot, idle follower, pump and
idle-step benches held at all ten crossed corners on the circuit of 156e527, and the
start-up, preset and preset-follower benches on this filter (signoff sim of commit
1f3f8c7): vco_start 0 V and the follower 89.8 degrees or more at every crossing, while
the preset missed 5 mV at eight of the ten (4.7 to 22.8 mV, worst at ss, 1.32 V, 125 C)
as it does at the locked corners. The band bench ran at five of the ten crossed corners only on a V2I that was not kept (doc/failures.rst); on this V2I it has not been run there.

### Lock transients and their integration setting

ngspice lowers trtol to 1 for the whole circuit as soon as it holds an XSPICE device, so
the lock decks need about 90 time points a VCO cycle at gear. On lock_low at tt no
setting cheaper than the reference solution (gear at reltol 2e-4 with `xtrtol=7`) agreed
with it within 50 ppm on the worst 8-cycle error and 1 mV on the settled control voltage
(four runs, in doc/failures.rst). The reference read 0.0897% there, inside the 0.1% row,
but took 84 minutes for lock_low, so the 13 lock transients of a whole run cannot fit
the CI time at that setting. `make lock` therefore runs the clean setting, and the whole
run (`make test`, `.ci/run`) runs trapezoidal steps at reltol 5e-3 (about 31 points a
VCO cycle), corners and mismatch seeds alike. No cheaper stable setting was found for
the seeds: trapezoidal steps with xtrtol 3 or 7 stopped within 2 us in all five runs
tried. A run that stops with "Timestep too small" at the fast setting is repeated once
with gear at reltol 1e-3 and xtrtol 7, and the bench prints `fallback_setting = 1`. Such
stops came back at fixed times while the logic's input bridge had one threshold at half
supply; with a band from 0.4 to 0.6 of the supply, which d_cosim reads as no change, the
two runs that used to stop ran through (doc/failures.rst).

The fast setting reads the lock rows through its own numerical noise. Its 8-cycle error
sits near 0.12 to 0.18% in the low range, and its 32-cycle frequency scatters by about
160 ppm rms from run to run, where gear runs of the same circuit read 14 ppm and 0.083%
(lock_low at ff_hot) and 5.4 ppm and 0.039% (lock_high at tt). A frequency row met in one
whole run can therefore miss in the next without a change to the loop; doc/failures.rst
keeps the runs.

The loop filter's R1 (3.84 kohm) and C1 (777 pF) are 0.8 and 1.25 times the plan's,
which puts the loop gain at the lock targets into the 0.7 to 1.2 window at tt, ss_cold
and ff_hot (crossover 116 to 184 kHz, lock benches) with the zero where the plan put
it. The high range at ss_cold stays below it, because the band is not reached there.

Three circuit changes were built and not kept, with their runs in doc/failures.rst: a V2I
whose amplifier holds its source at vctrl, which read 362 ppm at tt in the 32-cycle
frequency at the fast setting; a preset that locks the VCO's frequency to the reference
during reset, which left C1 12.4 mV from its level at tt with that V2I; and a V2I limit
that falls as the chip warms, with larger trim steps, which met band_high at every corner
and locked the high range at ss_cold (0.082%, 38.7 ppm) but raised the gain at tt, where
lock_high read 0.1006% against its 0.1% row.

### Drawn blocks

The PFD, charge pump and idle-node follower are drawn in Magic by one script
(`layout/draw.tcl`) from the kit's device generators. The pump's DN and OFFSET sinks are
interleaved over two rows with a common centroid and dummies, their cascodes interleaved
in one row, and the UP source and cascode in rows of their own. Each block has a
configuration of kind analog (`signoff/cp.toml`, `pfd.toml`, `idlebuf.toml`) with zero
DRC errors, an LVS match and one row simulated on the extracted netlist. A planted layout
fault (one OFFSET finger wired to DN) is caught by LVS.

Magic lists every finger as its own device, which would add about 120 devices to every
time point of the lock transients. `layout/fingers.py` therefore merges Magic's
extraction into one device per set of parallel fingers (m copies, junction areas totalled
on each net) and keeps its wiring capacitance, and every configuration, the whole loop's
included, simulates that netlist. The lock deck holds 155 kit transistors either way.

| Block | Area | Devices from Magic, merged (schematic) | Row on the extracted block: tt / ss_cold / ff_hot |
|---|---|---|---|
| cp | 8,961 um^2 | 86, 12 (12) | UP current 20.00 / 19.98 / 20.04 uA (18 to 22 uA) |
| pfd | 1,923 um^2 | 58, 38 (38) | reset delay 350.9 / 437.5 / 281.4 ps (250 to 500 ps) |
| idlebuf | 4,496 um^2 | 44, 17 (17) | least phase margin 77.9 / 86.4 / 67.2 deg (60 deg or more) |

The figures are from `signoff run` of each block's configuration on commits e6f6bf1 (cp,
idlebuf) and 1d811b2 (pfd). The merged pump reads the same UP current as Magic's finger
netlist, and its mismatch spread over 60 samples at tt is within 3% of the schematic's.

## Use

Two commands do everything, from a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the logic and the drawn blocks, and locks both ranges from power-up at the typical corner with the clean integration setting (`signoff sim` of lock_low and lock_high at tt, no mismatch samples). About half an hour and an hour on an idle machine. |
| `make test` | Builds everything, runs the Python tests of the measurements and the logic, then `signoff run` on `signoff/fracn.toml` over every corner, mismatch sample and planted fault, with the three drawn blocks' configurations run beside it and their logs printed after it. |

`.ci/run` installs what these need (Debian and PyPI packages) and runs `make test`.
`make crossed` runs each short block bench at the crossed corners of
`benches/crossed.toml` (slow transistors hot at 1.32 V, fast ones cold at 1.08 V, the
skewed corners at both ends, passives against transistors). It is not part of CI.

The project needs the `signoff` command, which is the project's sign-off, together with
ngspice 45 with d_cosim, Verilator 5, Magic 8.3, KLayout's Python module in
`$PYTHON_EXE`, the IHP SG13G2 PDK under `$PDK_ROOT` and Python 3.11. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then every unmet row
and every part not yet built is listed, with its reason, in `signoff/pending`, which CI
prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit for each block, and the analog top level `fracn.sp` |
| `layout/` | The Magic script that draws the PFD, pump and follower, and its make fragment |
| `logic/` | Divider and modulator RTL, the bit-exact Python reference, and the d_cosim wrapper |
| `benches/` | ngspice decks and command benches named as the rows of the limits, and the crossed-corner configuration |
| `meas/` | Measurements in Python (edge frequency, 8-cycle windows, trim search, pump mismatch, loop-break phase margin) |
| `tests/` | Tests of the measurements and the logic, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the copy of the locked limits, and the pending list |
| `doc/` | Design review, design failures, plots and the scripts that make them |

## CPU time

Each run is one ngspice thread (a command bench's chain of them). `doc/cputable.py` over
the rehearsal's run folders (commit 39aa764, 8 cores, the band runs cut at their 10-minute
time-out):

| Bench | Runs | Each run (min) | Total (CPU min) |
|---|---|---|---|
| band | 6 | 4.1 to 9.9 | 53.0 |
| cp | 180 | 0.0 to 0.2 | 14.6 |
| idd | 1 | 29.1 | 29.1 |
| idle_buf | 6 | 0.1 to 0.6 | 1.3 |
| lock_high | 6 | 55.6 to 84.3 | 369.7 |
| lock_low | 6 | 33.5 to 77.8 | 249.7 |
| oneshot | 6 | 0.3 | 1.9 |
| pfd | 6 | 0.2 | 1.3 |
| preset | 3 | 0.0 to 0.9 | 1.0 |
| preset_buf | 6 | 0.0 to 0.1 | 0.3 |
| vco_start | 6 | 0.3 to 0.5 | 2.1 |
| idle_buf under fault idlebuf_small_miller_cap | 6 | 0.1 to 0.5 | 1.1 |
| all | 238 | | 725.1 |

The longest lock runs are the two that stopped with "Timestep too small" and were
repeated at the gear fallback (lock_low at tt, 77.8 minutes; lock_high at ss_cold,
84.3). signoff takes the runs in the order of the limits' rows, so the three lock_high
seeds start when the first lock_low runs end (about 33 minutes in) and the supply-current
run starts after the band runs; the whole `signoff run` took about 107 minutes of the
rehearsal's 108.6. A complete band run takes about 11 minutes, so the next whole run is
expected a few minutes longer. `.ci/run` prints this table for the run it makes.
