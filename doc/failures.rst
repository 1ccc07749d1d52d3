Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the run that showed them.

Logic
-----

Quantizer overload with a quarter-step dither
   With dither of plus or minus 0.5 in units of y at the quantizer input, the quantizer
   input reached 8.7 for words near either end of the range (F = 1, 100, 65533), about
   once in 10^4 samples, in the bit-exact reference. The fed-back error grows to
   plus or minus 1.5 while the rounded filter's impulse-response 1-norm is about 6.
   Plus or minus 0.375 still reached 8.5. Fix: dither of plus or minus 0.25, which peaks
   at 7.48 over 8 words of 400,000 cycles and still turns the periodic patterns of all
   32 spur-sweep words into noise in the modulator alone.

Limit cycles at x = 0 and x = 1/2 survive the dither
   F = 32768 (x = 0) still settles into a period-4 pattern (M = 59, 61, 58, 60 at
   N = 59), and F = 49152 into a period-8 one, in the reference and the RTL. These
   patterns sit at least 0.5 away from every quantizer threshold, so a dither small
   enough to avoid overload cannot move them. Not fixed: the lock benches at the mid word
   see a clean line at fref/4, which two whole periods of an 8-cycle window cancel. The
   spur-sweep words are not affected. The model's spur bench must recheck it.

vlnggen names the library after the first .v argument
   With .sv sources vlnggen wrote a hidden file named ``.so``, and ngspice exited 0
   although the script had stopped. Fix: the top file is linked as ``fracn_logic.v`` and
   built with ``-sv``, and the make recipe fails when the library is missing.

A rebuilt library kills running simulations
   Two co-simulations died with a bus error when ``make logic`` rewrote the shared object
   that they had mapped. Fix: the library is built under another name and renamed into
   place.

Pump side
---------

Wide single fingers leave the kit model's range
   An 80 um single-finger PMOS carried 7.5 uA where 20 uA was expected, and a 50 um NMOS
   24 uA, in hand DC runs at tt (schematic, not kept). The PSP card scales wrongly outside
   its width range.
   Fix: every device is split into fingers of 5 um or less (``ng``).

Two bias ports on one net
   The first resistor-tapped reference put ``ibias`` and ``pcas`` on one node, which two
   ports cannot share. Fix: a 2 um rppd between ``pcas`` and the pin.

Follower stuck off its input
   The first idle buffer tied two five-transistor amplifiers at one node driving a PMOS
   output. At ff, 1.32 V, 125 C with 0.35 V in, vidle stuck at 0.49 V, because the node
   had to rise above the PMOS pair's source; at ss, 1.08 V, 125 C with 0.75 V in, vidle
   went to 1.02 V, because the PMOS loads starved the NMOS pair. Fix: the PMOS pair's
   drains fold through NMOS mirrors into one summing mirror, with a resistor tail and a
   12 kohm pull-down to stay within 14 devices.

PFD nodes leak at 125 C
   A 1/0.13 um NMOS leaks about 50 nA at ff, 125 C, so a floating PFD node cannot hold
   for the 125 ns of a reference half period. Fix: static keepers on both internal nodes.

PFD never set
   The first keepers (0.3/0.5 um) fought the arming path, which then reached only 0.88 V
   and was discharged at the ref edge before the output could set. Fix: keepers of
   0.15/1 um and 0.15/2 um.

PFD reset delay and crossing skew
   The reset delay was first 1.03 ns and the UP, UPB, DN, DNB crossings 65 ps apart, from
   a weak reset gate driving the delay RC and slow output inverters. A stronger reset
   gate, a smaller RC, larger clear devices and output inverters gave 339 ps and 29 ps at
   tt in hand runs of the block, which were not kept. The pfd bench (signoff sim,
   schematic) then read 337 to 356 ps at tt, 521 to 549 ps at ss_cold, -40 C, 484 to
   513 ps at ss_cold, 125 C with 58 and 48 ps of skew, and 238 and 233 ps at ff_hot. The
   gates made about two thirds of the delay, and the RC was read at the threshold of the
   disarm device, which reads late at slow corners and adds to the gate delay. A NAND
   reading the RC at half supply was tried next: 526 to 536 ps at tt, 798 to 810 ps at
   ss_cold, -40 C and 384 to 393 ps at ff_hot, because the gates still dominated. Fix: a
   NAND on UP and DN pulls the delay node down from vdda, and reset rises when an NMOS
   lets go of that node near its threshold, so a slow corner reads the RC early and a
   fast one late. UPB and DNB come from the internal node through a 1/2 um pass gate that
   matches the output inverter (a 2/4 um one still left 30.4 ps at ss_cold, 125 C). The
   pfd bench reads 258 to 491 ps and 8.6 to 14.5 ps of skew at the three corners and both
   temperatures, and 307 to 418 ps and at most 15.9 ps at the ten crossed corners of
   ``make crossed`` (signoff sim, schematic). The delay clears its limits by only 8 and
   9 ps at ff_hot, -40 C and ss_cold, 125 C.

One-shot at the crossed corners
   With the 1.3 pF ramp capacitor the one-shot ran 64.5 ns (ff, 1.08 V, -40 C, fast
   passives) to 96.7 ns (ss, 1.32 V, 125 C, slow passives), 3.1 ns inside the 40%-duty
   reference's high time (oneshot bench, crossed corners, schematic). The width scales
   with C times vdda, and those corners pair supply and capacitor the same way. Fix, in
   part: a capacitor 1% smaller evens the margins to about 4 ns at both ends (64.1 to
   95.8 ns). Open: a swing that does not follow the supply would remove the cause.

DN current slope in soft saturation
   DN rose 0.8 to 1.3% from vpump = 0.35 to 0.75 V, and at ff_hot 125 C it sat 1.2%
   above UP (cp bench): the L = 10 um NMOS source at 0.15 V of Vds is in soft
   saturation, and the reference cascode barely saturated. Fix: the NMOS tap went from
   11 kohm to 18 kohm, which puts the source at 0.22 V and halves the slope. The worst
   corner's mean plus three sigma went from 3.36% to 2.84% (cp bench with its 30 samples
   at tt, -40 and 125 C, schematic; runs not kept).

VCO side
--------

The ring never started
   The first top netlist left the ``ring`` port unconnected, and the DC operating point
   leaves a ring balanced. Fix: the port was connected, and the VCO curve deck starts
   from the operating point and kicks the ring with a short current pulse.

Ring low level stuck near 0.37 V
   The stage in transition pulled crowbar current through the shared sink. Fix: the sink
   was raised to three times the stage current, which brings the low level to about
   0.05 V.

The PMOS clamp of the ceiling never turned on
   The trim mirror's sum node sits at only 0.17 to 0.45 V, below the PMOS threshold. Fix:
   the ceiling subtracts the current above 42 uA instead, which gives 301 to 341 MHz at
   tt (band bench).

First frequency windows read low
   The first windows read 37 MHz against 70 MHz, because the bias and V2I take about
   200 ns to settle after the supply ramp. Fix: the curve deck starts from the DC
   operating point.

Low band missed at 125 C
   f(0.35 V) was too high at tt, 125 C (low margin -38.8%): the floor current was
   1.2 uA and the input threshold falls when hot. Fix: a smaller floor, and an offset
   resistor on Rs from vdda, which also narrowed the corner spread of the current at
   0.75 V from 2.1 times to about 1.55 times.

