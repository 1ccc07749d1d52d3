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
estimated wire loads), except those of the PFD, pump and idle follower, which the whole
loop simulates from their merged extraction. "Whole run" is the `.ci/run` of commit
5c61de4 on a clean clone with an empty HOME (75 minutes in all), which ended SIGNOFF FAIL
on lock_high_typical (0.157% at tt) and freq_low (485 ppm at ff_hot), both read at the
fast setting. Since then the preset replica tracks the corners and the lock runs take the
split integration setting below. The clean-clone `.ci/run` of commit 0a452f0 (114
minutes, 112 of them in `signoff run`) met lock_low at all three corners and failed only because lock_low still stood on the
pending list; only its verdicts were read. The last whole run, the clean-clone `.ci/run`
of commit 063ecec (the same circuit and lock settings), ended SIGNOFF FAIL on
lock_low_typical and lock_low at tt and on one low-range mismatch sample (freq_low_mismatch),
all other misses being on the pending list; its `signoff run` took 124 minutes, with two
more simulations on the machine for its second hour. Its lock and supply-current figures
below are read from its run folders.
Its decks and those of a sim of the same circuit differ only in the order of the drawn
blocks' capacitors, which
Magic changed from build to build until the extraction was written sorted; at these
settings a lock transient's figures move with that order (doc/failures.rst, "Lock
figures moved with the order of the extracted netlist"). The lock figures marked "sim"
are `signoff sim` runs of commits f0990dd and 0a452f0. Rows whose circuits did not change
keep the whole run's figures.

| Row | Limit | tt | ss_cold | ff_hot | Source and status |
|---|---|---|---|---|---|
| lock_low, lock_low_typical: worst 8-cycle error from 24 us, 118 MHz | 0.1% | 0.1089% | 0.0861% | 0.0724% | clean-clone run of 063ecec at 2e-3; sims of the same circuit read 0.0818% (tt, f0990dd), 0.0711% (ss_cold) and 0.106% (ff_hot, f0990dd); missed at tt, on the spread between builds (doc/failures.rst) |
| lock_high, lock_high_typical: the same at 238 MHz | 0.1% | 0.0408% | 1.47% | 0.0484% | clean-clone run of 063ecec at 2e-3 (tt, 107 minutes) and 5e-3 (ss_cold); ff_hot a sim at 2e-3 of the circuit of f7d985c (70 minutes), the setting the whole run now takes there; lock_high_typical met, pending at ss_cold |
| freq_low: reference cycles 97 to 128 | 300 ppm | 12.2 ppm | 14.7 ppm | 43.3 ppm | clean-clone run of 063ecec at 2e-3; met |
| freq_high | 300 ppm | 27.1 ppm | 10,943 ppm | 9.1 ppm | as above; pending (ss_cold: band not reached) |
| preset_freq_low (project row): output over the 0.5 us before release against 118 MHz | 0 to 15% | +14.6% | -1.8% | +1.3% | clean-clone run of 063ecec at 2e-3; pending |
| preset_freq_high (project row): the same against 238 MHz | 0 to 15% | +14.0% | -4.9% | +7.2% | sim of 0a452f0 at 2e-3 (tt); clean-clone run of 063ecec at 5e-3 (corners); pending (ss_cold: band not reached) |
| freq_low_mismatch: 3 samples at tt | 300 ppm | 37.5, 381.7, 122.8 ppm | | | clean-clone run of 063ecec at 5e-3; missed by the second sample (285.9, 12.0 and 56.9 ppm in a sim of dfe5120) |
| freq_high_mismatch: 3 samples at tt | 300 ppm | 181.3, 44.6, 204.1 ppm | | | clean-clone run of 063ecec at 5e-3; met |
| cp_mismatch: mean + 3 sigma of 30 samples, extracted pump | 8% (stretch 3%) | | worst 2.82% (125 C) | | whole run, every corner and both ends; met, stretch met |
| band_low, band_high: best code's margin, -40 / 125 C | 0% | low 60.1 / 27.6%, high 19.0 / 31.3% | low 9.0 / 28.5%, high -6.1 / 4.1% | low 53.8 / 19.5%, high 37.6 / 21.6% | whole run; band_high pending at ss_cold |
| pm_low, pm_high: least phase margin over 16 points a band, edges included, extracted pump, 125 ns sampling delay | 45 deg | low 49.73, high 50.58 deg | low 50.33 deg, high not read | low 50.42, high 51.57 deg | signoff sims of 2edcfe3 (ss_cold low band from the log of a run that stopped on the high band); pm_low met, pm_high pending (ss_cold: the high band is not covered) |
| supply_current: locked at 240 MHz, cycles 57 to 64 | 1,100 uA | 442.9 uA | | | clean-clone run of 063ecec, output 0.021% from 240 MHz; met |
| vco_start, -40 and 125 C | 0.35 V | 0 V | 0 V | 0 V | whole run; met (the ring runs on its floor current) |
| idle_buffer_stability, extracted follower: least over four pump states and 0.35 to 0.75 V, -40 / 125 C | 60 deg | 81.1 / 71.3 deg | 86.2 / 75.9 deg | 76.1 / 66.8 deg | whole run; met |
| preset_settled (project row) | 5 mV | 0.52 mV | 1.74 mV | 0.37 mV | sim of the corner-tracking replica (circuit of f0990dd); met |
| preset_follower_stability (project row), -40 / 125 C | 60 deg | 69.0 / 69.0 deg | 71.8 / 71.6 deg | 64.2 / 64.0 deg | whole run; met |
| pfd_reset_delay (project row), extracted, -40 / 125 C | 250 to 500 ps | 334.4 / 364.8 ps | 437.0 / 477.1 ps | 269.4 / 281.3 ps | whole run; met |
| pfd_skew (project row), extracted, -40 / 125 C | 30 ps | 11.8 / 15.3 ps | 15.6 / 19.7 ps | 10.8 / 13.3 ps | whole run; met |
| oneshot_width, oneshot_end (project rows), -40 / 125 C | 60 to 100 ns, end after 0 | 79.1 / 77.9 ns, end 18.9 ns or later at every corner | 80.8 / 78.4 ns | 77.9 / 75.5 ns | whole run; met |
| logic_bit_exact: RTL against the bit-exact reference, words that differ | 0 | 0 of 36 | | | signoff sim of commit 8411791 (no corner); met |
| logic_reset: output bits unknown after reset, Icarus | 0 | 0 of 5 | | | signoff sim of commit 8411791 (no corner); met |
| flow_setup, flow_hold: routed logic, worst slack over the slow and fast corners with a 5% derate | 0 ns | setup 0.262 ns, hold 0.035 ns | | | signoff sim of the flow bench (commit 343afd7, no corner); met |
| flow_violations: detailed route, antenna and KLayout DRC (density rules off) | 0 | 0 | | | same run; met |
| flow_clock | 400 MHz | 400 MHz | | | same run; met |

