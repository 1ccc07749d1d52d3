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

Every figure below comes from the schematic (transistor level, estimated wire loads, no
extracted layout) and was made by the whole `signoff run signoff/fracn.toml` of `.ci/run` on
a clean clone on 2026-12-20. The lock transients run the logic's RTL in d_cosim. Rows of the
model, the logic's own bench and the flow are not built yet, and `signoff/pending` lists
them.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| lock_low, lock_low_typical: worst 8-cycle error from 24 us, 118 MHz | 0.1% | 0.198% | 0.126% | 0.272% | missed, pending (0.080% at tt with clean integration, see below) |
| lock_high, lock_high_typical: the same at 238 MHz | 0.1% | 0.089% | 2.03% (band not reached) | 0.095% | met at tt; pending for ss_cold |
| freq_low: reference cycles 97 to 128 | 300 ppm | 85 ppm | 205 ppm | 290 ppm | met |
| freq_high | 300 ppm | 119 ppm | 16,008 ppm | 50 ppm | met at tt and ff_hot; pending for ss_cold |
| freq_low_mismatch, freq_high_mismatch: 3 samples at tt | 300 ppm | 23 to 137 ppm (low), 53 to 116 ppm (high) | | | met |
| cp_mismatch: mean + 3 sigma, 30 samples at tt, -40 and 125 C | 8% (stretch 3%) | 2.16% | | | met, stretch met |
| band_low: best code's margin, -40 / 125 C | 0% | 59.5 / 25.7% | 9.5 / 27.4% | 53.7 / 18.9% | met |
| band_high | 0% | 18.4 / 28.7% | -5.4 / 0.4% | 36.7 / 21.5% | missed at ss_cold, pending |
| vco_start: control voltage at the first full-swing cycle, -40 and 125 C | 0.35 V | 0 V | 0 V | 0 V | met (the ring runs on its floor current) |
| idle_buffer_stability: least phase margin over 0.35 to 0.75 V, -40 and 125 C | 60 deg | | | 70.6 deg (worst of all six) | met |
| supply_current: analog, locked at 240 MHz | 1,100 uA | 435 uA | | | met |
| preset_settled (the project's own row): filter against the preset at release | 5 mV | 4.6 mV | 14.1 mV | 5.9 mV | missed at ss_cold and ff_hot, pending |

The lock benches read the 8-cycle error pessimistically. To fit the CI time they integrate
with trapezoidal steps at reltol 5e-3, and an open-loop check of the VCO (doc/failures.rst)
shows that such loose settings add a numerical period spread of tens to hundreds of
picoseconds that the real circuit does not have. The same lock_low bench at gear and reltol
2e-3 (`signoff sim` at tt, schematic) read 0.080%, a lock at 11.75 us and 0.66% rms period
deviation, but took 49 minutes against 21.

The rows of the phase margin, the spurs, the model's agreement, the logic's bench and the
flow have no bench yet, because the real-number loop model, the logic bench and the flow
are not built. The planted fault (the idle buffer's Miller capacitor a decade too small)
took idle_buffer_stability to -4.2 degrees and was caught.

## Use

Two commands do everything, from a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the logic and locks both ranges from power-up at the typical corner (`signoff sim` of the benches lock_low and lock_high at tt). |
| `make test` | Builds everything, runs the Python tests of the measurements and the logic, then `signoff run signoff/fracn.toml` over every corner, mismatch sample and planted fault. |

`.ci/run` installs what these need (Debian and PyPI packages) and runs `make test`.

The project needs the `signoff` command, which is the project's sign-off, together with
ngspice 45 with d_cosim, Verilator 5, the IHP SG13G2 PDK under `$PDK_ROOT` and Python 3.11.
Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then
every unmet row and every part not yet built is listed, with its reason, in
`signoff/pending`, which CI prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit for each block, and the analog top level `fracn.sp` |
| `logic/` | Divider and modulator RTL, the bit-exact Python reference, and the d_cosim wrapper |
| `benches/` | ngspice decks and command benches named as the rows of the limits |
| `meas/` | Measurements in Python (edge frequency, 8-cycle windows, trim search, pump mismatch, loop-break phase margin) |
| `tests/` | Tests of the measurements and the logic, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design review, design failures and plots |

## CPU time

The whole `signoff run` of `.ci/run` on a clean clone on 2026-12-20, on 8 cores, took 64
minutes for its spec check. The table is made by `python3 doc/cputable.py` from that run's
folders; each run is one ngspice thread, so its span is its CPU time.

| Bench | Runs | Each run (min) | Total (CPU min) |
|---|---|---|---|
| band | 6 | 1.0 to 1.8 | 8.0 |
| cp | 60 | under 0.1 | 1.4 |
| idd | 1 | 31.9 | 31.9 |
| idle_buf | 6 | under 0.1 | 0.1 |
| lock_high | 6 | 34.8 to 37.9 | 217.9 |
| lock_low | 6 | 20.7 to 22.0 | 128.5 |
| preset | 3 | up to 0.4 | 0.4 |
| vco_start | 6 | 0.2 to 0.3 | 1.5 |
| idle_buf under the planted fault | 6 | under 0.1 | 0.1 |
| all | 100 | | 389.9 |

The logic build and the Python tests took about two minutes together and were not timed
apart. The 13 lock transients take 378 of the 390 CPU minutes, well past the plan's 220,
because the logic's clock bridge triples the time points of every transient (see the design
failure notes). A whole run therefore needs most of an hour on 8 cores, and far longer on 2.