C1 reached only 0.47 V at 2 us
   The preset follower regulated its own output bus, so the PMOS switch had only vpre of
   gate drive, and C1 ended 205 mV short (preset bench, tt). Fix: the follower's feedback
   is taken from C1's top plate, which leaves 8 mV.

Preset static error at ss_cold
   The short-channel pair and mirror of the preset follower saw unequal drain voltages,
   leaving 27 mV at ss_cold (preset bench). Longer (1 um) devices and wider loads left
   14.1 mV. With the reworked V2I and its replica the follower left 4.5 mV at tt,
   5.2 mV at ss_cold and 13.2 mV at ff_hot, and with the earlier V2I, which is back, it
   leaves 4.6, 14.1 and 5.9 mV (preset bench, schematic).

   With C1 at 777 pF the one-stage follower left 6.1, 15.8 and 5.0 mV at tt, ss_cold and
   ff_hot (preset bench, signoff sim of commit 1f3f8c7). Hand runs released at 6 us
   settled to -4.45 mV at tt and -13.9 mV at ss_cold, so the error was mostly static, and
   a DC sweep of the follower gave offsets of about 40 mV per volt of difference between
   the mirror diode and the bus. Fix: the pair now drives the gate of a PMOS bus driver
   (80/1 um, with a 120 uA sink) at the mirror loads' current density, so both drains of
   the pair sit at the mirror's voltage, and the feedback moved to the diode side because
   the driver inverts. The pair grew from 80 to 120 um so the tail sits low enough for
   the driven side to stay in saturation. The preset bench reads 0.55, 0.88 and 0.56 mV
   at tt, ss_cold and ff_hot and 0.49 to 0.60 mV at the ten crossed corners, and the
   follower keeps 64.0 degrees or more (preset_buf bench, signoff sim, schematic). Along
   the way: a 100 um driver at 150 uA left 55 degrees at ff_hot, 125 C with 0.35 V in; a
   60 um driver at 90 uA faded while C1 charged and read 2.05 mV at ss_cold; an 80 um
   driver on the 80 um pair left 61 degrees at ff_hot, 125 C, where the tail collapses at
   0.35 V in; a 160 um pair let the bus overshoot and ring, and read 5.05 mV at ss_cold
   with a 70 um driver. At ss_cold C1 still overshoots by about 10 mV near 1.5 us and
   settles within 1.5 mV by 1.9 us, which leaves 0.1 to 0.2 us before the 1.99 us sample.

The replica preset misses the target at the corners
   With rst_n held low the output ran at 142 MHz in the low range at tt (+20% against
   118 MHz), 102 MHz at ss_cold (-14%) and 183 MHz at ff_hot (+54%) (design review FC4,
   runs outside the project). The replica fixes a current, while the ring's frequency per
   current moves about 1.5 times over corners. A frequency-locked preset was built: while
   rst_n is low, the reference and the VCO's own clock each switch a MIM capacitor against
   a source follower, and the mirrored difference integrates on vpre until f_vco C_vco =
   f_ref C_ref, about 7% above the band top. With the first V2I it read +6.1 to +7.6% at
   tt, +10.3 to +12.1% at ff_hot and -1.6 to -5.9% at ss_cold, where that V2I's high
   range topped out near 230 MHz (preset bench, schematic), and preset_settled held
   3.6 mV at tt. With the reworked V2I it landed at +11.5% at tt, but C1 ended 12.4 mV
   from vpre, against the 5 mV that the replica preset had met there. A follower with
   3 um pair and mirror devices for more gain then made the frequency lock too slow:
   -24% at tt, -5% at ss_cold and -35% at ff_hot with 29 to 126 mV of error (preset
   bench, schematic). Not fixed: the preset stays on the V2I replica (redrawn for the new
   V2I), with the follower split into its own subcircuit for the loop-break bench. The
   frequency-locked preset needs a follower with more gain and the same speed (a
   cascode), and it adds 45 devices to every lock transient.

   The first cuts of the frequency lock, in hand runs at tt (schematic, not kept): an
   8.5 pF smoothing capacitor on the reference side threw vpre to 1.17 V by 0.4 us
   through the mirror; a 0.6 mA follower tail let the integrator run ahead and overshoot
   to 188 MHz; without the vpump switch the VCO started 0.4 us late and wound up; the
   first capacitor ratio put both ranges 15% high because the switches and wiring add to
   C_vco; a 0.34 pF integrator overshot to 362 MHz at ff_hot.

Preset replica that tracks the corners
   The fixed replica current left the preset at +20.3%, -17.1% and +49.8% of the low
   range's lock frequency at tt, ss_cold and ff_hot, and +8.4% and +36.3% in the high
   range at tt and ff_hot (a curve deck held at vpre, code from the band search,
   schematic). Two effects add up. The ring's frequency per current moves (9.74 MHz/uA
   at tt, 8.05 at ss, 1.08 V, -40 C and 10.70 at ff, 1.32 V, 125 C with 13 uA forced),
   and the V2I's output mirror gives 2.2 to 2.9 times its input instead of 2, because its
   sum node sits at 0.13 to 0.36 V while the output drain sits near 0.7 V. Fix: a sink
   set by an NMOS diode's Vgs over a kit resistor takes a corner-dependent share off the
   replica's pull-up (least at ss and cold, most at ff and hot), and a PMOS-switched
   finger adds to it in the low range. Five transistors and two resistors, 5.7 to
   7.2 uA. The preset now lands at +16.2%, -2.9% and +0.9% in the low range and +14.6%,
   -7.3% and +7.0% in the high range at tt, ss_cold and ff_hot, where 238 MHz lies
   above the band top at ss_cold (band_high), and within -8.1% to +20.8% at the ten
   crossed corners (same deck). preset_settled reads 0.52, 1.74 and 0.37 mV and the
   follower keeps 64.0 degrees or more (signoff sim, schematic).

   A first range step switched an NMOS on vpre, which cannot conduct at ss and cold
   with vpre at 0.70 to 0.88 V and 1.08 V on its gate (DC runs at ss_cold), so it moved
   to the sensing diode's side. Open: the low range at ff_hot with slow passives
   (ff_hot_pslow) lands at -8.1%, because the slow resistors raise the lock vctrl more
   than vpre, and a linear threshold sink cannot give the 1.68 and 0.73 times the tt
   current that ss_cold and ff_hot ask. No mismatch samples were run on the sink.

   Read in the whole loop over the last 0.5 us of reset (``preset_freq_pct`` of the lock
   benches, rows preset_freq_low and preset_freq_high), the preset lands at +14.5%,
   -1.5% and +0.95% in the low range at tt, ss_cold and ff_hot, and at +14.0% in the high
   range at tt (a 2.05-us run of the lock deck at tt and signoff sims of commit 0a452f0
   at 2e-3, ff_hot at 3e-3). Not fixed: the low range spans 16% from ss_cold to tt where
   the row allows 15%, so both rows stay pending.

Output duty cycle 60 to 69%
   The three-times sink makes the ring fall faster than it rises. Fix: a lower threshold
   in the first inverter of outbuf and clkbuf, giving 50 to 57% at tt from 36 to 304 MHz
   (hand runs of the VCO curve deck, schematic, not kept).

