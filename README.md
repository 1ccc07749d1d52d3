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

Every figure below comes from the schematic (transistor level with estimated wire loads)
and names its run. "Rehearsal" is the `.ci/run` of commit 156e527 on a clean clone on
2026-12-20, whose lock transients were still running when this table was written, and
"partial run" is the `.ci/run` of commit e690b3e, stopped early because its curve windows
were too short, whose pump, preset and start-up benches had finished (both with the same
blocks as this commit). `signoff sim` marks a bench run on its own. The drawn PFD, pump
and follower are judged extracted in their own configurations (see "Drawn blocks"),
while the loop still simulates their schematics.

| Row | Limit | tt | ss_cold | ff_hot | Source and status |
|---|---|---|---|---|---|
| lock_low, lock_low_typical: worst 8-cycle error from 24 us, 118 MHz | 0.1% | 0.171% | 0.142% | 0.185% | rehearsal, fast setting; pending. The clean setting read 0.0897% at tt on the circuit of 7cd1b92 (signoff sim). |
| lock_high, lock_high_typical: the same at 238 MHz | 0.1% | 0.083% | 2.52% | 0.120% | rehearsal, fast setting; met at tt; missed at ff_hot, where the last whole run of 7cd1b92 read 0.095%; pending at ss_cold, where the band is not reached |
| freq_low: reference cycles 97 to 128 | 300 ppm | 2.1 ppm | 100 ppm | 443 ppm | rehearsal; missed at ff_hot, where the last whole run of 7cd1b92 read 290 ppm (see below) |
| freq_low_mismatch: 3 samples at tt | 300 ppm | 65 ppm (sample 1); samples 2 and 3 not finished | | | rehearsal |
| freq_high | 300 ppm | 16 ppm | 19,790 ppm | 126 ppm | rehearsal; pending at ss_cold |
| cp_mismatch: mean + 3 sigma of 30 samples, -40 / 125 C | 8% (stretch 3%) | 1.45 / 2.06% | 1.34 / 2.85% | 1.63 / 2.72% | partial run; met, stretch met |
| vco_start, -40 and 125 C | 0.35 V | 0 V | 0 V | 0 V | partial run; met (the ring runs on its floor current) |
| preset_settled (project row) | 5 mV | 4.6 mV | 14.1 mV | 5.9 mV | partial run; pending at ss_cold and ff_hot |
| idle_buffer_stability: least over four pump states and 0.35 to 0.75 V, -40 / 125 C | 60 deg | 82.6 / 72.8 deg | 87.5 / 77.4 deg | 87.5 / 68.3 deg | signoff sim; met |
| preset_follower_stability (project row), -40 / 125 C | 60 deg | 88.5 / 90.7 deg | 89.0 / 90.7 deg | 89.0 / 91.1 deg | signoff sim; met |
| pfd_reset_delay (project row), over both temperatures | 250 to 500 ps | 328 to 374 ps | 443 to 491 ps | 258 to 292 ps | signoff sim; met |
| pfd_skew (project row) | 30 ps | 14.5 ps or less at every corner | | | signoff sim; met |
| oneshot_width, oneshot_end (project rows), -40 / 125 C | 60 to 100 ns, end after 0 | 79.1 / 77.9 ns, 20.7 ns | 80.8 / 78.4 ns, 18.9 ns | 77.9 / 75.5 ns, 22.0 ns | signoff sim; met |
| band_low, band_high, supply_current | | | | | not yet reached in the rehearsal; band_high pending at ss_cold (-5.4% in the last whole run of 7cd1b92) |

freq_low and lock_high at ff_hot are missed (lock_high at 0.120% against 0.1%). The rehearsal's lock_low at ff_hot starts 54% above the
target from the replica preset (0.837 V at release against 0.625 V settled), has not
locked by 32 us at the fast setting, and reads 443 ppm over cycles 97 to 128 (390 ppm
over the span one cycle earlier that the last whole run used, which read 290 ppm there).
Which of this round's changes moved it (the PFD's new reset path, the wire loads, the
curve deck behind the trim choice or the shorter run) was not found. The row was met
before, so it is not listed as pending, and a whole run fails on it.

