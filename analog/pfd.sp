* pfd: tri-state phase-frequency detector with static edge-triggered halves
.subckt pfd ref div rst_n up upb dn dnb vdda vssa

* UP half, set by rising ref
xmp_ua1  ua1 rst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ no arming while reset is high
xmp_ua2  ua ref ua1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ arms while ref is low
xmn_ua   ua rst vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u         $ disarms on reset, strong so the RC sets the delay
xmp_ub   ub ua vdda vdda sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u         $ clears ub fast, its edge sets the output skew
xmn_ub1  ub ref un vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.4u           $ sets on the ref edge
xmn_ub2  un ua vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.4u          $ series with xmn_ub1
xmp_uo   up ub vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u          $ output inverter
xmn_uo   up ub vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u           $ output inverter, its fall ends the reset
xmn_ut   upb vdda ub vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ pass gate, matches the inverter delay for the upb crossing
xmp_ut   upb vssa ub vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ pass gate
xmp_uk   ub up vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ weak keeper, ub floats while ref is low
xmn_uk   ub up vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ weak keeper
xmp_uak  ua ub vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ weaker keeper, ua floats while ref is high
xmn_uak  ua ub vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ must lose the race to xmn_ub1 at the ref edge

* DN half, set by rising div
xmp_da1  da1 rst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ as xmp_ua1
xmp_da2  da div da1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ as xmp_ua2
xmn_da   da rst vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u         $ as xmn_ua
xmp_db   db da vdda vdda sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u         $ as xmp_ub
xmn_db1  db div dn1 vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.4u          $ as xmn_ub1
xmn_db2  dn1 da vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.4u         $ as xmn_ub2
xmp_do   dn db vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u          $ as xmp_uo
xmn_do   dn db vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u           $ as xmn_uo
xmn_dt   dnb vdda db vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xmn_ut
xmp_dt   dnb vssa db vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as xmp_ut
xmp_dk   db dn vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ as xmp_uk
xmn_dk   db dn vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ as xmn_uk
xmp_dak  da db vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ as xmp_uak
xmn_dak  da db vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.101p ad=0.101p ps=1.34u pd=1.34u        $ as xmn_uak

* both outputs set pull rstx low
xmp_r1   rstx up vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ recharges the delay node after reset
xmp_r2   rstx dn vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ recharges the delay node after reset
xmn_r1   rstx up rn vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u          $ series pair, strong against the delay resistor
xmn_r2   rn dn vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u          $ series pair

* reset delay, an RC read by an nmos threshold
* The delay node falls from vdda and rst rises once xmn_rd lets go, near VTN. A slow
* corner (high VTN, low supply) then reads the RC early and a fast one late, which
* makes up for the gate delays around the loop. Those gates spread over the corners
* about twice as far as the RC, so the reset gate, the disarm devices and the output
* inverters are sized for speed and the RC carries about 70% of the delay at tt.
xr_dly   rstx rdly vssa rppd w=0.5u l=18u b=0                                                        $ 9.4 k
xc_dly   rdly vssa cap_cmim w=4u l=4u                                                                $ 24 fF
xmp_rx   rst rstx vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ pulls rst up only while both outputs are set
xmn_rd   rst rdly rm vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u         $ holds rst low against xmp_rx until the delay node is near VTN
xmn_rn   rm rst_n vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u       $ series with xmn_rd
xmp_rn   rst rst_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ holds reset while rst_n is low

* Wire loads, estimates. They take the drawn block's capacitance to the rails, with
* less on rstx, the delay node and rst, so that the reset delay follows the extraction.
cw_ua1 ua1 vssa 1f
cw_da1 da1 vssa 1f
cw_ua ua vssa 8f
cw_da da vssa 8f
cw_ub ub vssa 14f
cw_db db vssa 14f
cw_un un vssa 2f
cw_dn1 dn1 vssa 2f
cw_rstx rstx vssa 3f
cw_rdly rdly vssa 1f
cw_rm rm vssa 2f
cw_rn rn vssa 2f
cw_rst rst vssa 5f
.ends pfd
