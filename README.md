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

Figures from the schematic (transistor level with estimated wire loads) come from the
whole `signoff run signoff/fracn.toml` of `.ci/run` on a clean clone (2026-12-20, the
commit that adds this table), except where a row names a `signoff sim` run of its own.
The drawn PFD, pump and follower are judged extracted in their own configurations (see
"Drawn blocks"); the loop still simulates their schematics. The lock transients run the
logic's RTL in d_cosim.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| lock_low, lock_low_typical: worst 8-cycle error from 24 us, 118 MHz | 0.1% | fast setting: see the whole run; clean setting 0.0897% (earlier circuit) | | | pending (integration cost) |
| lock_high, lock_high_typical: the same at 238 MHz | 0.1% | see the whole run | see the whole run (lock target on the V2I limit) | see the whole run | pending at ss_cold |
| freq_low, freq_high: reference cycles 97 to 128 | 300 ppm | see the whole run | | | freq_high pending at ss_cold |
| band_low: best code's margin, -40 / 125 C | 0% | 13.8 / 8.7% | 10.7 / 6.6% | 11.3 / 1.2% | met |
| band_high | 0% | 14.0 / 11.9% | 6.9 / 0.5% | 25.2 / 18.3% | met |
| loop gain g at the lock targets, low / high range (band bench, -40 / 125 C; not a row) | 0.7 to 1.2 | 0.69 / 0.69, 0.81 / 0.80 | 0.74 / 0.05, 0.60 / 0.53 | 0.89 / 0.97, 0.99 / 0.82 | not held at ss_cold and tt, -40 C |
| vco_start, -40 and 125 C | 0.35 V | 0 V | 0 V | 0 V | met (the ring runs on its floor current) |
| idle_buffer_stability: least over four pump states and 0.35 to 0.75 V, -40 / 125 C | 60 deg | 82.6 / 72.8 deg | 87.5 / 77.4 deg | 87.5 / 68.3 deg | met |
| cp_mismatch: mean + 3 sigma of 30 samples, -40 / 125 C (schematic) | 8% (stretch 3%) | see the whole run | 1.22 / 2.68% | 1.33 / 2.63% | met, stretch met |
| supply_current: analog, locked at 240 MHz | 1,100 uA | see the whole run | | | |
| preset_settled (project row): C1 and vpump against the preset at release | 5 mV | 4.5 mV | 5.2 mV | 13.2 mV | pending at ss_cold and ff_hot |
| preset_follower_stability (project row), -40 / 125 C | 60 deg | 88.5 / 90.7 deg | 89.0 / 90.7 deg | 89.0 / 91.1 deg | met |
| pfd_reset_delay (project row), range over both temperatures | 250 to 500 ps | 328 to 374 ps | 443 to 491 ps | 258 to 292 ps | met |
| pfd_skew (project row) | 30 ps | 14.5 ps or less at every corner | | | met |
| oneshot_width and oneshot_end (project rows), -40 / 125 C | 60 to 100 ns, end > 0 | 79.1 / 77.9 ns, 20.7 ns | 80.8 / 78.4 ns, 18.9 ns | 77.9 / 75.5 ns, 22.0 ns | met |

The band and gain figures come from `signoff sim` of the band bench at each corner with
`--at temp=-40,125`; vco_start, idle_buf, cp at ss_cold and ff_hot, preset, preset_buf,
pfd and oneshot from `signoff sim` of their benches at each corner, all on the schematic
of this commit's blocks, run while the blocks were finished. The preset's frequency at
release, from the preset deck with a 20 ps step at the trim code that each lock bench
picks, is +15.3% (low range) and -2.3% (high range) at tt, -4.6% and -17% at ss_cold,
and +47% and +22% at ff_hot: the replica does not track frequency (design review FC4).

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
for that reason.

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