### Lock transients and their integration setting

ngspice lowers trtol to 1 for the whole circuit as soon as it holds an XSPICE device, so
the lock decks need about 90 time points a VCO cycle. On lock_low at tt no setting
cheaper than the reference solution (gear at reltol 2e-4 with `xtrtol=7`) agreed with it
within 50 ppm on the worst 8-cycle error and 1 mV on the settled control voltage (four
runs, in doc/failures.rst). The reference read 0.0897% there, inside the 0.1% row, but
took 84 minutes for lock_low under load, so the 13 lock transients of a whole run cannot
fit the CI time at that setting. `make lock` therefore runs the clean setting, and the
whole run (`make test`, `.ci/run`) runs trapezoidal steps at reltol 5e-3, which reads
the 8-cycle error through numerical phase noise of the ring. The lock rows stay pending
for that reason. A run that stops with "Timestep too small" at that setting is repeated
once with gear at reltol 1e-3 and xtrtol 7, and the bench prints `fallback_setting = 1`.

Two circuit changes were built this round and not kept, with their runs in
doc/failures.rst: a V2I whose amplifier holds its source at vctrl (span near 3 a code,
gain within the 0.7 to 1.2 window at tt and ff_hot), which read 362 ppm at tt in the
32-cycle frequency at the fast setting, and a preset that locks the VCO's frequency to
the reference during reset, which left C1 12.4 mV from its level at tt with that V2I.

### Drawn blocks

The PFD, charge pump and idle-node follower are drawn in Magic by one script
(`layout/draw.tcl`) from the kit's device generators. The pump's DN and OFFSET sinks are
interleaved over two rows with a common centroid and dummies, their cascodes interleaved
in one row, and the UP source and cascode in rows of their own. Each block has a
configuration of kind analog (`signoff/cp.toml`, `pfd.toml`, `idlebuf.toml`) with zero
DRC errors, an LVS match and one row simulated on the extracted netlist. A planted layout
fault (one OFFSET finger wired to DN) is caught by LVS.

| Block | Area | Extracted devices (schematic instances) | Row on the extracted block: tt / ss_cold / ff_hot |
|---|---|---|---|
| cp | 8,961 um^2 | 86 (12) | UP current 20.00 / 19.98 / 20.04 uA (18 to 22 uA) |
| pfd | 1,859 um^2 | 48 (36) | reset delay 353.6 / 476.0 / 289.5 ps (250 to 500 ps) |
| idlebuf | 4,496 um^2 | 44 (13) | least phase margin 77.9 / 86.4 / 67.2 deg (60 deg or more) |

Magic extracts every finger as a device, so the drawn blocks would add about 117 device
evaluations at every time point of the lock transients. The main configuration keeps
their schematics until the loop's cost allows it, and cp_mismatch is still judged on the
schematic (pending).

## Use

Two commands do everything, from a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the logic and the drawn blocks, and locks both ranges from power-up at the typical corner with the clean integration setting (`signoff sim` of lock_low and lock_high at tt, no mismatch samples). About half an hour and an hour on an idle machine. |
| `make test` | Builds everything, runs the Python tests of the measurements and the logic, then `signoff run` on the three drawn blocks' configurations and on `signoff/fracn.toml` over every corner, mismatch sample and planted fault. |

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

Each lock transient is one ngspice thread. Measured here, on the circuit before the V2I
rework and with two to eight other simulations on the 8 cores: lock_low at the fast
setting took 21 minutes and lock_high 35 to 38 in the last whole run, and at the clean
setting lock_low took 84 minutes. The band bench takes 7.5 to 8.7 CPU minutes per
temperature since its curve deck was set against the reference. `.ci/run` prints
`python3 doc/cputable.py`'s table of the whole run it makes.