High band at ss_cold and the ceiling at ff_hot
   At 42 uA the ring runs at about 280 MHz at ss, -40 C but 420 MHz at ff, 125 C, so one
   current limit fixed by the reference cannot both reach 240 MHz at ss_cold and stay under
   400 MHz at ff_hot. The band bench gave a high-band margin of -5.4% at ss_cold, -40 C
   and a ceiling of 401 MHz at ff_hot, 125 C. With the reworked V2I the margin is +0.51%
   at ss_cold, -40 C (band bench, schematic), but the lock target then sits on the
   limit's knee, where the gain is 0.05 of nominal, and the ceiling reached 405.8 MHz at
   ff_hot, 125 C (band bench before the last offset trim). Open: a limit that tracks the
   ring's frequency per current. A reference of VGS over a resistor was tried: the ring's
   ripple reached it through the limit's excess node, and f(0.75 V) read 237 MHz after
   a step against 309.5 MHz from the operating point (tt, hand run). It was taken out.

   Built and not kept: a limit that falls as the chip warms, and larger trim steps. A diode fed with
   10 uA beside a resistor takes what the resistor leaves, and 1.7 times its current is
   drawn off the limit's source, about 2 uA at ss_cold, -40 C, 3.2 uA at tt and 5.1 uA at
   ff_hot, 125 C (DC hand runs), out of about 24.5 uA. The limit is fed from the fixed
   reference, not from the ring's side, and a step run at ss_cold, -40 C read 246.67 MHz
   at 0.75 V after steps, as from the operating point, so the ring's ripple no longer
   reaches it. The tracking limit alone left code 3 at 35.6 uA at 0.75 V at ss_cold,
   -40 C, because the input at 2.1 units cannot reach the current for 240 MHz there, so
   the trim increments went from 0.35 and 0.75 to 0.4 and 1.05 of code 0 (the preset
   replica with them). That took the ceiling at ff_hot, 125 C to 417.7 MHz by estimate,
   because a return of exactly twice the excess does not cancel the output mirror's copy
   when the two sit at different drain voltages, so the return is now 2.2 times the
   excess. The band bench reads a high margin of +2.77% at ss_cold, -40 C and a ceiling of
   375.7 MHz at ff_hot, 125 C (signoff sim of commits e03bb8f and 06485e4, schematic).
   At ss_cold, -40 C the limit delivers about 40 uA against 44 uA, because the ring's
   diode leaves the output mirror about 0.3 V. The larger steps raise the loop gain at
   the cold ends: by a DC sweep of the V2I combined with the ring at fixed currents, g at
   the lock target is 1.38 (low) and 1.25 (high) at tt, -40 C, 1.63 (high) at ff_hot,
   -40 C and 0.61 to 0.64 (high) at ss_cold, against the 0.7 to 1.2 that FC3 asks.
   The lock benches on that circuit (signoff sim of commit ec660b4 at the fast setting,
   schematic, with the follower's bus driver and the extracted pump and follower) locked
   the high range at ss_cold for the first time: 0.082% and 38.7 ppm, crossover
   107.5 kHz. But lock_high at tt read 0.1006% with a crossover of 181.7 kHz, against
   0.062% at 164.7 kHz before, and that row was met, so the V2I went back to the fixed
   limit and band_high stays open at ss_cold. The same runs read lock_low 0.236%,
   0.125% and 0.174% (210, 164 and 172 ppm) at tt, ss_cold and ff_hot, lock_high 0.156%
   (67 ppm) at ff_hot, and every band margin at the locked corners 2.77% or more; at
   the crossed corners the band bench read 12.8% or more wherever it finished. A tracking
   limit with the old trim steps, and a lower loop gain in the high range, is the next try.

Curve windows too short for the earlier V2I
   With the earlier V2I back, the curve deck's 100 ns window at 0.35 V held only one or
   two output edges at ss_cold and tt (code 0 runs near 8 MHz there), so every trim
   search and band run stopped (second clean-clone rehearsal, commit e690b3e). Fix: an
   800 ns window below 0.5 V.

Slow curve levels
   Every level below 0.5 V ran 800 ns at the 50 ps step, because the slowest code runs
   near 8 MHz at 0.35 V at ss_cold, and that took about 51 s of a lock run's 62 s per trim
   code and most of a band run. Fix: every level is read first in a short window (100 ns
   below 0.9 V), and a level under 40 MHz is read again over 800 ns at a 100 ps step,
   which leaves 250 steps a period or more. Against gear at reltol 1e-6 with a 5 ps step
   (hand runs of the curve deck on the cells and models of the band bench, schematic):
   7.7464 against 7.7467 MHz (low range, code 0, ss_cold, -40 C), 39.801 against
   39.822 MHz (code 1, tt, 125 C; a 200 ps step read 39.755, 0.17% low), and the short
   window 46.557 against 46.565 MHz (code 2, tt, 125 C). A slow level now takes about
   12 s for the short read and 27 to 33 s for the long one.

Loop gain and span of the V2I
   The first V2I (a degenerated long-channel NMOS) spanned 3.5 to 4 times a code with a
   square-law curve, which put 1.43 times the planned loop gain at the low-range lock
   target at tt, -40 C (design review FC3). The V2I now holds its source at vctrl with a
   small amplifier, so the current is vctrl over Rs less an offset current from vdda, and
   trim steps are 1.27. The gain g at the lock targets reads 0.69 to 0.99 at tt and
   ff_hot and 0.74 at ss_cold, -40 C in the low range, but 0.60 and 0.53 at ss_cold,
   125 C and 0.05 at the high range's knee at ss_cold, -40 C (band bench, schematic), so
   the window of 0.7 to 1.2 is not held at every corner. Along the way: the output mirror
   in weak inversion at 1 um changed its ratio from 2.9 to 2.3 over the window (DC
   sweep, tt, not kept), fixed with W/L 10/2 and 20/2; the amplifier peaked by 11 to
   15 dB (AC runs, tt, not kept), fixed with a zero resistor, a 2.5 uA tail and 0.9 pF;
   the amplifier slews for over 100 ns after a large step, so the curve deck gives each
   control level its own transient; the band bench exited non-zero when a gain could not
   be read and lost the margins, and now reports the reason and keeps them. The offset
   resistor was then trimmed from 4.2 to 4.15 Rs, because code 0 started at 60.0 MHz at
   ff_hot, 125 C (band_low -0.07%); it reads +1.24% after the trim.

   Not kept. In the whole run of .ci/run on a clean clone (commit 250de45, stopped once
   the lock_low runs had finished) the loop with this V2I read freq_err 362 ppm at tt and
   501 ppm at ff_hot at the lock decks' fast setting, against 85 and 290 ppm for the
   earlier V2I in the last whole run, with 1-us frequency windows still wandering by 0.1
   to 0.4% at 20 to 31 us at tt. The V2I's own amplifier loop (6 to 30 MHz) is the likely
   place where trapezoidal steps at reltol 5e-3 ring, but that was not shown. The
   earlier degenerated V2I is back, with wire loads on its trim and replica nets, and
   the amplifier-held one waits for lock transients that run at the clean setting.

Whole loop
----------

XSPICE devices triple the time points
   The first lock_high transient at tt with gear and reltol 1e-4 had not finished after
   90 minutes. In 1.5 us runs of the whole loop, taking the VCO clock out of the
   adc_bridge cut the time points from 16,800 to 5,300, which was first read as the
   bridge's events restarting the integrator. The cause is elsewhere: ngspice lowers
   trtol from 7 to 1 for the whole circuit as soon as it holds any XSPICE device (every
   lock log says "Reducing trtol to 1 for xspice 'A' devices"), and removing the bridge
   removed the last such device. ``set xtrtol=N`` in the control section overrides it.
   The lock decks first ran trapezoidal steps at reltol 5e-3 to fit the CI time, which
   took lock_low 19 minutes and lock_high 33 minutes at tt (signoff sim, one thread
   each). That setting had a cost, described in the next note, and the setting that
   replaces it is chosen in the note "Lock deck integration chosen against a reference".

Loose integration adds VCO phase noise
   An open-loop hand run of bias, V2I, VCO and output buffer at a fixed 0.571 V (12 us,
   tt, schematic, not kept) should give identical periods, because ngspice's devices make no noise in transient.
   With gear at reltol 1e-4 the period spread was 2.9 ps (19 ppm rms over 2 us windows).
   With trapezoidal steps at reltol 1e-3 it was 470 ps, with gear at reltol 1e-3 59 ps
   (337 ppm rms), and with gear at reltol 3e-3 250 ps. Gear at reltol 2e-3 gave 0.6 ps
   or less at 114, 125 and 254 MHz. The lock decks' trapezoidal steps at reltol 5e-3
   therefore put a numerical phase noise on the VCO that the loop only partly removes,
   and the lock benches read the 8-cycle error and the period deviation pessimistically
   (1.1 to 1.6% rms period deviation against the 0.65% of the hand model). These open-loop
   runs held no XSPICE device and so ran at trtol 7. With the logic in d_cosim, and so at
   trtol 1, the design review (FC1) measured 2.9 ps rms at gear and reltol 2e-3 at
   239 MHz, 46 ps with ``xtrtol=7``, and 1.4 ps at reltol 2e-4 with ``xtrtol=7``.

Lock deck integration chosen against a reference
   Four runs of lock_low at tt (signoff sim, schematic of commit 7cd1b92, the four in
   parallel with two to four other simulations on the machine) against the reference
   solution, gear at reltol 2e-4 with ``xtrtol=7``:

   ===========================  ==========  ============  =========  ==========  ==========
   Setting                      8-cycle     settled       32-cycle   rms period  bench wall
                                error       vctrl         error      deviation   time
   ===========================  ==========  ============  =========  ==========  ==========
   gear 2e-4, xtrtol 7 (ref.)   0.0897%     570.12 mV     24.3 ppm   0.74%       84 min
   gear 2e-3, trtol 1           0.0805%     569.81 mV     27.1 ppm   0.66%       71 min
   gear 5e-4, xtrtol 7          0.0996%     571.30 mV     31.4 ppm   0.81%       64 min
   gear 1e-3, xtrtol 7          0.2518%     574.68 mV     15.9 ppm   1.31%       45 min
   ===========================  ==========  ============  =========  ==========  ==========

   The criterion is 50 ppm on the worst 8-cycle error and 1 mV on the settled vctrl.
   Gear at 2e-3 reads 92 ppm low (0.3 mV), gear at 5e-4 with xtrtol 7 reads 100 ppm
   high and 1.2 mV, and gear at 1e-3 with xtrtol 7 is far off, so no setting cheaper than
   the reference passes, and the reference becomes the lock benches' clean setting. It
   meets lock_low_typical on that circuit (0.0897%, lock at 11.75 us). Its cost does not
   fit the CI time: 84 minutes for lock_low under load, and lock_high runs twice the
   VCO cycles, so the 13 lock transients of a whole run need about 1,200 CPU minutes, or
   150 minutes on 8 cores. The seed runs alone at a faster setting do not change that,
   because a single lock_high at the clean setting already fills the CI time. The whole
   run therefore keeps the fast setting (trapezoidal, reltol 5e-3, 21 minutes for
   lock_low in the last whole run), which reads the 8-cycle error pessimistically
   (0.198% at tt in that run), and ``make lock`` runs the clean one. These are the three
   recorded attempts to make a clean setting fit the CI time (gear 2e-3, gear 5e-4 with
   xtrtol 7, gear 1e-3 with xtrtol 7). lock_low_typical stays pending on them. The cost
   per point is PSP evaluation, so a smaller device count in the loop is the next lever.

Trapezoidal steps stop a mismatch sample
   In the whole run of .ci/run on a clean clone (commit 250de45), lock_low's first
   mismatch sample at tt stopped at 20.3 us with "Timestep too small" at the fast
   setting (trapezoidal, reltol 5e-3), where the earlier circuit had run every sample
   through. Fix: a lock run that stops this way is repeated once with gear at reltol
   1e-3 and xtrtol 7, which read the 32-cycle frequency within 9 ppm of the reference
   on lock_low at tt, and the bench prints ``fallback_setting = 1``.

   The stop came back at fixed times: lock_low at tt stopped at 29.8 us in the rehearsal
   of commit 39aa764 and in a signoff sim of the same circuit, and lock_high at ss_cold
   stopped too, each time with "cause unrecorded" and a 1.25e-21 s step, so no device
   failed to converge. The logic's input bridge had one threshold at half supply. With a
   band from 0.4 to 0.6 of the supply, which reads as unknown and which d_cosim ignores,
   both ran through at the fast setting (signoff sim of commit eb2a8d8 with the band,
   schematic): lock_low at tt in 31 minutes (0.156%, 231 ppm) and lock_high at ss_cold
   in 50 minutes. Two runs do not show the stop gone for good, so the fallback stays.
   In the whole run of .ci/run on a clean clone (commit 5c61de4) the third lock_low
   sample at tt still stopped at 6.6 us, again with "cause unrecorded", and read
   17.6 ppm at the fallback, so the band between the thresholds makes such stops rarer
   but does not remove them.

freq_low missed at ff_hot
   In the rehearsal run of .ci/run on a clean clone (commit 156e527, schematic, fast
   setting) lock_low at ff_hot read 443 ppm over reference cycles 97 to 128, and 390 ppm
   over the span one cycle earlier, against 290 ppm in the last whole run of 7cd1b92. The
   loop starts 54% above the target from the replica preset (0.837 V at release, 0.625 V
   settled), has not locked by 32 us (8-cycle error 0.185%, period deviation 2.2% rms),
   and so reads the tail of its acquisition through the fast setting's numerical noise.
   Not fixed: which of this round's changes moved it (the PFD's reset path, the wire
   loads, the curve deck behind the trim choice, the 32.5 us run) was not found. The
   frequency-locked preset (+10 to +12% at ff_hot with the first V2I) is the likely cure.
   lock_high at ff_hot read 0.120% in the same run (0.095% before), with its lock at
   28 us against 14.5 us at tt.

