* vco: five-stage current-starved ring
.subckt vco ivco ring vdda vssa

* top bias and shared bottom sink
xpd ivco ivco vdda vdda sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; diode for the V2I current, 1 um long for mirror accuracy
xpc nb ivco vdda vdda sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; copy into the sink diode
xnd nb nb vssa vssa sg13_lv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; sink diode
xns tail nb vssa vssa sg13_lv_nmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u ; shared sink at twice the stage current, which also carries the crowbar current of the stage in transition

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
xpi out in top vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; switch, wide enough to leave the edge to the starving source
xni out in tail vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; switch
xcl out vssa cap_cmim w=3.2u l=3.2u ; node load sets Hz per amp
cw_out out vssa 2f ; estimate, stage-to-stage wiring
.ends vcostage
