Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below is a failing case worked through the plan,
with its severity, the fix now in the design (or the reason for none) and the test or run
that covers it. Where that test belongs to a part that is not built yet, the row says so,
and the part stands in ``signoff/pending``.

First review (DR1 to DR16)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - The first filter was centred on the band tops, the lowest loop gain. At the band
       bottoms (N = 15 or 30) the sampled loop kept only 30 to 45 degrees.
     - Blocks pm_low, pm_high
     - Filter recentred on a 0.63x to 3.0x gain span: R1 4.8 kohm, C1 625 pF,
       C2 15.6 pF, R3 82 kohm, C3 1.0 pF (analog/filter.sp). V2I degeneration keeps
       Kvco/N within 1.7x across a band.
     - pm rows, 16 frequencies a band at every corner. Not built yet: the pm bench comes
       with the model.
   * - DR2
     - Only vpump was preset, so C1 held 0.13 V at release and lock took up to 27 us.
       A mid-rail switch does not conduct at ss, 1.08 V, -40 C, and rst_n did not hold
       the PFD.
     - Blocks lock rows at ss_cold
     - C1's top plate and vpump are both preset, through switches that conduct at the
       preset level at ss_cold. rst_n holds the PFD reset and is low for 2 us.
     - Lock benches print V(C1), vctrl and the preset at release and the lock time; the
       preset bench; lock rows at every corner.
   * - DR3
     - A constant 3.5 uA bleed gave REF too small a lead at N = 15, so the PFD reversed
       in up to 0.8% of cycles and the mismatch folded noise into spurs.
     - Degrades spur rows
     - Timed offset: an 80 ns one-shot from each ref edge gates a 20 uA OFFSET sink
       (analog/oneshot.sp, analog/cp.sp).
     - Shortest UP pulse and reversed-cycle count from the model over the spur sweep.
       Not built yet: the model.
   * - DR4
     - The constant bleed also put 30 mV of ripple on vctrl and 2.6% rms period
       deviation on the 118 MHz output.
     - Degrades the output clock
     - The timed offset draws its charge inside the UP pulse's window.
     - Lock benches print the rms and peak period deviation of the output.
   * - DR5
     - The pump stack grew past the 0.33 V available at 1.08 V, 125 C and vpump = 0.75 V.
     - Blocks cp_mismatch at ss, 125 C
     - Stack budget 0.21 V at 27 C (source 0.08, cascode 0.08, switch 0.05 V) with
       tracking cascode bias (analog/bias.sp).
     - cp bench at both temperature ends at every corner, swept 40 mV past the window.
   * - DR6
     - The matching budget took 3.9 mV um as a pair's figure, but the kit draws it for
       each device.
     - Degrades cp_mismatch
     - NMOS sources of 250 um^2 or more, PMOS of 150 um^2 or more, DN through one NMOS
       pair, every matched device its own instance.
     - cp_mismatch and its stretch row, 30 samples.
   * - DR7
     - Reading UP then DN against vpump with the bleed in the same cell gave 35% false
       mismatch.
     - Blocks cp_mismatch
     - Four states at each vpump (UP, DN, OFFSET, all idle); UP and DN are taken against
       the idle state.
     - Unit tests of the mismatch calculation (tests/test_pump.py); cp bench.
   * - DR8
     - Undithered words fall into periodic patterns with lines of -12 to -35 dBc.
     - Blocks spur rows
     - LFSR dither at the quantizer input, in the RTL and the bit-exact reference.
     - RTL against the reference (logic bench, row logic_bit_exact). Spur rows and their
       measurement tests are not built yet: the model.
   * - DR9
     - The kit's Verilog flip-flops never leave reset in Verilator, so a synthesized
       divider in d_cosim never toggles.
     - Blocks lock rows once the netlist is co-simulated
     - Functional cell models written by Yosys from the Liberty at build time. The lock
       benches fail when they count too few divider edges.
     - Divider edge count in the lock benches, which run the netlist's d_cosim library.
       Its divider periods match the reference in the Verilator testbench
       (tests/test_logic_netlist.py).
   * - DR10
     - With the first filter the modulator's noise alone gave up to 1,090 ppm in the
       worst 8-cycle window, and x = 0 fell into a limit cycle without dither.
     - Blocks lock_low at the high-gain corner
     - Dither; rounded coefficients in the model; bandwidth set by DR13. The dither had
       to be cut to a quarter of a step's half (plus or minus 0.25 in units of y) to keep
       the quantizer input under 8, and x = 0 still falls into a period-4 pattern with it
       (doc/failures.rst).
     - Lock rows; RTL against the reference (logic bench, row logic_bit_exact).
   * - DR11
     - The plan's run-time table already reached 213 CPU minutes, and faults on long
       benches would add up to 160 more.
     - Degrades the CI aim
     - A measured CPU table in the README; faults aim at short rows. The lock transients
       proved far longer than the plan's 10 minutes (see the README and doc/failures.rst).
     - The CPU table in the README, from the run folders of a whole signoff run.
   * - DR12
     - With the preset below the lock voltage, acquisition ran upward against the timed
       offset and missed 0.1% after 24 us; a supply-derived preset swung with VDD.
     - Blocks lock rows at ss_cold
     - The preset is a replica of the V2I input at the band-top current, 0 to 0.15 V
       above the lock voltage, so acquisition runs downward.
     - Lock benches print the preset, the settled vctrl and their difference.
   * - DR13
     - At 1.42x gain the 8-cycle error reached 1,580 ppm over 500 us, and the 34 us bench
       passed only while the modulator's start-up pattern lasted.
     - Blocks lock rows in steady operation
     - Crossover at the lock targets cut to 160 kHz; Kvco/N within 1.4x across corners.
     - Lock rows; worst 8-cycle window over 1 ms from the model. Not built yet: the
       model (see R2-1).
   * - DR14
     - A one-LSB dither at the modulator input is far too small to break the pattern
       near x = 1/2.
     - Blocks spur rows
     - Dither of about a quarter step at the quantizer input.
     - RTL against the reference; quantizer-input peak from the logic tests. Spur rows
       not built yet.
   * - DR15
     - Reading lines above the median of neighbouring bins reads noise as spurs.
     - Blocks spur rows with false failures
     - Superseded in part by R2-2 and R2-3 below.
     - Not built yet: the model's spur measurement and its tests.
   * - DR16
     - With the OFFSET branch the idle node draws 20 to 40 uA, which a 20 uA follower
       cannot hold.
     - Degrades margin
     - The follower sources 40 uA and sinks 20 uA with margin.
     - idle_buf row in all four pump states at both temperature ends at every corner;
       the idle_step bench is for information and has no row.