lock_low misses 0.1% at tt
   Three attempts, each a lock_low run at tt on the schematic with the lock decks'
   trapezoidal steps at reltol 5e-3:

   1. The planned filter (R1 4.8 kohm, C1 625 pF): 0.151%, freq_err 62 ppm, locked near
      9 us but with windows of up to 0.15% to the end. The best code (3) gives about
      430 MHz/V at the lock point, 1.45 times the planned 300 MHz/V.
   2. R1 cut to 3.2 kohm, two thirds of the gain: 0.162%.
   3. R1 3.2 kohm with C1 raised to 937 pF, keeping the zero: 0.149%.

   A narrower loop did not help, so the error is not the modulator's noise passing the
   loop. It matches the numerical VCO phase noise of the previous note. The filter stays
   as planned. lock_high met 0.0977% at tt in the same run as attempt 1.

   A fourth run, the planned filter with the lock deck at gear and reltol 2e-3 (signoff
   sim of lock_low at tt, schematic), met the row: 0.080%, freq_err 27 ppm, lock at
   11.75 us, and 0.66% rms period deviation, which is the hand model's figure. It took
   49 minutes against 19, and lock_high would take about 90, which the CI time cannot
   hold for the 13 lock transients of a whole run. The whole run therefore still uses the
   fast setting, reads 0.198% at tt, and lists the row as pending until clean integration
   fits the CI time.

