* v2i: degenerated control-voltage to current converter with range, trim, limit and preset replica
.subckt v2i vctrl range trim1 trim0 ivco vpre ib_v2i vdda vssa

* input, with a resistor offset that sets the start of conduction
xm1 d1 vctrl s1 vssa sg13_lv_nmos w=3u l=10u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; long channel, about 0.22 pF on vctrl
xrs s1 vssa vssa rppd w=0.5u l=60u ; Rs, about 31 kohm, tracks the loop filter R1
xroff vdda s1 vssa rppd w=0.5u l=800u ; about 0.08 V of offset on Rs, lifts the turn-on above the threshold spread and keeps f(0.35 V) low when hot
cw_s1 s1 vssa 5f ; estimate

* input diode, split for range
xp0a d1 d1 vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; unit of the trim mirror
xp0b d0b d1 vdda vdda sg13_lv_pmos w=2.74u l=2u ng=1 as=0.82p ad=0.82p ps=6.1u pd=6.1u ; 1.37 units, dropped in the high range
xsr d1 range d0b vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; on while range is low
cw_d1 d1 vssa 5f ; estimate

* trim copies into the sum node
xp1 sum d1 vdda vdda sg13_lv_pmos w=4.4u l=2u ng=1 as=1.32p ad=1.32p ps=9.4u pd=9.4u ; code 0 ratio
xp2 d2 d1 vdda vdda sg13_lv_pmos w=1.54u l=2u ng=1 as=0.46p ad=0.46p ps=3.7u pd=3.7u ; adds 0.35 of code 0
xs2 d2 trim0 sum vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; passes at the low sum level
xp3 d3 d1 vdda vdda sg13_lv_pmos w=3.3u l=2u ng=1 as=0.99p ad=0.99p ps=7.2u pd=7.2u ; adds 0.75 of code 0
xs3 d3 trim1 sum vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; passes at the low sum level
cw_d2 d2 vssa 3f ; estimate
cw_d3 d3 vssa 3f ; estimate
cw_sum sum vssa 5f ; estimate

* output mirror
xnd sum sum vssa vssa sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=21u pd=21u ; wide so the sum node sits low for the trim switches
xno ivco sum vssa vssa sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=41u pd=41u ; twice the sum current
cw_ivco ivco vssa 10f ; estimate, route to the ring

* limit, the excess over 21 uA is mirrored back into ivco
xnx xs sum vssa vssa sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=21u pd=21u ; copy of the sum current
xplim xs ib_v2i vdda vdda sg13_lv_pmos w=8.4u l=2u ng=2 as=2.5p ad=2.5p ps=18u pd=18u ; 21 uA from the reference, 42 uA at the ring
xpe xs xs vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes only the excess, off below the limit
xpe2 ivco xs vdda vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; twice the excess, cancels it at the output
cw_xs xs vssa 3f ; estimate

* preset replica, the input device scaled by the trim code
xpb ib_v2i ib_v2i vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes the 10 uA reference
xpr vpre ib_v2i vdda vdda sg13_lv_pmos w=3.9u l=2u ng=1 as=1.17p ad=1.17p ps=8.4u pd=8.4u ; 9.75 uA, less the corner sink below
xra vpre vpre ra vssa sg13_lv_nmos w=3u l=10u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; same as the input
xrra ra vssa vssa rppd w=0.5u l=60u ; same as Rs
xroa vdda ra vssa rppd w=0.5u l=800u ; same offset as the input
xrb vpre vpre rb vssa sg13_lv_nmos w=1.05u l=10u ng=1 as=0.32p ad=0.32p ps=2.7u pd=2.7u ; 0.35 of the input
xsb rb trim0 rbj vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; in the source, so an idle finger neither conducts nor takes offset current
xrrb rbj vssa vssa rppd w=0.5u l=171.4u ; Rs scaled by 1/0.35
xrob vdda rbj vssa rppd w=0.5u l=2286u ; offset resistor scaled with it, same offset voltage
xrc vpre vpre rc vssa sg13_lv_nmos w=2.25u l=10u ng=1 as=0.68p ad=0.68p ps=5.1u pd=5.1u ; 0.75 of the input
xsc rc trim1 rcj vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; in the source, like xsb
xrrc rcj vssa vssa rppd w=0.5u l=80u ; Rs scaled by 1/0.75
xroc vdda rcj vssa rppd w=0.5u l=1067u ; offset resistor scaled with it
cw_rb rb vssa 2f ; estimate
cw_rc rc vssa 2f ; estimate
cw_vpre vpre vssa 5f ; estimate

* corner sink on the replica
* The ring and the output mirror give more frequency per microampere where thresholds are
* low, so a share set by a diode's Vgs over Rt is taken off xpr: least at ss and cold,
* most at ff and hot.
xpt th ib_v2i vdda vdda sg13_lv_pmos w=0.59u l=2u ng=1 as=0.18p ad=0.18p ps=1.78u pd=1.78u ; 1.5 uA into the sensing diode
xnt th th vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; sensing diode, weak inversion at 1 uA or less
xrt th vssa vssa rppd w=0.5u l=237u ; Rt, about 123 kohm, takes Vgs/Rt from the diode
xrv vdda th vssa rppd w=0.5u l=1800u ; about 0.9 Mohm, a supply share that lowers the preset at high VDD
xns vpre th vssa vssa sg13_lv_nmos w=4.9u l=1u ng=1 as=1.47p ad=1.47p ps=10.4u pd=10.4u ; 2.45 times the diode, 1 um like the output mirror so it shares its drain-voltage gain
cw_th th vssa 3f ; estimate

* range step: more sink in the low range, which would otherwise land about 10% higher
xsq sq range vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; on in the low range, full gate drive at every corner
xpq th ib_v2i sq vdda sg13_lv_pmos w=0.3u l=5.2u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 0.29 uA more into the diode, 0.7 uA more sink
cw_sq sq vssa 2f ; estimate
.ends v2i