Second review (R2-1 to R2-5)
----------------------------

A second reading of the plan found five more cases. Nothing was simulated for them by the
review; each was then checked here with the shortest run that shows it, or written into
the description of the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-1
     - At the permitted 1.4x gain the plan's own figures give 390 ppm rms and 1,230 ppm
       worst in the 8-cycle error, against the 1,000 ppm limit. The 34 us transient judges
       only about five separate windows, so it usually passes while the shipped clock
       misses the limit.
     - Blocks lock rows in steady operation
     - The model must run several milliseconds locked at each lock bench's corner and
       code, and the lock bench fails when that run exceeds 0.1% in any 8-cycle window.
       The gain ceiling or noise bandwidth is cut until it holds.
     - Not built yet: the model. Listed in ``signoff/pending``.
   * - R2-2
     - Taking pump lines from the difference of a matched and a mismatched run removes
       any line that both share, such as noise folded by VCO curvature or by the
       vpump-dependent pump current.
     - Hides a spur row failure
     - Lines are read in the complete mismatched run, its complex spectrum averaged over
       dither seeds aligned to the fractional phase; the difference stays a diagnostic.
     - Not built yet: the model's spur bench. Listed in ``signoff/pending``.
   * - R2-3
     - A line must stand 6 dB above the averaged floor, which at 3x gain near 1 MHz sits
       near -34 dBc a bin, so a -35 dBc line is never counted.
     - Hides a spur row failure
     - Records are lengthened until the averaged floor plus 6 dB is below -50 dBc at
       every harmonic read, and the bench fails where it is not.
     - Not built yet: the model's spur bench. Listed in ``signoff/pending``.
   * - R2-4
     - A diode-connected replica sources only its bias current, so it cannot bring
       640 pF to the preset within the 1.8 us of reset; the loop would start about 0.5 V
       low and climb against the timed offset.
     - Blocks lock rows
     - The filter buffers the replica voltage with a driver that sources about 1 mA while
       rst_n is low and draws nothing after release.
     - The preset bench prints the filter's error against the preset at 2 us, held by
       the project's own row preset_settled at every corner; the lock benches print
       V(C1) and the preset at release.
   * - R2-5
     - The spur sweep names no integer ratio. At the band bottoms (N = 15 and 30) the loop
       gain is about twice that at the tops, so the same modulator line reaches the
       output 4 to 6 dB stronger.
     - Hides a spur row failure
     - The sweep runs all 32 words at the bottom and top of each range (N = 15 and 29,
       30 and 59) and reports the worst spur and the total of reversed cycles.
     - Not built yet: the model's spur bench. Listed in ``signoff/pending``.

