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

RESULTS_TABLE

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

CPU_TABLE
