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

Every figure below comes from the schematic (transistor level with estimated wire loads),
except those of the PFD, pump and idle follower, which every configuration, the whole loop
included, simulates from their merged extraction, and the logic rows, which come from the
RTL and the routed layout. "Whole run" is the `.ci/run` of commit 7990e05 on a clean
clone with an empty HOME: 115 minutes in all, 112.5 of them in `signoff run`, which ended
SIGNOFF OPEN with every miss on the pending list, the planted faults caught and the
three drawn blocks' configurations at SIGNOFF PASS. The CI run of commit f7d985c, whose
lock decks are the same, passed in 4,951 s; its figures were not kept. The datasheet
(`doc/datasheet.rst`) lists every reading of the whole run.

| Row | Limit | tt | ss_cold | ff_hot | Source and status |
|---|---|---|---|---|---|
| lock_low, lock_low_typical: worst 8-cycle error from 24 us, 118 MHz | 0.1% | 0.0956% | 0.0776% | 0.0500% | whole run at reltol 2e-3, locked at 10.5, 14.5 and 16 us; met |
| lock_high, lock_high_typical: the same at 238 MHz | 0.1% | 0.0416% | 1.75% | 0.0484% | whole run, 2e-3 at tt and ff_hot, 5e-3 at ss_cold; lock_high_typical met, lock_high pending at ss_cold (band not reached) |
| freq_low: reference cycles 97 to 128 | 300 ppm | 10.3 ppm | 32.4 ppm | 6.2 ppm | whole run; met |
| freq_high | 300 ppm | 68.3 ppm | 15,495 ppm | 9.1 ppm | whole run; pending at ss_cold (band not reached) |
| freq_low_mismatch: 3 samples at tt | 300 ppm | 28.2, 63.8, 94.9 ppm | | | whole run at 5e-3; met |
| freq_high_mismatch: 3 samples at tt | 300 ppm | 152.2, 60.2, 242.2 ppm | | | whole run at 5e-3; met |
| preset_freq_low (project row): output over the 0.5 us before release against 118 MHz | 0 to 15% | +14.67% | -1.55% | +1.28% | whole run; pending |
| preset_freq_high (project row): the same against 238 MHz | 0 to 15% | +14.04% | -4.97% | +7.64% | whole run; pending (ss_cold: band not reached) |
| cp_mismatch: mean + 3 sigma of 30 samples, extracted pump | 8% (stretch 3%) | 1.34 / 2.06% | 1.24 / 2.77% | 1.51 / 2.74% | whole run, -40 / 125 C; met, stretch met |
| band_low, band_high: best code's margin, -40 / 125 C | 0% | low 60.1 / 27.6%, high 19.0 / 31.3% | low 9.0 / 28.5%, high -6.1 / 4.1% | low 53.8 / 19.5%, high 37.6 / 21.6% | whole run; band_high pending at ss_cold |
| pm_low, pm_high: least phase margin over 16 points a band, extracted pump, 125 ns sampling delay | 45 deg | low 49.73, high 50.58 deg | low 50.33 deg, high not read | low 50.42, high 51.57 deg | whole run; pm_low met, pm_high pending (ss_cold: no code covers the high band) |
| supply_current: locked at 240 MHz, cycles 57 to 64 | 1,100 uA | 442.8 uA | | | whole run, output 0.062% from 240 MHz; met |
| vco_start, -40 and 125 C | 0.35 V | 0 V | 0 V | 0 V | whole run; met (the ring runs on its floor current) |
| idle_buffer_stability, extracted follower: least over four pump states and 0.35 to 0.75 V, -40 / 125 C | 60 deg | 81.1 / 71.3 deg | 86.2 / 75.9 deg | 76.1 / 66.8 deg | whole run; met |
| preset_settled (project row) | 5 mV | 0.52 mV | 1.74 mV | 0.37 mV | whole run; met |
| preset_follower_stability (project row), -40 / 125 C | 60 deg | 69.0 / 69.0 deg | 71.8 / 71.6 deg | 64.2 / 64.0 deg | whole run; met |
| pfd_reset_delay (project row), extracted, -40 / 125 C | 250 to 500 ps | 334.5 / 364.9 ps | 437.2 / 477.3 ps | 269.4 / 281.5 ps | whole run; met |
| pfd_skew (project row), extracted, -40 / 125 C | 30 ps | 12.1 / 15.3 ps | 15.5 / 19.6 ps | 10.8 / 13.1 ps | whole run; met |
| oneshot_width, oneshot_end (project rows), -40 / 125 C | 60 to 100 ns, end after 0 | 79.1 / 77.9 ns, end 18.9 ns or later at every corner | 80.8 / 78.4 ns | 77.9 / 75.5 ns | whole run; met |
| logic_bit_exact: RTL against the bit-exact reference, words that differ | 0 | 0 of 36 | | | whole run (no corner); met |
| logic_reset: output bits unknown after reset, Icarus | 0 | 0 of 5 | | | whole run (no corner); met |
| flow_setup, flow_hold: routed logic, worst slack over the slow and fast corners with a 5% derate | 0 ns | setup 0.262 ns, hold 0.035 ns | | | whole run (no corner); met |
| flow_violations: detailed route, antenna and KLayout DRC (density rules off) | 0 | 0 | | | whole run; met |
| flow_clock | 400 MHz | 400 MHz | | | whole run; met |