No cheaper setting for the mismatch samples
   The three tt seeds of each range feed only the 32-cycle frequency rows, so they may
   run at a setting cheaper than the corners' if a clean run shows it within 20 ppm. None
   was found (signoff sim at tt and ff_hot, schematic of commit 6588f8b, six at a time on
   the 8 cores). Trapezoidal steps at reltol 5e-3 with ``xtrtol`` 3 or 7 stopped with
   "Timestep too small" at 0.83 to 2.0 us in all five runs tried (lock_low at tt and
   ff_hot, lock_high and idd at tt). Gear at reltol 1e-3 with xtrtol 7 took 1.4 times the
   fast setting's time points (186,589 against 129,814 for lock_low at ff_hot) and 44 to
   89 minutes a run. The fast setting (trapezoidal, reltol 5e-3, trtol 1) stays the
   cheapest stable one at about 31 points a VCO cycle, so the seeds run at it like the
   corners.

The fast setting's frequency readings are a draw
   On the same circuit (commit 6588f8b, schematic, signoff sim), lock_low at ff_hot read
   443 ppm over cycles 97 to 128 and 0.185% in the 8-cycle row at the fast setting,
   14 ppm and 0.083% at gear 1e-3 with xtrtol 7 (44 minutes), and lock_high at tt read
   16 ppm and 0.083% at the fast setting against 5.4 ppm and 0.039% at gear 1e-3 with
   xtrtol 7 (89 minutes). The fast setting's charge errors on the switched nodes wander
   the locked loop by 0.1 to 0.4% in 1-us windows, so its 32-cycle readings scatter by
   about 160 ppm rms over the sixteen lock runs read so far (2 to 443 ppm), and a row
   met in one run can miss in the next with no change to the loop. The clean setting
   does not fit the CI time (note "Lock deck integration chosen against a reference").

   Damping the trapezoidal steps (``xmu`` 0.45 and 0.40 instead of 0.5, same reltol and
   cost) moved the draws without a direction: lock_low read 190 and 50 ppm at ss_cold,
   313 and 140 ppm at ff_hot, and 11 ppm at tt with 0.45 (signoff sim of commit 1f3f8c7,
   schematic), against 271, 68 and 17 ppm at the fast setting, so the setting is not
   changed. A clean lock_low run at ff_hot on the earlier filter had not finished after
   150 minutes and was stopped.

   Splitting the tolerance between Newton and the step control did not help either. With
   the logic's bridge thresholds at 0.4 and 0.6 of the supply (signoff sim of lock_low at
   tt, schematic of commit eb2a8d8), the fast setting (trapezoidal, reltol 5e-3, trtol 1)
   read 0.156% and 231 ppm in 31 minutes; reltol 1e-3 with xtrtol 5, the same step
   tolerance with Newton five times tighter, read 0.269% and 59 ppm in 32 minutes; reltol
   2.5e-3 with xtrtol 2 read 0.225% and 27 ppm in 31 minutes. The rms of 8-us windows
   from 20 us on was 179, 134 and 46 ppm. One run each cannot separate these from the
   draw, and none reads the 8-cycle row near the reference, so the setting stays.

The whole run did not finish in the CI time
   The submitted commit 6588f8b ran out of CI's 120 minutes inside ``signoff run
   signoff/fracn.toml``. In its clean-clone rehearsal (commit 156e527) the first eight
   jobs, taken in the order of the limits' rows, were five lock_low and three lock_high
   runs; the three lock_high seeds waited for the lock_low runs (31 minutes each) and
   then took 53 minutes each, one lock_low seed stopped at 16.1 us with "Timestep too
   small" and repeated at the gear fallback, and the supply-current run, whose row comes
   after the pump and band rows, started only after those. A 3-us piece of lock_high at
   tt took 239 s on the circuit of 7cd1b92 and 253 s on this one with the same 119,000
   Newton iterations (90% of it device loading, 4.7 iterations a time point, 31% of the
   points rejected), and 247 s with only two other simulations running, so the runs are
   long because of their own work, not the machine's load; looser abstol and vntol cut
   the iterations by 5%. Fix: the supply-current bench reads cycles 57 to 64 (16.3 us
   run; the output was within 0.03% of 240 MHz there and from cycle 53 on in a run of
   commit 1f3f8c7), and ``make test`` runs the drawn blocks' three short configurations
   beside the whole run. The lock transients themselves are not cheaper.

Two met rows missed in a whole run
   The whole run of .ci/run on a clean clone (commit 5c61de4, fast setting) read
   lock_high at tt at 0.157% against the 0.1% row, which the rehearsal of commit 39aa764
   had met at 0.062%, and freq_low at ff_hot at 485 ppm against 300 ppm (68 ppm in that
   rehearsal), so the run ended SIGNOFF FAIL. The same run read the three tt mismatch
   samples of lock_high at 0.202, 0.105 and 0.060%, and a signoff sim of commit ec660b4
   read lock_low at ff_hot at 172 ppm, so at the fast setting both figures are draws from
   spreads that straddle their rows. At ff_hot the low range starts 0.21 V above lock
   from the replica preset (0.837 V at release, 0.626 V settled) and is still settling in
   cycles 97 to 128, which is FC4. Between the rehearsal and this run the follower got
   its bus driver, the PFD's reset path was resized, the loop took the merged extraction
   of the PFD, pump and follower, and the logic's input bridge got its two thresholds;
   Two signoff sims of commit 5c61de4 with one change each, at the fast setting: with the
   bridge back at one threshold at half supply, lock_high at tt read 0.0665% and 94 ppm
   and lock_low at ff_hot 0.182% and 226 ppm; with the PFD, pump and follower back on
   their schematics, 0.0966% and 102 ppm, and 0.187% and 173 ppm. Both changes took
   lock_high at tt under 0.1% and freq_low at ff_hot under 300 ppm, but by amounts like
   the spread of the seeds, so neither is
   shown to be the cause. Not fixed: the rows
   need lock transients at a setting whose own noise is well under the rows (the clean
   setting), and a preset that lands near lock at every corner.

