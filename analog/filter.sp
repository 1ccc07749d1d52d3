* filter: passive third-order loop filter with the power-up preset driver
.subckt filter vpump vctrl vpre rst_n ib_pre vdda vssa

* loop filter
xnet vpump vctrl c1top vssa loopfilter

* preset reference rail, cut off while rst_n is high
xpen pen rst_n vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; full gate drive, small drop at 30 uA
xpoff pen rst_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; holds the cut-off rail low after release, so no node of the preset floats
cw_pen pen vssa 10f ; estimate

* the follower copies the V2I replica's vpre onto C1 and vpump
xbuf vpre c1top c1top vpump rst_n ib_pre pen vdda vssa presetbuf
.ends filter

.subckt loopfilter vpump vctrl c1top vssa
xr1 vpump c1top vssa rppd w=2u l=29.4u ; R1 3.84 kohm: 0.8 of the planned 4.8 kohm, which brings the loop gain at both lock targets into 0.7 to 1.2 at tt, ss_cold and ff_hot; wide for low contact share
xc1 c1top vssa cap_cmim w=75u l=75u m=92 ; C1 777 pF, 0.52 mm^2, 1.25 times the planned 625 pF so the zero R1 C1 stays at 53 kHz; no matching needed
xc2 vpump vssa cap_cmim w=75u l=69u m=2 ; C2 15.6 pF
xr3 vpump vctrl vssa rppd w=0.5u l=159.4u ; R3 82 kohm
xc3 vctrl vssa cap_cmim w=24.7u l=24.7u ; C3 0.92 pF, the V2I gate and wiring make up 1.0 pF
cw_c1top c1top vssa 20f ; estimate, C1 array feed
.ends loopfilter

* Follower around the C1 switch. vfb is C1's top plate, apart from the loop-break bench.
.subckt presetbuf vin vfb c1top vpump rst_n ib_pre pen vdda vssa

* tail reference
xpd ib_pre ib_pre pen vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes the 10 uA reference
xpc nref ib_pre pen vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; 20 uA into the tail reference
xnref nref nref vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; tail reference diode
cw_nref nref vssa 5f ; estimate

* input stage
xtail tail nref vssa vssa sg13_lv_nmos w=60u l=1u ng=6 as=18p ad=18p ps=121u pd=121u ; 0.6 mA, which keeps the pole at drv well above the loop's unity gain
xin1 mir vfb tail vssa sg13_lv_nmos w=120u l=1u ng=12 as=36p ad=36p ps=241u pd=241u ; feedback on the diode side, because the driver inverts
xin2 drv vin tail vssa sg13_lv_nmos w=120u l=1u ng=12 as=36p ad=36p ps=241u pd=241u ; wide for a low tail, which keeps xin2 out of triode while drv swings down to drive the bus
xld1 mir mir vdda vdda sg13_lv_pmos w=200u l=1u ng=20 as=60p ad=60p ps=401u pd=401u ; wide, so the diode leaves xin1 in saturation at 1.08 V and -40 C
xld2 drv mir vdda vdda sg13_lv_pmos w=200u l=1u ng=20 as=60p ad=60p ps=401u pd=401u
cw_tail tail vssa 5f ; estimate
cw_mir mir vssa 5f ; estimate
cw_drv drv vssa 5f ; estimate

* bus driver
xdrv pbus drv vdda vdda sg13_lv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=161u pd=161u ; sources about 0.7 mA into C1 at ss, -40 C, and has the same current density as xld2, so drv settles at the mirror's own voltage and the input stage has no systematic offset
xsink pbus nref vssa vssa sg13_lv_nmos w=12u l=1u ng=4 as=3.6p ad=3.6p ps=25u pd=25u ; 120 uA, 6 times the reference, also pulls the bus back after an overshoot
cw_pbus pbus vssa 10f ; estimate

* preset switches, PMOS because an NMOS has too little drive at the preset level
xsw1 c1top rst_n pbus vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=6p ad=6p ps=41u pd=41u ; under 1 kohm at ss, -40 C, 1.08 V
xsw2 vpump rst_n pbus vdda sg13_lv_pmos w=10u l=0.13u ng=2 as=3p ad=3p ps=21u pd=21u ; under 1 kohm at ss, -40 C, 1.08 V
.ends presetbuf