The spur rows and the model's agreement have no bench yet (pending).

In the whole run the two planted faults (the idle buffer's Miller capacitor a decade too
small, and the divider's counter reloaded with the modulus instead of one less) were
caught, and no lock run stopped or fell back to another setting. In the whole run of
5c61de4 the three tt mismatch samples of lock_high read the 8-cycle error at 0.202, 0.105
and 0.060% at the fast setting, so the tt reading of lock_high_typical was one draw from
a spread that straddles the row, which is why each range's corner runs take reltol 2e-3.

Crossed corners (`make crossed`, outside CI): the one-shot, idle follower, pump and
idle-step benches held at all ten crossed corners on the circuit of 156e527, and
vco_start read 0 V at every crossing (signoff sim of commit 1f3f8c7). With the follower's
bus driver and the corner-tracking replica the preset settles within 0.39 to 1.34 mV and
the follower keeps 64.8 degrees or more at all ten (signoff sim of the circuit of
commit f0990dd), and the resized PFD reads a reset
delay of 304.9 to 421.2 ps with 13.2 ps of skew or less there on its schematic (signoff
sim of commit 1d811b2). On this V2I the band bench met both bands at all ten
crossings, with low-band margins of 13.2 to 57.6% and high-band margins of 0.88%
(ss_cold_pfast) to 32.2% (signoff sim of commit 9d92bd3, whose V2I differs from this one
only in the preset replica, which the band bench does not use). The preset lands within
-8.1% (ff_hot_pslow, low range) to +20.8% of lock there (curve deck at vpre, schematic).

### Phase margin

The pm bench (`benches/pm.py`) puts the loop together from the blocks' own runs at each
corner. It picks the trim code by the band search, as the lock benches do, and reads that
code's VCO curve from 0.325 to 0.8 V in 25 mV steps. At 16 output frequencies spread
evenly over each band, band edges included, it finds vctrl on the curve and takes Kvco
from central differences there. The UP current comes from the pump bench's own deck
(`benches/cp.sp`, extracted pump) at vpump = vctrl, and the filter's transimpedance from
an AC run of the filter cell with the preset off, loaded by the V2I and the idle
follower. The open-loop gain is then

    L(jw) = Icp Z(jw) Kvco / (N jw) exp(-jw Tref/2)

with Tref/2 = 125 ns for the sampling delay, and `meas/phasemargin.py` reads the crossover
and margin. In the signoff sims of 2edcfe3 the crossover ran from 117 kHz (ff_hot, low
band at 120 MHz) to 306 kHz (tt, low band at 60 MHz), and the margin from 49.7 to 57.0
degrees. The least margin lies at the band end with the highest crossover at tt and
ss_cold, where the sampling delay and the R3 C3 pole take more phase, and at the end with
the lowest crossover at ff_hot, where the crossover comes close to the R1 C1 zero. At
ss_cold no code covers the high band (band_high), so the bench prints no high-band figure
there, and pm_high reads as not measured at that corner. A corner took 11 to 17 minutes of one core in these sims.

### Lock transients and their integration setting

ngspice lowers trtol to 1 for the whole circuit as soon as it holds an XSPICE device, so
the lock decks need 50 to 120 time points a VCO cycle. The reference solution is gear at
reltol 2e-4 with `xtrtol=7`, which `make lock` runs. On the current circuit it read
lock_low at tt at 0.0794% and 13.8 ppm in 67 minutes (signoff sim, schematic with the
merged extraction), and lock_high would take about twice that, so the 13 lock
transients of a whole run cannot fit the CI time at that setting.

The whole run (`make test`, `.ci/run`) therefore takes trapezoidal steps at reltol 2e-3
for the low range's three corner runs and the high range's runs at tt and ff_hot, and at
reltol 5e-3 for the six mismatch samples, lock_high at ss_cold (where the band is not
reached) and the supply-current run (`benches/lock.py`, `FRACN_LOCK_SETTING=whole`). At 2e-3 lock_low at tt read 0.0864%,
72.6 ppm and a settled vctrl 3 mV from the reference's, and lock_high at tt read 0.0317%
and 39.8 ppm, where nine runs at 5e-3 read 0.06 to 0.20%. The 2e-3 setting misses the
50 ppm and 1 mV agreement that a clean setting needs, and trapezoidal steps at 1e-3,
which kept the settled vctrl within 0.12 mV, still read the worst 8-cycle window 125 ppm
from the reference (doc/failures.rst). With only the tt runs at 2e-3, lock_low at ff_hot
read 356 ppm at 5e-3 against 7.5 ppm at 2e-3. At 5e-3 the 32-cycle frequency scatters by
about 160 ppm rms from run to run, so the freq rows of the samples remain draws, and no
clean run shows that setting within 20 ppm.

This split is at the edge of the CI time: the whole run took 112.5 minutes in
`signoff run` here (CPU time below), where the CI run of commit f7d985c, with lock_high
at ff_hot at 5e-3 and without the pm, logic and flow benches, took 82 minutes in all. The reference setting does not fit at all, because one lock_high run at it would
take about 134 minutes (doc/failures.rst, "The clean setting does not fit the CI time").
Two cheaper splits were tried and not kept: running each transient
at 5e-3 until 20 us and at 2e-3 after it read lock_low at 0.172% (ss_cold) and 0.233%
(ff_hot), because the switch steps the ring's numerical frequency and the loop acquires
again; and reltol 3e-3 took as long as 2e-3 for lock_low (54 and 57 minutes at ff_hot
and ss_cold) and read 0.0936% and 0.126%. A run that stops with "Timestep too small" is repeated first at 0.8 times its
reltol and only then with gear at reltol 1e-3 and xtrtol 7; the bench prints
`fallback_setting` (1 and 2 for those) and the reltol of the run it kept.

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

### Logic

The divider and modulator RTL (`logic/`) is checked by the `logic` bench
(`benches/logic.py`). It runs the Verilator testbench on 36 words and compares every
divider period, modulator output and quantizer input with the bit-exact Python reference
(`logic/sdm_reference.py`): the edge words 0, 1, 32767, 32768 and 65535 at N = 15 and
60, two words that reach the moduli 12 and 64, and 24 random words from a fixed seed.
The same bench runs the reset test in Icarus, which starts with every register unknown,
holds rst_n low for five clocks and counts the bits of the divider output and of the
modulator's level and advance that are still unknown at any clock edge after release, over
20,000 to 140,000 VCO clocks at five words. Icarus warns that the `always_comb` blocks
of `sdm.sv` are sensitive to whole vectors, which does not change what they compute.
A planted fault (the divider's counter reloaded with the modulus instead of one less)
is caught by the bench, which reads 36 of 36 words wrong under it (a run of the bench on
a patched copy, and the faulted half of `signoff run --only faults` on a scratch clone;
that command's clean half was stopped because it starts the lock transients).

`make logic-netlist` synthesizes the same RTL with Yosys onto the kit's standard cells
(typical Liberty) into `build/logic/fracn_logic_netlist.v`, and builds it into a second
d_cosim library, `build/logic/fracn_logic_netlist.so`, with the same ports. The kit's
Verilog cell models cannot be used there, because their flip-flops sample `delayed_*`
nets that only the timing checks drive, and Verilator leaves those at zero, so the
divider would never leave reset. Instead Yosys writes a functional model of every cell
the netlist uses from the Liberty at build time (`build/logic/sg13g2_cells.v`). The
Verilator testbench is built a second time on the netlist with `NETLIST` defined, and
then prints the divider periods only, because the modulator's internal names do not
survive synthesis. `tests/test_logic_netlist.py` compares those periods with the
reference at the two words that reach the moduli 12 and 64.
The lock benches load the netlist library, not the RTL one. The lock_low deck at tt of a
signoff sim of commit 70aca8a, run by hand for 3 us and for 8 us (24 divider edges) with
each library in turn, wrote bitwise identical waveforms.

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

### Logic flow

The divider and modulator go from RTL to a routed layout in the stock OpenROAD flow
scripts on ihp-sg13g2. `flow/run.sh` runs it into a folder of its own (`make flow` into
`build/flow`), which took 11 minutes on two cores here (10.3 minutes of flow, most of it
detailed routing, and 46 s of KLayout DRC). The constraints in `flow/fracn_logic.sdc`
put the VCO clock on pins_in[23] at 2.5 ns (400 MHz) with a 5% derate, and give the
control words, the reset
and div 0.5 ns of input or output delay. The modulator's registers load only on advance,
once in every divider cycle of 12 VCO cycles or more, so paths among them, from level
and n_int to the divider's reload registers, and from frac to the modulator get 12
cycles for setup. The path from the divider's count through advance to the modulator's
enables stays single-cycle.

The flow bench (`benches/flow.py`) runs the flow in its run folder, beside the lock
transients of the whole run, so its 11 minutes do not add to the run's length. It times
the routed database with the flow's extracted SPEF in one OpenROAD session for each
corner, the stdcell Liberty at 1.08 V and 125 C (slow) and at 1.32 V
and -40 C (fast), with a 5% derate early and late. The violations are the router's
count after its last iteration, the nets failing the router's final antenna check, and
every marker of the kit's minimal KLayout deck. That deck runs with its global density
rules off, because they judge a finished chip. With them on, the unfilled block read
14 markers, all of them density or coverage rules.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Setup slack | 0.262 ns | 1.485 ns | 0 ns or more |
| Hold slack | 0.201 ns | 0.035 ns | 0 ns or more |
| Violations (route, antenna, DRC) | 0, 0, 0 | | 0 |
| Clock | 400 MHz | | 400 MHz or more |

The figures are from `signoff sim` of the flow bench, which ran the flow in its run folder (commit 343afd7, 9 minutes), and from `make flow` on commit 23a7d2c, which read the same.

## Use

Two commands do everything, from a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the logic and the drawn blocks, and locks both ranges from power-up at the typical corner with the clean integration setting (`signoff sim` of lock_low and lock_high at tt, no mismatch samples). About one and two hours. |
| `make test` | Builds everything, runs the Python tests of the measurements and the logic, then `signoff run` on `signoff/fracn.toml` over every corner, mismatch sample and planted fault, with the three drawn blocks' configurations run beside it and their logs printed after it. |

`.ci/run` installs what these need (Debian and PyPI packages) and runs `make test`.
`make bottoms` locks each range at its lowest integer word (n_int 15 and 30, 62 and
122 MHz, mid fractional word) at the three corners (`benches/bottoms.toml`). It is not
part of CI, because its six lock transients do not fit the CI time; the low range's
bottom misses the 0.1% row at all three corners and the high range's at tt and ss_cold
(signoff sims of these benches, circuit of commit 671505a, schematic with the extracted
PFD, pump and follower; doc/failures.rst, "Lock at the band bottoms"). One pending
entry, `lock_band_bottoms`, holds both ranges' misses.
`make crossed` runs each short block bench at the crossed corners of
`benches/crossed.toml` (slow transistors hot at 1.32 V, fast ones cold at 1.08 V, the
skewed corners at both ends, passives against transistors). It is not part of CI.
`make flow` runs the logic's flow by hand into `build/flow`, as the flow bench does in
its own run folder.

The project needs the `signoff` command, which is the project's sign-off, together with
ngspice 45 with d_cosim, Verilator 5, Icarus Verilog, Magic 8.3, KLayout with its Python
module in `$PYTHON_EXE`, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts
in `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT` and Python 3.11. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then every unmet row
and every part not yet built is listed, with its reason, in `signoff/pending`, which CI
prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit for each block, and the analog top level `fracn.sp` |
| `layout/` | The Magic script that draws the PFD, pump and follower, and its make fragment |
| `logic/` | Divider and modulator RTL, the bit-exact Python reference, the d_cosim wrapper, the Verilator testbench and the Icarus reset test |
| `flow/` | The OpenROAD flow configuration, constraints, run script and timing script of the logic |
| `benches/` | ngspice decks and command benches named as the rows of the limits, and the crossed-corner configuration |
| `meas/` | Measurements in Python (edge frequency, 8-cycle windows, trim search, pump mismatch, loop-break and PLL phase margin, RTL against the reference) |
| `tests/` | Tests of the measurements and the logic, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the copy of the locked limits, and the pending list |
| `doc/` | Design review, design failures, plots and the scripts that make them |

## CPU time

Machines differ by up to about 1.9 times in speed. Lock_low at tt at the whole run's
setting (`/usr/bin/time` around `signoff sim`, same circuit at commits dadadff and 671505a) took 2,562 CPU
seconds on one machine and 1,571 on another, against 1,366 on the faster machine class,
so the first was of the slower class, on which the whole run of dadadff took 117.6 of
CI's 120 minutes, and the second within 1.15 times of the faster class. On the second
machine the clean-clone `.ci/run` of commit ac4b2ee took 58.5 minutes and 24,783 CPU
seconds in all (`/usr/bin/time`), and its fracn run 410.3 CPU minutes over the same 244
runs as the table below, which was measured on the slower class and sets the budget.
On a third machine the clean-clone `.ci/run` of commit ed2dad4 took 53.5 minutes and
22,210 CPU seconds in all (`/usr/bin/time`), its fracn run 369.3 CPU minutes by
`doc/cputable.py`, and lock_low at tt 1,439 s in its run folder (one ngspice thread
among eight on eight cores; a folder's time span, not `/usr/bin/time`), so that
machine is of the faster class.

Each run is one ngspice thread (a command bench's chain of them; the flow bench runs
OpenROAD on two). `doc/cputable.py` over the whole run's folders (clean-clone `.ci/run`
of commit 7990e05, 8 cores), as `.ci/run` printed it:

| Bench | Runs | Each run (min) | Total (CPU min) |
|---|---|---|---|
| band | 6 | 7.1 to 12.7 | 54.4 |
| cp | 180 | 0.0 to 0.3 | 16.7 |
| flow | 1 | 8.7 | 8.7 |
| idd | 1 | 22.6 | 22.6 |
| idle_buf | 6 | 0.1 to 0.4 | 1.1 |
| lock_high | 6 | 51.2 to 91.3 | 400.7 |
| lock_low | 6 | 33.5 to 55.4 | 260.9 |
| logic | 1 | 0.1 | 0.1 |
| oneshot | 6 | 0.2 to 0.3 | 1.4 |
| pfd | 6 | 0.1 to 0.2 | 0.9 |
| pm | 3 | 12.1 to 17.3 | 41.9 |
| preset | 3 | 0.0 | 0.1 |
| preset_buf | 6 | 0.0 | 0.2 |
| vco_start | 6 | 0.2 to 0.3 | 1.6 |
| idle_buf under fault idlebuf_small_miller_cap | 6 | 0.1 to 0.4 | 1.2 |
| logic under fault logic_reload_off_by_one | 1 | 0.1 | 0.1 |
| all | 244 | | 812.6 |

The whole `signoff run` took 112.5 minutes. Its longest jobs are lock_high at tt and at
ff_hot at reltol 2e-3 (87 and 88 minutes of simulation by the benches' `sim_wall_s`,
91 minutes each with the trim search), which start first with the other corner runs.
The low range's corner runs at 2e-3 took 47 to 51 minutes, its samples at 5e-3 29 to 31
minutes, and lock_high's samples at 5e-3 48 to 53 minutes. The high range's second and
third samples start only once the low range's corner runs end, because signoff takes the
jobs in the order of the rows, so they and the supply-current run, which the rows put
after the band and phase-margin runs, end the whole run. The CI run of commit f7d985c,
which ran lock_high at ff_hot at 5e-3 and had no pm, logic or flow bench, took 4,951 s
in all.
