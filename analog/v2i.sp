* v2i: control-voltage to current converter with range, trim, limit and preset replica
.subckt v2i vctrl range trim1 trim0 ivco vpre ib_v2i vdda vssa

* The amplifier holds s1 at vctrl, so the pass current is vctrl/Rs less the offset
* current of Roff, and no threshold enters the curve. It starts at
* vdda Rs/(Rs + Roff), 0.23 V at 1.2 V, which sets each code's span near 3.

* input pair
xma o vctrl tail vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; small, so its twin adds little to the s1 pole
xmb m s1 tail vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; matches xma
xcin vctrl vssa cap_cmim w=11u l=11u ; with the gate of xma about 0.2 pF, the share of C3 that the filter counts on
xmt tail tn vssa vssa sg13_lv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 2.5 uA tail, so the loop gain holds over the window
xml m m vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; load diode on the feedback side
xmo o m vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; load copy, drives the pass gate
xcc oc vdda cap_cmim w=24u l=24u ; 0.9 pF, with the copy gates it puts the amplifier pole below the s1 pole
xrz o oc vssa rppd w=0.5u l=8u ; zero near the s1 pole
cw_tail tail vssa 3f ; estimate
cw_vctrl vctrl vssa 5f ; estimate
cw_m m vssa 3f ; estimate
cw_o o vssa 10f ; estimate, runs to every copy
cw_oc oc vssa 2f ; estimate

* pass device, split for range
xp0a s1 o vdda vdda sg13_lv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; unit of the trim mirror
xp0b d0b o vdda vdda sg13_lv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; second unit, dropped in the high range
xsrn d0b rangeb s1 vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; transmission gate, because s1 spans 0.23 to 0.75 V
xsrp d0b range s1 vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xirp rangeb range vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xirn rangeb range vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrs s1 vssa vssa rppd w=0.5u l=197u ; Rs, 100 kohm, tracks the loop filter R1
xroff vdda s1 vssa rppd w=0.5u l=823u ; Roff, 4.15 Rs, keeps f(0.35 V) of code 0 under 60 MHz at ff_hot, 125 C
cw_s1 s1 vssa 8f ; estimate
cw_d0b d0b vssa 3f ; estimate
cw_rangeb rangeb vssa 2f ; estimate

* trim copies into the sum node, steps of 1.27
xp1 sum o vdda vdda sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u ; code 0, the whole low-range pass
xp2 d2 o vdda vdda sg13_lv_pmos w=5.4u l=2u ng=2 as=1.62p ad=1.62p ps=12u pd=12u ; trim0 adds 0.27
xs2 d2 trim0 sum vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; passes at the low sum level
xp3 d3 o vdda vdda sg13_lv_pmos w=12u l=2u ng=3 as=3.6p ad=3.6p ps=26u pd=26u ; trim1 adds 0.6
xs3 d3 trim1 sum vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp4 d4 o vdda vdda sg13_lv_pmos w=3.24u l=2u ng=1 as=0.97p ad=0.97p ps=7.1u pd=7.1u ; both bits add the product 0.162, so the codes step evenly
xs4a d4 trim1 d4m vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs4b d4m trim0 sum vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
cw_d2 d2 vssa 3f ; estimate
cw_d3 d3 vssa 3f ; estimate
cw_d4 d4 vssa 3f ; estimate
cw_d4m d4m vssa 2f ; estimate
cw_sum sum vssa 8f ; estimate

* output mirror
xnd sum sum vssa vssa sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; long, so the ivco drain voltage changes the ratio little, and wide enough to leave the trim copies in saturation at 1.08 V
xno ivco sum vssa vssa sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=41u pd=41u ; twice the sum current
cw_ivco ivco vssa 10f ; estimate, route to the ring

* tail bias from the reference
xtp tn ib_v2i vdda vdda sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2.5 uA
xtn tn tn vssa vssa sg13_lv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
cw_tn tn vssa 3f ; estimate

* limit, the excess over 21 uA is mirrored back into ivco
xnx xs sum vssa vssa sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21u pd=21u ; copy of the sum current
xplim xs ib_v2i vdda vdda sg13_lv_pmos w=8.4u l=2u ng=2 as=2.5p ad=2.5p ps=18u pd=18u ; 21 uA from the reference, 42 uA at the ring
xpe xs xs vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes only the excess, off below the limit
xpe2 ivco xs vdda vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17u pd=17u ; twice the excess, cancels it at the output
cw_xs xs vssa 3f ; estimate

* preset replica, Rs and Roff at half value fed with twice the band-top pass current
* of code 0, less the share that each trim bit adds to the mirror
xpb ib_v2i ib_v2i vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes the 10 uA reference
xpr vpre ib_v2i vdda vdda sg13_lv_pmos w=1.74u l=2u ng=1 as=0.52p ad=0.52p ps=4.5u pd=4.5u ; 4.4 uA, the share left at code 3
xprb rb ib_v2i vdda vdda sg13_lv_pmos w=0.76u l=2u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u ; 1.9 uA while trim0 is low
xsb rb trim0 vpre vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xprc rc ib_v2i vdda vdda sg13_lv_pmos w=1.34u l=2u ng=1 as=0.4p ad=0.4p ps=3.3u pd=3.3u ; 3.4 uA while trim1 is low
xsc rc trim1 vpre vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrrp vpre vssa vssa rppd w=0.5u l=98.5u ; Rs/2
xroc vdda vpre vssa rppd w=0.5u l=411.5u ; Roff/2
cw_rb rb vssa 2f ; estimate
cw_rc rc vssa 2f ; estimate
cw_vpre vpre vssa 5f ; estimate
.ends v2i