In the whole run of 5c61de4 the three tt mismatch samples of lock_high read the 8-cycle
error at 0.202, 0.105 and 0.060%, so at the fast setting the tt reading of
lock_high_typical was one draw from a spread that straddles the row, which is why each
range's tt run now takes reltol 2e-3. In that run the third lock_low sample stopped with "Timestep too small"
at 6.6 us at the fast setting and ran again at the gear fallback. The planted fault (the
idle buffer's Miller capacitor a decade too small, now in the schematic and the drawing)
was caught. The rows of the phase margin, the spurs, the model's agreement, the logic's
bench and the flow have no bench yet (pending).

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

This split is at the edge of the CI time. Its clean-clone run (commit 0a452f0) took
112 minutes in `signoff run`, and lock_high at tt alone took 104 minutes at 2e-3 in a
signoff sim of the same commit on a lightly loaded machine, so that one run sets the
whole run's length. Two cheaper splits were tried and not kept: running each transient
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

Each run is one ngspice thread (a command bench's chain of them). `doc/cputable.py` over
the whole run's folders (commit 5c61de4, 8 cores):

| Bench | Runs | Each run (min) | Total (CPU min) |
|---|---|---|---|
| band | 6 | 7.0 to 11.3 | 52.0 |
| cp | 180 | 0.0 to 0.3 | 15.4 |
| idd | 1 | 21.3 | 21.3 |
| idle_buf | 6 | 0.1 to 0.3 | 0.8 |
| lock_high | 6 | 44.3 to 48.2 | 276.3 |
| lock_low | 6 | 24.2 to 46.7 | 171.1 |
| oneshot | 6 | 0.2 to 0.3 | 1.3 |
| pfd | 6 | 0.1 | 0.8 |
| preset | 3 | 0.0 to 0.7 | 0.8 |
| preset_buf | 6 | 0.0 | 0.2 |
| vco_start | 6 | 0.1 to 0.3 | 1.3 |
| idle_buf under fault idlebuf_small_miller_cap | 6 | 0.1 to 0.4 | 0.9 |
| all | 238 | | 542.3 |

The longest lock_low run (46.7 minutes) is the mismatch sample that stopped at 6.6 us
and ran again at the gear fallback. The whole `signoff run` took 74 minutes of the 75,
against 107 of 108.6 in the rehearsal of commit 39aa764 (725 CPU minutes): no corner fell
back this time, the curve deck reads a slow level twice instead of over 800 ns at 50 ps,
and each lock transient took about a quarter less time (lock_high 44 to 48 minutes
against 56 to 60). Which of the changes since that rehearsal made the lock transients
faster was not isolated. `.ci/run` prints this table for the run it makes.

That table is from the run before the split integration setting. The clean-clone run of
commit 0a452f0, at the split, took 112 minutes in `signoff run` and did not print the
table, because it failed on the pending list. Its longest job, lock_high at tt at
reltol 2e-3, took 104 minutes in a signoff sim of that commit, and lock_low at 2e-3
49 to 54 minutes (signoff sims of f0990dd and 0a452f0). In the clean-clone run of
063ecec, with two more simulations on the machine for its second hour, the lock_low
corner runs at 2e-3 took 69 to 73 minutes, lock_high at tt at 2e-3 107 minutes, the low-range samples at 5e-3 37 to 44
minutes and the lock_high corner runs at 5e-3 74 and 76 minutes (the benches'
`sim_wall_s`).
