* v2i: degenerated control-voltage to current converter with range, trim, floor, limit and preset replica
.subckt v2i vctrl range trim1 trim0 ivco vpre ib_v2i vdda vssa

* input
xm1 d1 vctrl s1 vssa sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; long channel, gate about 0.2 pF on vctrl
xrs s1 vssa vssa rppd w=0.5u l=100u ; Rs, about 52 kohm, tracks the loop filter R1
cw_s1 s1 vssa 3f ; estimate

* input diode, split for range
xp0a d1 d1 vdda vdda sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; unit of the trim mirror
xp0b d0b d1 vdda vdda sg13_lv_pmos w=2.74u l=2u ng=1 as=0.82p ad=0.82p ps=6.1u pd=6.1u ; 1.37 units, dropped in the high range
xsr d1 range d0b vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; on while range is low
cw_d1 d1 vssa 5f ; estimate

* trim copies into the sum node
xp1 sum d1 vdda vdda sg13_lv_pmos w=4.27u l=2u ng=1 as=1.28p ad=1.28p ps=9.1u pd=9.1u ; code 0 ratio
xp2 d2 d1 vdda vdda sg13_lv_pmos w=1.49u l=2u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; adds 0.35 of code 0
xs2 d2 trim0 sum vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; passes at the low sum level
xp3 d3 d1 vdda vdda sg13_lv_pmos w=3.2u l=2u ng=1 as=0.96p ad=0.96p ps=7u pd=7u ; adds 0.75 of code 0
xs3 d3 trim1 sum vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; passes at the low sum level
cw_sum sum vssa 5f ; estimate

* floor and limit on the sum node
xpf sum vssa vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; about 0.5 uA, keeps the ring alive at vctrl = 0
xpk vssa vssa sum sum sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; clamps the sum node a PMOS threshold above ground

* output mirror
xnd sum sum vssa vssa sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=21u pd=21u ; wide so the sum node sits low
xno ivco sum vssa vssa sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=41u pd=41u ; twice the sum current
cw_ivco ivco vssa 10f ; estimate, route to the ring

* preset replica, the input device scaled by the trim code at the band-top current
xpb ib_v2i ib_v2i vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; takes the 10 uA reference
xpr vpre ib_v2i vdda vdda sg13_lv_pmos w=2.32u l=2u ng=1 as=0.7p ad=0.7p ps=5.2u pd=5.2u ; 5.8 uA, band top at code 0
xra vpre vpre ra vssa sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; same as the input
xrra ra vssa vssa rppd w=0.5u l=100u
xrb vpre vpre rb vssa sg13_lv_nmos w=1.4u l=8u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u ; 0.35 of the input
xrrb rb rbs vssa rppd w=0.5u l=285.7u
xsb rbs trim0 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; full gate drive at the bottom
xrc vpre vpre rc vssa sg13_lv_nmos w=3u l=8u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; 0.75 of the input
xrrc rc rcs vssa rppd w=0.5u l=133.3u
xsc rcs trim1 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; full gate drive at the bottom
cw_vpre vpre vssa 5f ; estimate
.ends v2i
