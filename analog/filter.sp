* filter: passive third-order loop filter with a frequency-locked power-up preset
.subckt filter vpump vctrl rst_n ib_pre ref clk_div range vdda vssa

* loop filter
xnet vpump vctrl c1top vssa loopfilter

* preset references, cut off while rst_n is high
xpen pen rst_n vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; full gate drive, small drop at 35 uA
xpg vg ib_pre pen vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 5 uA into the FLL gate diode
xng vg vg vssa vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; gate of both source followers of the FLL
xpoff pen rst_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; holds the cut-off reference rail low after release, so no node of the preset floats
cw_pen pen vssa 10f ; estimate
cw_vg vg vssa 3f ; estimate

* frequency lock onto vpre, then the follower copies vpre onto C1 and vpump
xfll ref clk_div rst_n range vg pen vpre vdda vssa presetfll
xbuf vpre c1top c1top vpump rst_n ib_pre pen vdda vssa presetbuf
.ends filter

.subckt loopfilter vpump vctrl c1top vssa
xr1 vpump c1top vssa rppd w=2u l=36.8u ; R1 4.8 kohm, wide for low contact share
xc1 c1top vssa cap_cmim w=75u l=75u m=74 ; C1 625 pF, 0.42 mm^2, no matching needed
xc2 vpump vssa cap_cmim w=75u l=69u m=2 ; C2 15.6 pF
xr3 vpump vctrl vssa rppd w=0.5u l=159.4u ; R3 82 kohm
xc3 vctrl vssa cap_cmim w=24.7u l=24.7u ; C3 0.92 pF, the V2I gate and wiring make up 1.0 pF
cw_c1top c1top vssa 20f ; estimate, C1 array feed
.ends loopfilter

* Follower around the C1 switch, one stage so C1 is the dominant pole. vfb is C1's top plate,
* apart from the loop-break bench.
.subckt presetbuf vin vfb c1top vpump rst_n ib_pre pen vdda vssa

* tail reference
xpd ib_pre ib_pre pen vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes the 10 uA reference
xpc nref ib_pre pen vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; 20 uA into the tail reference
xnref nref nref vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; tail reference diode
cw_nref nref vssa 5f ; estimate

* amplifier
xtail tail nref vssa vssa sg13_lv_nmos w=120u l=1u ng=12 as=36p ad=36p ps=241u pd=241u ; 1.2 mA, 60 times the reference, slews C1 at 2 V/us so the frequency lock is not held back
xin1 mir vin tail vssa sg13_lv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=161u pd=161u ; 1 um long so the unequal drain voltages of the pair cost only a few mV
xin2 pbus vfb tail vssa sg13_lv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=161u pd=161u ; feedback from C1 itself, so the bus can rise and give the switches full drive
xld1 mir mir vdda vdda sg13_lv_pmos w=200u l=1u ng=20 as=60p ad=60p ps=401u pd=401u ; wide, so the diode leaves xin1 in saturation at 1.08 V and -40 C
xld2 pbus mir vdda vdda sg13_lv_pmos w=200u l=1u ng=20 as=60p ad=60p ps=401u pd=401u ; sources up to the full tail current
cw_tail tail vssa 5f ; estimate
cw_mir mir vssa 5f ; estimate
cw_pbus pbus vssa 10f ; estimate

* preset switches, PMOS because an NMOS has too little drive at the preset level
xsw1 c1top rst_n pbus vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=12p ad=12p ps=81u pd=81u ; wide, so it drops little of the 1.2 mA while C1 slews
xsw2 vpump rst_n pbus vdda sg13_lv_pmos w=10u l=0.13u ng=2 as=3p ad=3p ps=21u pd=21u ; under 1 kohm at ss, -40 C, 1.08 V
.ends presetbuf

* The reference and the VCO clock each switch a MIM capacitor against a source follower, the
* reference side at node a and the VCO side at node b. Both followers share one gate, so at
* equal currents a and b sit at the same voltage, and the mirrored difference integrates on
* vint until f_vco C_vco = f_ref C_ref. The capacitors put that about 7% above the lock
* targets of both ranges (118 and 238 MHz), whatever the V2I and the ring do.
.subckt presetfll ref clk rst_n range vg pen vint vdda vssa

* reference phases, never overlapping and both low out of reset
xir1 ref refb vdda vssa presetinv
xir2 refb refd vdda vssa presetinv
xnr1 refb rst_n ph2 ph1 vdda vssa presetnor3
xnr2 refd rst_n ph1 ph2 vdda vssa presetnor3
cw_ph1 ph1 vssa 2f ; estimate
cw_ph2 ph2 vssa 2f ; estimate

* two reference capacitors, one onto a in each half cycle, to halve the ripple
xsa1 ta1 ph1 a vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; settles 0.47 pF within 10 ns
xsg1 ta1 ph2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xca1 ta1 vssa cap_cmim w=16.9u l=16.9u ; 0.43 pF, half of C_ref, 7% under the ideal ratio because the switches and wiring add to C_vco
xsa2 ta2 ph2 a vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsg2 ta2 ph1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xca2 ta2 vssa cap_cmim w=16.9u l=16.9u ; the other half of C_ref
cw_ta1 ta1 vssa 2f ; estimate
cw_ta2 ta2 vssa 2f ; estimate

* VCO phases, as for the reference
xic1 clk clkb vdda vssa presetinv
xic2 clkb clkd vdda vssa presetinv
xnc1 clkb rst_n pg pt vdda vssa presetnor3
xnc2 clkd rst_n pt pg vdda vssa presetnor3
cw_pt pt vssa 1f ; estimate
cw_pg pg vssa 1f ; estimate

* VCO capacitor, one unit in the high range and two in the low range
xsb tb pt b vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; small, its channel charge is a share of C_vco
xsgb tb pg vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcb tb vssa cap_cmim w=3u l=3u ; 14 fF unit
xir range rangeb vdda vssa presetinv
xsr tb rangeb tb2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; static, joins the second unit in the low range
xcb2 tb2 vssa cap_cmim w=3u l=3u ; second unit
cw_tb tb vssa 0.5f ; estimate
cw_tb2 tb2 vssa 0.3f ; estimate

* source followers, long so the drain voltages matter little
xma da vg a vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; reference side
xmb vint vg b vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; VCO side, drain on the integrator
* The first charge of xcaf through xma is mirrored onto vint and lifts it to about 0.5 V
* before the reference starts. A larger xcaf throws vint to the rail and the VCO into its limit.
xcaf a vssa cap_cmim w=36u l=36u ; 2 pF, smooths the reference charge
xcbf b vssa cap_cmim w=18u l=18u ; 0.5 pF, far above C_vco and fast against the loop
cw_a a vssa 5f ; estimate
cw_b b vssa 3f ; estimate

* difference onto the integrator
xpa da da pen vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes the reference-side current
xpb vint da pen vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; copy against the VCO side
xci vint vssa cap_cmim w=22u l=22u ; 0.73 pF, a smaller one lets vpump run ahead of C1 and overshoot at ff_hot
cw_da da vssa 3f ; estimate
cw_vint vint vssa 5f ; estimate
.ends presetfll

.subckt presetinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends presetinv

.subckt presetnor3 a b c y vdd vss
xp1 p1 a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; three in series, wide for the 250 MHz clock
xp2 p2 b p1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xp3 y c p2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends presetnor3
