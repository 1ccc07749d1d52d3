fracn: fractional-N clock synthesizer
=====================================

fracn multiplies a 4 MHz reference into a clock of 60 to 120 MHz or 120 to 240 MHz,
set in steps of fref/65536 (61 Hz), for the switching regulators of a power-management
chip. It is a charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V). A tri-state PFD
drives a cascoded 20 uA pump into a passive third-order filter, a degenerated V-to-I
converter with range and trim steering feeds a five-stage current-starved ring, and a
multi-modulus divider (12 to 64) is steered by a dithered third-order, 8-level
sigma-delta modulator.

Every rising reference edge fires an 80 ns one-shot that sinks a copy of the pump
current for that time. The loop therefore settles with the reference leading the
divider by about the pulse, so only the UP pulse carries phase, and a mismatch between
UP and DN scales the loop gain instead of folding the modulator's noise into spurs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - Analog supply, 1.08 to 1.32 V
   * - vddd, vssd
     - supply
     - Logic supply, the same range
   * - ibias
     - bias
     - 10 uA drawn out of the pin by the chip's reference
   * - ref
     - input
     - 4 MHz reference, full swing
   * - rst_n
     - input
     - Low: logic cleared, PFD held reset, filter preset. Hold it low for 2 us after the
       supplies are up.
   * - range
     - input
     - 0 for 60 to 120 MHz, 1 for 120 to 240 MHz
   * - trim1, trim0
     - input
     - Coarse trim code of the V-to-I converter, from the band search at the chip's test
   * - n_int[5:0]
     - input
     - Integer part of the ratio, 15 to 30 (range 0) or 30 to 60 (range 1)
   * - frac[15:0]
     - input
     - Fractional part of the ratio, in units of 1/65536
   * - clk_out
     - output
     - Full-swing clock into up to 200 fF
   * - vctrl
     - output
     - Control voltage, for test only

The output runs at fref (n_int + frac/65536). The logic runs on the VCO clock and
needs its supply only, no other clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supplies vdda, vddd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 4 MHz, 200 ps edges
   * - Output load
     - 200 fF

Every figure below was read at the three corners of the sign-off: typical (tt, 1.2 V,
27 C), slow and cold (ss, 1.08 V, -40 C, high resistors and capacitors) and fast and
hot (ff, 1.32 V, 125 C, low resistors and capacitors). Not every row holds at all
three: the table marks each miss "unmet, pending", and Known limits says why.

Figures
-------

The table holds every row of the specification and the project's own rows, with the
worst reading, where it was read and every reading of the named run. The lock, band,
supply and preset rows come from transistor-level simulation of the schematic, in which
the PFD, pump and idle follower are their drawn layouts' extraction. The phase margin
comes from the loop equations with the extracted pump's current, the schematic VCO's gain
and an AC run of the filter at the same corner. The logic rows come from the RTL and from
the routed layout. Rows whose bench is not built yet read
"not measured". A row marked "unmet, pending" was measured and missed, and the
project's pending list gives the reason and the attempts made.

.. include:: datasheet_figures.rst

The lock and 32-cycle frequency rows of the low range are read at n_int 29 and frac
32768 (118 MHz), and those of the high range at n_int 59 and frac 32768 (238 MHz), the
tops of the bands. At the bottoms of the bands the lock row is not met (Known limits).

Lock from power-up
------------------

.. image:: plots/lock_low_tt.png
   :alt: Control voltage and 8-cycle frequency error of the low range's lock run at tt

The low range locking at 118 MHz from power-up at the typical corner. rst_n is released
at 2 us, the output starts above the target from the preset, and the row reads the
8-cycle windows from 24 us (dotted line) against 0.1% (red line). The plot is made by
``doc/lockplot.py`` from the lock run named in its title.

Layout
------

The PFD, charge pump and idle follower are drawn, and the rest is schematic.

.. image:: plots/layout_cp.png
   :alt: Charge pump layout

.. image:: plots/layout_pfd.png
   :alt: PFD layout

.. image:: plots/layout_idlebuf.png
   :alt: Idle follower layout

Known limits
------------

At the bottom of each band (n_int 15 and 30, frac 32768, 62 and 122 MHz) the loop
carries about 1.7 times the gain of the top, and the lock row fails there. The worst
8-cycle error from 24 us read 0.358%, 0.235% and 0.200% in the low range and 0.101%,
0.118% and 0.079% in the high range at tt, ss_cold and ff_hot, against 0.1% (signoff
sims of the benches of ``make bottoms``, circuit of commit 671505a, schematic with the
extracted PFD, pump and follower). CI does not run these benches.
The high range does not reach 238 MHz at the slow and cold corner, so the loop cannot
lock there and the high band's phase margin has no figure, and the preset lands outside
its 0 to 15% window at that corner. The spurs and the model's agreement have no bench
until the loop model is built. The lock transients run at an integration setting that fits the CI time but
does not agree with a reference solution within 50 ppm, so their 8-cycle figures carry
a numerical spread of a few hundred ppm.