Failing cases of the first whole loop (FC1 to FC10)
---------------------------------------------------

A third reading ran or read the first whole loop (commit 7cd1b92) outside the project.
Each case it found is below with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - FC1
     - Any XSPICE device lowers trtol to 1 for the whole circuit, which is why the lock
       decks need three times the points, and the fast lock setting reads the 8-cycle
       error through numerical phase noise (0.198% at tt against 0.080% at gear 2e-3).
     - Blocks lock_low_typical
     - The cause is corrected in doc/failures.rst. The lock deck is a plain deck whose
       setting is chosen against the reference (gear 2e-4, ``xtrtol=7``): no cheaper
       setting agreed within 50 ppm and 1 mV, so the reference is the clean setting of
       ``make lock``. It does not fit the CI time (67 to 84 minutes for lock_low), so
       the whole run takes trapezoidal steps at reltol 2e-3 for the low range's corners
       and lock_high at tt (0.0864% against the reference's 0.0794% on lock_low at tt),
       and reltol 5e-3 for the mismatch samples, lock_high's other corners and the supply
       current. The supply-current bench locks at 240 MHz and reads
       cycles 57 to 64 (to 16.3 us, against 32.25 us before), failing unless the output is within 0.1% there.
       The split took 112 minutes in the clean-clone run of commit 0a452f0, near the CI
       time, because lock_high at tt takes about 104 minutes at 2e-3; a mid-run switch
       from 5e-3 to 2e-3 and reltol 3e-3 were tried and not kept (doc/failures.rst).
       Open: a setting that fits with margin.
     - The four lock_low runs of doc/failures.rst; lock and idd benches in the whole run.
   * - FC2
     - The band and curve decks hold no XSPICE device and ran at trtol 7 with the
       default reltol, reading 1 to 2% slow at 0.60 V.
     - Degrades band rows and the trim choice
     - The curve deck's setting is chosen against gear at reltol 1e-6 with a 5 ps step,
       every frequency within 0.2% (benches/vcocurve.py).
     - band bench; the lock benches' trim search.
   * - FC3
     - The square-law V2I put 1.43 times the planned loop gain at the low-range lock
       target at tt, -40 C, and 0.31 times in the high range at ss_cold.
     - Blocks lock rows in steady operation
     - Partly fixed by the loop filter, not by the V2I. R1 is 3.84 kohm and C1 777 pF, 0.8
       and 1.25 times the plan's, so the zero stays at 53 kHz and Icp R1 Kvco/N at the
       lock targets is 0.8 of what it was: the lock benches' crossover reads 184, 141 and
       116 kHz in the low range at tt, ss_cold and ff_hot and 165 kHz in the high range at
       tt (g of 1.19, 0.91, 0.75 and 1.06 against the plan's 155 kHz; signoff sim of commit
       1f3f8c7, schematic). The high range at ss_cold is still below the window, because
       the band is not reached there (band_high), and the V2I keeps its square-law span of
       3.5 to 4 a code. An amplifier-held V2I (span near 3, trim steps 1.27) gave g of
       0.69 to 0.99 at tt and ff_hot but 0.05 to 0.60 at ss_cold and read 362 ppm at tt in
       the fast lock setting, so it was not kept (doc/failures.rst). The band bench prints
       Kvco and g at each lock target and band bottom with the filter's R1, and the lock
       benches print ``kvco_mhz_per_v`` and ``crossover_khz``.
     - band bench at every corner, -40 and 125 C; lock benches.
   * - FC4
     - The replica preset fixed a current, so the loop started 14% below lock at
       ss_cold and 54% above at ff_hot.
     - Blocks lock rows at corners
     - Partly fixed. The V2I's preset replica takes a share set by a diode's Vgs over a
       kit resistor off its pull-up, more in the low range, so the preset lands at
       +16.2%, -2.9% and +0.9% of the low range's lock frequency at tt, ss_cold and
       ff_hot and +14.6% and +7.0% in the high range at tt and ff_hot (curve deck at
       vpre, schematic). It stays below lock at ss_cold and at ff_hot with slow
       passives (-8.1%). The lock benches read the output over the last 0.5 us of reset
       as the project rows preset_freq_low and preset_freq_high (0 to 15%): +14.5%,
       -1.5% and +0.95% in the low range and +14.0% at tt in the high range, so both
       rows are pending. A frequency-locked preset was built first and not kept
       (doc/failures.rst).
     - preset bench at every corner; lock benches print the control voltage at release
       and ``preset_freq_pct`` (rows preset_freq_low, preset_freq_high).
   * - FC5
     - The PFD's reset delay ran 234 to 525 ps with 59 ps of skew, and the one-shot 61.9
       to 100.4 ns, past a 40%-duty reference's high time.
     - Degrades dead zone and the timed offset
     - The reset node is read by an NMOS letting go of a falling RC node, which offsets
       the gate delays, and the complements come through pass gates. The one-shot's
       ramp capacitor is 1% smaller. Project rows pfd_reset_delay, pfd_skew,
       oneshot_width and oneshot_end.
     - pfd and oneshot benches at every corner and both temperatures; the crossed
       corners (``make crossed``).
   * - FC6
     - Several blocks and internal nets had no wire capacitance, the curve deck loaded
       the ring with a kit inverter, and the pump decks held the bias outputs with ideal
       sources.
     - Degrades every figure a little
     - Estimated wire loads on the internal nets of every block; the curve deck loads
       the ring with the clock buffer; the pump, follower and idle-step decks load the
       bias block with the real one-shot, filter and V2I.
     - Every bench.
   * - FC7
     - The README and DR5, DR16 claimed runs that the whole run did not make, and
       several figures named no run.
     - Misleads the reader
     - The README's table names the run of every figure. cp_mismatch now runs its 30
       samples at every corner. DR16 is covered by the follower bench in all four pump
       states; idle_step has no row and is for information. Figures in
       doc/failures.rst name their runs or say they were hand runs not kept.
     - Reading of the README and doc/failures.rst.
   * - FC8
     - The preset follower is a feedback amplifier with no stability bench.
     - Hides a possible oscillation at power-up
     - A loop-break bench for the follower over 0.35 to 0.75 V with the loop filter and
       V2I as load, and the project row preset_follower_stability (60 degrees).
     - preset_buf bench at every corner, -40 and 125 C.
   * - FC9
     - The tests missed a one-cycle shift of the 32-cycle span, a worst pick in the
       follower post script, modulus 12 and 64, a silently shortened comparison, the
       NTF of the modulator's output, and benches/vcocurve.py.
     - Lets a measurement bug through
     - The span now starts at the bench's first reference edge and a test fails when it
       moves by one or eight cycles; tests for the worst pick in both orders, for the RTL
       at modulus 12 and 64, for an exact step count, for the output spectrum against
       the rounded NTF band by band, and for the curve deck's measurements.
     - tests/test_lock.py, test_idle_buf_post.py, test_logic.py, test_vcocurve.py.
   * - FC10
     - The NTF plot named no generator and hid one curve, a test case had no generator,
       the CPU table was not the script's output, a deck was run by nothing, and three
       files fell back to fixed tool paths.
     - Misleads the reader
     - The plot names logic/plot_ntf.py and shows the difference in its own panel; the
       two-pole case has tests/cases/loopbreak_two_pole.py and a test against it;
       .ci/run prints doc/cputable.py's table of the whole run; the unused logic deck
       is removed; the kit and vlnggen paths come from PDK_ROOT and ngspice's own
       folder, and a missing one fails.
     - tests/test_loopbreak.py; .ci/run's output.

