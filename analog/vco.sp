* vco: five-stage current-starved ring
.subckt vco ivco ring vdda vssa

* top bias and shared bottom sink
xpd ivco ivco vdda vdda sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; diode for the V2I current, 1 um long for mirror accuracy
xpc nb ivco vdda vdda sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; copy into the sink diode
xnd nb nb vssa vssa sg13_lv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; sink diode
xfl ivco vdda vssa vssa sg13_lv_nmos w=0.15u l=40u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; floor of a few tenths of a uA keeps the ring running at vctrl = 0
xns tail nb vssa vssa sg13_lv_nmos w=9u l=1u ng=1 as=2.7p ad=2.7p ps=19.6u pd=19.6u ; shared sink at three times the stage current, because it also carries the crowbar current of the stages in transition

* ring
xs1 ring a1 ivco tail vdda vssa vcostage
xs2 a1 a2 ivco tail vdda vssa vcostage
xs3 a2 a3 ivco tail vdda vssa vcostage
xs4 a3 a4 ivco tail vdda vssa vcostage
xs5 a4 ring ivco tail vdda vssa vcostage
cw_tail tail vssa 5f ; estimate, sink rail wiring
.ends vco

.subckt vcostage in out pgate tail vdda vssa
xps top pgate vdda vdda sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; starving source, matches the ivco diode
xpi out in top vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; switch, wide enough to leave the edge to the starving source at ss and 1.08 V
xni out in tail vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; switch
xcl out vssa cap_cmim w=2.5u l=2.5u ; 9.8 fF, brings the node to about 25 fF with the devices
cw_out out vssa 2f ; estimate, stage-to-stage wiring
.ends vcostage