Lock deck integration chosen again on the current circuit
   The fast setting's draws failed two met rows (note above), so the lock decks' setting
   was chosen again on lock_low at tt against the reference (signoff sim of the circuit
   of commit 5c61de4 with the merged extraction, six lock runs side by side on the 8
   cores):

   ======================  ==========  ==========  =========  ==========  ===========
   Setting                 8-cycle     settled     32-cycle   time        wall time
                           error       vctrl       error      points
   ======================  ==========  ==========  =========  ==========  ===========
   gear 2e-4, xtrtol 7     0.0794%     570.12 mV   13.8 ppm   465,380     67 min
   (reference)
   trap 1e-3, trtol 1      0.0669%     570.00 mV   40.7 ppm   351,252     52 min
   trap 2e-3, trtol 1      0.0864%     573.14 mV   72.6 ppm   248,607     44 min
   ======================  ==========  ==========  =========  ==========  ===========

   Over the 27 windows from 24 us the trap 1e-3 run follows the reference within 79 ppm
   rms (133 ppm at most), and the 2e-3 run within 286 ppm rms (590 ppm at most), so
   neither meets the 50 ppm criterion on the worst window, and the 2e-3 run also misses
   the 1 mV one. The same 2e-3 setting read lock_high at tt at 0.0317% and 39.8 ppm in
   71.5 minutes (451,373 points), against 0.06 to 0.20% for the fast setting in nine
   runs, and lock_low at ff_hot at 0.0561% and 146 ppm, locked at 20.75 us. A gear
   2e-3 run and two runs at trap 3e-3 were stopped unfinished for time.

   First fix: the whole run took trapezoidal steps at reltol 2e-3 for every lock_low run
   (corners and mismatch samples) and for lock_high at tt, and 5e-3 for the other
   lock_high runs and the supply current (commit b57a1d2). Its clean-clone run of
   .ci/run did not fit the CI time: the eight lock runs that start first took 60 minutes
   or more each with eight simulations on the 8 cores (lock_low 49 to 54 minutes with
   five), so the four that follow them (a lock_low sample and the three lock_high
   samples) would have ended about 125 minutes in. A second split took 2e-3 only for each
   range's run at tt (commit dfe5120), but its lock_low run at ff_hot read 0.212% and
   356 ppm at 5e-3 (signoff sim, 52 minutes with twelve simulations on the machine),
   against 0.106% and 7.5 ppm at 2e-3, so freq_low missed there; lock_low at ss_cold read
   0.082% and 19.4 ppm, and the three low-range samples 285.9, 12.0 and 56.9 ppm (8-cycle
   0.24, 0.26 and 0.17%), all at 5e-3. Fix: the low range's
   three corner runs and the high range's run at tt take 2e-3, and the six mismatch
   samples, lock_high at ss_cold and ff_hot and the supply-current run take 5e-3. By the
   per-run times above this whole run needs about 95 to 100 minutes; it was not run
   whole in the session. The samples' 32-cycle readings remain draws from the fast
   setting's spread, and the seeds' setting is not shown within 20 ppm of a clean run,
   which the reference would need 135 minutes for in the high range.

   With the corner-tracking preset replica (note "Preset replica that tracks the
   corners") and reltol 2e-3 at all three corners, lock_low read 0.0818%, 0.122% and 0.106% in the 8-cycle
   row and 29.8, 65.7 and 7.5 ppm in the 32-cycle row at tt, ss_cold and ff_hot, with
   the preset 40, -8 and 5 mV from the settled vctrl (signoff sim of commit f0990dd,
   54, 51 and 49 minutes with eight simulations on the machine). freq_low at ff_hot, which
   read 146 to 485 ppm while the loop started 0.21 V above lock, now reads 7.5 ppm.
   lock_low_typical is met at tt; the 8-cycle row at ss_cold and ff_hot stays open. The
   supply-current run read 443.1 uA with the output 0.035% from 240 MHz (24 minutes).

The whole run at the two-setting split took 112 minutes
   The clean-clone run of .ci/run of commit 0a452f0 (reltol 2e-3 for the low range's
   three corner runs and lock_high at tt, 5e-3 for the rest) took 6,866 s in all, 6,738 s
   of them in ``signoff run signoff/fracn.toml``, against CI's 120 minutes. It met
   lock_low at tt, ss_cold and ff_hot, so the run failed only on the pending row that no
   longer covered a miss. A signoff sim of the same commit read lock_high at tt at 2e-3
   at 0.0400% and 55.7 ppm in 104 minutes with one to six other simulations on the
   machine, so that one run fills most of the CI time by itself; lock_low at ss_cold read
   0.0711% and 23.3 ppm in 54 minutes. The second of these differs from the 0.122% and
   65.7 ppm recorded for commit f0990dd above, whose circuit and setting are the same;
   the cause of that difference was not found.

   A first fix ran each lock transient at 5e-3 to 20 us and at 2e-3 from there, 4 us
   before the first window that a row reads (ngspice applies an option given while a run
   is paused only to a run started by ``run`` from the deck's ``.tran``). It took 40 to
   42 minutes against 54, but lock_low read 0.172% and 487 ppm at ss_cold and 0.233% and
   769 ppm at ff_hot, with the lock time moved from 14.5 to 26 us (signoff sim, schematic
   with the merged extraction). The ring's numerical frequency at a given vctrl moves
   with the setting, so the switch is a frequency step that the loop must acquire again
   through its 3 us zero. Not kept.

   A second fix took reltol 3e-3 for lock_low at ss_cold and ff_hot and for lock_high at
   tt. lock_low at ff_hot took 54 minutes, as long as at 2e-3, and read 0.0936% and
   87.5 ppm, and at ss_cold it took 57 minutes and read 0.126% and 208 ppm, locked only
   at 29.25 us, against 0.0711% and 23.3 ppm at 2e-3 (signoff sims of the same circuit),
   so it was not kept either; the lock_high run at 3e-3 was stopped unfinished. Not fixed: the
   split stays, and lock_high at tt at 2e-3 sets the whole run's length near 110 minutes.
   A run that stops with "Timestep too small" is repeated first at 0.8 times its reltol
   and only then at the gear fallback, which takes 1.4 times the points and would take a
   lock_high run past the CI time by itself.

Lock figures moved with the order of the extracted netlist
   In the clean-clone run of .ci/run of commit 063ecec, whose circuit and lock settings
   are those of commit 0a452f0, lock_low at tt read 0.1089% at 2e-3 (0.0818% in the
   signoff sim of f0990dd), so lock_low_typical missed, and the second low-range
   mismatch sample read 381.7 ppm at 5e-3, so freq_low_mismatch missed; the first read
   37.5 ppm and the third 122.8 ppm. Run again on its own from that run's deck, the
   second sample read 381.668 ppm once more, so one deck gives one figure, and from the
   same deck at 2e-3 it read 10.5 ppm, with 0.112% in the 8-cycle row and lock at 25 us,
   so its miss comes from the 5e-3 setting. lock_low
   read 0.0861% and 0.0724% at ss_cold and ff_hot (0.0711% and 0.106% in the sims
   above), lock_high at tt 0.0408% and 27.1 ppm in 107 minutes at 2e-3, lock_high at
   ss_cold and ff_hot 1.47% and 0.210%, and the high-range samples 181.3, 44.6 and
   204.1 ppm. The run ended SIGNOFF FAIL on lock_low_typical, lock_low and
   freq_low_mismatch, every other miss being pending, after 124 minutes in
   ``signoff run`` with two more simulations on the machine for its second hour. The
   decks of that run and of the sims differ only in the order of the capacitors of the
   drawn blocks: Magic lists devices and capacitors in an order that changes from one
   build to the next (the values are the same), and a long lock transient at these
   settings ends elsewhere when its matrix is ordered otherwise. So the 8-cycle figures
   at 2e-3 scatter by at least 0.03% between builds, and lock_low_typical and lock_low
   at tt sit on that spread. The sample that read 381.7 ppm took trim code 2, where
   the others took 3, with 412.5 MHz/V and a crossover of 170.9 kHz, and locked only at
   29.75 us. Fix of the order: layout/fingers.py writes devices, fingers and capacitors
   in a sorted order, so two builds give the same netlist (checked on two builds in a
   row), and a test checks that the written netlist does not depend on the order of
   Magic's. Not fixed: the rows at tt need a setting whose own scatter is well under
   their margins, which the CI time does not hold at the present cost of a lock
   transient.

lock_high at ff_hot read at the fast setting
   lock_high at ff_hot read 0.171% and 0.210% in the 8-cycle row and 93.8 and 312.9 ppm in
   the 32-cycle row in two whole runs at reltol 5e-3, so both rows stayed pending there.
   At reltol 2e-3 the same corner read 0.0484% and 9.1 ppm, locked at 12 us, with a
   crossover of 134.7 kHz and the preset 7.6% above the target, and took 70 minutes with
   four or five other simulations on the machine (signoff sim of the circuit of commit
   f7d985c with this setting, schematic with the merged extraction), no longer than the
   74 to 76 minutes that the 5e-3 runs took in the clean-clone run of 063ecec. Fix: the
   whole run takes 2e-3 for lock_high at ff_hot as well, and only lock_high at ss_cold,
   where the band is not reached, stays at 5e-3 among the corner runs.

The phase-margin bench stopped on the uncovered high band
   At ss_cold no trim code covers the high band (band_high), and the first cut of the pm
   bench stopped on the 232 MHz point, which lies above code 3's curve, so the low band's
   50.33 degrees were lost with it and both rows read as not measured there (signoff sim
   of commit 2edcfe3). Fix: a band whose best code has a negative trim margin prints no
   margin, and the other band keeps its figure. pm_low then read 49.73, 50.33 and 50.42
   degrees at tt, ss_cold and ff_hot in the whole run of commit 7990e05.

The clean setting does not fit the CI time
   The reference setting (gear, reltol 2e-4, ``xtrtol=7``) read lock_low at tt in 67
   minutes (note "Lock deck integration chosen again on the current circuit"), and
   lock_high runs twice the VCO cycles, so one lock_high run at that setting takes about
   134 minutes, past CI's 120 by itself. Every cheaper setting tried missed the 50 ppm and
   1 mV agreement with it: gear at 2e-3, gear at 5e-4 and 1e-3 with ``xtrtol=7``, and
   trapezoidal steps at 1e-3 and 2e-3. A 0.3-us piece of the lock deck at tt (hand run of
   the deck of the clean-clone run of 063ecec) holds 166 PSP transistors and 19 rppd
   resistors as compiled devices in 791 equations, and took 1.2 ms a Newton iteration,
   87% of it in device loading. The time of a run is therefore the number of devices
   times the iterations, and the iterations follow from the ring's edges (about 60 time
   points a VCO cycle at trtol 1). The reference would fit only with about 1.4 times
   fewer device evaluations, about 50 fewer transistors in the loop, which no block can
   give without a redesign. Not fixed: the whole run keeps the split of trapezoidal
   steps at 2e-3 and 5e-3, which met lock_low_typical and lock_high_typical in the CI run
   of commit f7d985c (its figures were not kept) but is not a clean setting.

Loop gain set by the filter
   With the planned filter the lock benches read a crossover of 230 kHz in the low range at
   tt (g = 1.48), against the 0.7 to 1.2 window (design review FC3). R1 went from 4.8 to
   3.84 kohm and C1 from 625 to 777 pF, which keeps the zero at 53 kHz and scales the
   gain by 0.8. The lock benches then read (fast setting, signoff sim of commit 1f3f8c7,
   schematic):

   ===================  ===========  ==========  =========  ========================
   Run                  crossover    8-cycle     32-cycle   note
   ===================  ===========  ==========  =========  ========================
   lock_low, tt         184.2 kHz    0.175%      16.9 ppm   fast run stopped at
                                                            29.8 us, gear fallback
   lock_low, ss_cold    141.1 kHz    0.181%      271 ppm
   lock_low, ff_hot     115.9 kHz    0.121%      68 ppm
   lock_high, tt        164.7 kHz    0.062%      116 ppm
   ===================  ===========  ==========  =========  ========================

   The supply-current run read 435.4 uA with the output 0.023% from 240 MHz over cycles 65
   to 72. The preset settles slower into the larger C1: 6.1, 15.8 and 5.0 mV at tt,
   ss_cold and ff_hot against 4.6, 14.1 and 5.9 mV before (preset bench, signoff sim),
   and the preset follower keeps 89.5 degrees or more. The 8-cycle row at the fast
   setting is not moved, as with the earlier R1 of 3.2 kohm (note "lock_low misses 0.1%
   at tt"), because the fast setting's own noise decides it.

Band runs cut by their time-out
   In the rehearsal of commit 39aa764 every band run stopped: five at the bench's
   10-minute time-out (a whole band run at the reference-matched curve setting takes
   about 11 minutes), and the one at ss_cold, -40 C after 4 minutes, because the 50 ns
   window of a level above 0.5 V held only two edges: there the low band's 60 MHz bottom
   sits above 0.5 V at code 3. Fix: 30 minutes for the band bench, and windows of 100 ns
   from 0.5 to 0.9 V and 50 ns above, with a test of a 40 MHz level at 0.62 V that the
   old window fails.

A start voltage that read below zero
   vco_start printed -5.4e-7 V at -40 C, because the ring already runs on its floor
   current before the ramp starts and the vctrl node settles a few hundred nanovolts
   either side of zero. Fix: the bench reads the ramp source's own level at the first
   full-swing cycle, which is exactly zero before the ramp starts.

Lock at the band bottoms
   The lock row names both ranges and the mid fractional word, so it binds at every
   integer word, and the lock benches read it only at n_int 29 and 59 (118 and 238 MHz).
   The lock benches ``lock_low_bottom`` and ``lock_high_bottom`` of
   ``benches/bottoms.toml`` (``make bottoms``) lock at n_int 15 and 30 with frac 32768
   (62 and 122 MHz). At the whole run's setting (trapezoidal steps, reltol 2e-3) on the
   circuit of commit 671505a (signoff sim, schematic with the PFD, pump and idle follower
   from their extraction), the band search's codes read (at ss_cold code 3 misses the
   high band's top, band_high, but covers 122 MHz):

   ============================  ==========  =========  ===========  ==========  ===============
   Run                           8-cycle     32-cycle   crossover    Kvco        preset
   ============================  ==========  =========  ===========  ==========  ===============
   lock_low_bottom, tt, code 3   0.358%      160.8 ppm  309.9 kHz    393 MHz/V   +118% of target
   lock_low_bottom, ss_cold, 3   0.235%      43.2 ppm   260.9 kHz    331 MHz/V   +87% of target
   lock_low_bottom, ff_hot, 0    0.200%      42.1 ppm   181.0 kHz    230 MHz/V   +93% of target
   lock_high_bottom, tt, code 3  0.1009%     39.4 ppm   298.5 kHz    745 MHz/V   +122% of target
   lock_high_bottom, ss_cold, 3  0.118%      34.1 ppm   245.0 kHz    611 MHz/V   +84% of target
   lock_high_bottom, ff_hot, 1   0.0788%     5.5 ppm    224.5 kHz    560 MHz/V   +110% of target
   ============================  ==========  =========  ===========  ==========  ===============

   Cause, as far as it was found: N at a band bottom is half that at the top and the
   VCO gain at the chosen code hardly changes (the curve of code 3 in the low range,
   vco_curve at tt, reads 31.4, 47.7, 66.7, 87.5, 109.2 and 131.4 MHz from 0.35 to 0.60 V,
   about 390 MHz/V at 62 MHz against 445 at 118 MHz), so Icp R1 Kvco/N and the crossover
   are about 1.7 times those at the top, and each VCO cycle of the modulator's phase
   error is twice as long a share of the 2 us window. The low range's error swings
   between -0.36% and +0.21% from 24 to 32 us while the loop's 32-cycle mean stays
   within 161 ppm, so it is a floor in steady operation, not the tail of acquisition
   from the preset (which is aimed at the band top and starts the loop 118% above a
   bottom target; the windows are within 0.33% from 14 us on). At ff_hot code 0 gives
   the low bottom a crossover of 181 kHz, that of the low top at tt (184.2 kHz, 0.0956%
   in the whole run of 7990e05), and it still reads 0.200%: at a given crossover the
   bottom's error is about twice the top's, as the longer VCO cycle would give.

   An exploratory per-reference-cycle linear loop in Python (bit-exact modulator, impulse
   pump charge, exact filter; not committed) gave medians over 27-window blocks of the
   worst 8-cycle error of 1,320 ppm at the low bottom against 320 ppm at the top, 820 ppm
   with R1 at 0.8 times and C1, C2 and R3 at 1.5 times, and 454 ppm only with a V2I of
   square-law shape (Kvco rising as the root of f) together with R1 at 0.65 times. The
   transistor runs read about 1.7 times that model. A square-law V2I with the present
   gain at the band top needs an overdrive of about 0.53 V there (2f/Kvco at 118 MHz and
   445 MHz/V), which with the input device's threshold puts the top near 0.9 V, above
   the 0.35 to 0.75 V control range (estimate, not simulated), so it was not drawn.

   Three filters were tried on lock_low_bottom at tt, same setting and code 3, each
   keeping the zero R1 C1 near 53 kHz (runs on copies of the circuit, not kept):

   ====  =========================================================  ========  =========  =========
   Try   Filter                                                     8-cycle   32-cycle   crossover
   ====  =========================================================  ========  =========  =========
   1     R1 2.5 kohm (0.65x), C1 1,166 pF, C2 23.4 pF, R3 123 kohm  0.290%    164 ppm    202 kHz
   2     R1 3.07 kohm (0.8x), C1 1,166 pF, C2 23.4 pF, R3 123 kohm  0.192%    6.7 ppm    248 kHz
   3     R1 1.92 kohm (0.5x), C1 1,554 pF, C2 31.2 pF, R3 164 kohm  0.266%    185 ppm    155 kHz
   ====  =========================================================  ========  =========  =========

   The floor fell by at most half while the crossover fell by up to half, not as the
   linear model predicts, and the slower loops of tries 1 and 3 were still acquiring at
   16 to 20 us (-0.5% and -3.8% at 16 us). No try met 0.1%, each moves the top crossovers
   further below fref/15 than they are, and a 0.5 times R1 doubles C1's 0.52 mm^2, so
   none was kept. Not fixed: the miss stands in the pending list (part
   ``lock_band_bottoms``) with the figures above, and the datasheet says that the band
   bottoms fail the row. What was not tried: a V2I whose gain falls toward the bottom of
   each band within the present control range, and a search of why the transistor floor
   hardly follows the loop's bandwidth. The bottom benches are not in the whole run,
   whose last clean-clone run took 117.6 of CI's 120 minutes on the slower machine class,
   and six more lock transients do not fit.

Logic flow
----------

Clock nets timed without their wires
   The flow's SPEF escapes the brackets of names built from pins_in[23], and OpenSTA
   found 123 clock-tree instances and nets of that file missing from the routed
   database, so it timed those nets with no wire delay and read 0.071 ns of hold slack
   at the fast corner. Fix: the flow bench reads a copy of the SPEF with the brackets
   unescaped, and fails on any name that it cannot find. Hold slack then read 0.035 ns
   (``make flow`` and the flow bench by hand, commit 23a7d2c).

Layout
------

Dummies placed at the origin
   The first extraction of the drawn pump (signoff extract of the cp configuration) found
   10 NMOS and 6 PMOS where 8 and 4 were drawn in place: making a new unit size in Magic
   moved the box, so the first dummy of each row landed at the origin on top of the other
   rows. Fix: the script makes the unit before it places the box.

A cell listed without a layout
   The first signoff run of the cp configuration listed the bias block as a cell with no
   layout, and the row failed as judged on the schematic. Fix: the UP-current deck
   includes the bias block as stimulus, and the configuration lists the pump alone.


Every finger a device in the loop
   Magic's extraction lists each finger as its own device: 86, 48 and 44 devices for the
   pump, PFD and idle follower against 12, 38 and 17 in their schematics, about 111 more
   devices at every time point of every lock transient. Magic's own ``ext2spice merge``
   keeps the first finger's junction areas times M, 4.6% too much on the pump. Fix:
   layout/fingers.py merges parallel fingers (same model, width, length, gate and bulk,
   drain and source in either order) into m copies, totals the junction areas on each
   net and shares them out, drops shorted dummies and folds nets reached only by
   capacitors into their neighbours (one such net had made the PFD's operating point
   singular). Merging into ng fingers of one device instead moved the PFD reset delay by
   -1.3 to -1.7%, because the kit divides the fringe capacitance by ng; with m copies it
   stays within 0.1% of Magic's finger netlist. The block configurations read the same
   UP current (19.9997, 19.9833 and 20.0413 uA) and follower margin (77.88, 86.42 and
   67.16 degrees) from both netlists at tt, ss_cold and ff_hot, and the pump's mismatch
   spread over 60 samples at tt is within 3% of the schematic's (signoff run and signoff
   sim of commit e6f6bf1).

The drawn PFD's reset delay
   Extracted, the PFD's reset delay reads 336.7 / 385.4 ps at tt, 475.1 / 514.0 ps at
   ss_cold and 261.6 / 289.7 ps at ff_hot (-40 / 125 C), against 328.1 / 362.9, 455.0 /
   491.2 and 257.9 / 284.2 ps on the schematic (signoff sim of the pfd bench, commit
   e6f6bf1), and its skew grows to 26.6 ps at ss_cold, 125 C. The drawing carries 117 fF
   of wiring against the schematic's 22 fF of estimates, and the reset RC does not offset
   that delay. The span, 262 to 514 ps, is wider than the 250 to 500 ps window. After rst
   the gates took 82 ps (ff_hot, -40 C) to 199 ps (ss_cold, 125 C), about twice the
   spread of the RC part, and the RC itself moves about 22% with the resistor and
   capacitor corners. A shorter resistor widened the spread (469.5 / 226.7 ps at ss_cold,
   125 C and ff_hot, -40 C). Fix: faster gates on the reset path (xmp_rx 4 um, xmn_rd,
   xmn_rn, xmn_ua and xmn_da 8 um, xmp_ub and xmp_db 18 um, the outputs 8 / 5 um, the
   reset pair 6 um) and a 9.4 kohm delay resistor, so the RC carries about 70% of the
   delay at tt. Extracted, it reads 334.5 / 364.8 ps at tt, 437.0 / 477.1 ps at ss_cold
   and 269.4 / 281.3 ps at ff_hot with 19.7 ps of skew or less, and 304.9 to 421.2 ps on
   the schematic at the ten crossed corners (signoff sim, commit 1d811b2). The schematic
   now takes the drawn fingers' junction areas and wire estimates that follow the
   extraction within 7 ps; estimates that counted the coupling between nets that switch
   together as load to ground had read 26 ps high.
