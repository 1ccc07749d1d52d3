* pfd: tri-state phase-frequency detector with static edge-triggered halves
.subckt pfd ref div rst_n up upb dn dnb vdda vssa

* UP half, set by rising ref
xmp_ua1  ua1 rst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u          $ no arming while reset is high
xmp_ua2  ua ref ua1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ arms while ref is low
xmn_ua   ua rst vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u           $ disarms on reset, sized so the gates add little delay
xmp_ub   upb ua vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=3.6p ad=3.6p ps=24.6u pd=24.6u        $ clears upb fast for the crossing match
xmn_ub1  upb ref un vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u          $ sets on the ref edge
xmn_ub2  un ua vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u           $ series with xmn_ub1
xmp_uo   up upb vdda vdda sg13_lv_pmos w=14u l=0.13u ng=3 as=4.2p ad=4.2p ps=28.6u pd=28.6u        $ output inverter, up within 30 ps of upb
xmn_uo   up upb vssa vssa sg13_lv_nmos w=7u l=0.13u ng=2 as=2.1p ad=2.1p ps=14.6u pd=14.6u          $ output inverter
xmp_uk   upb up vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ weak keeper, upb floats while ref is low
xmn_uk   upb up vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ weak keeper
xmp_uak  ua upb vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ weaker keeper, ua floats while ref is high
xmn_uak  ua upb vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ must lose the race to xmn_ub1 at the ref edge

* DN half, set by rising div
xmp_da1  da1 rst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u          $ as xmp_ua1
xmp_da2  da div da1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ as xmp_ua2
xmn_da   da rst vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u           $ as xmn_ua
xmp_db   dnb da vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=3.6p ad=3.6p ps=24.6u pd=24.6u        $ as xmp_ub
xmn_db1  dnb div dn1 vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u         $ as xmn_ub1
xmn_db2  dn1 da vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u          $ as xmn_ub2
xmp_do   dn dnb vdda vdda sg13_lv_pmos w=14u l=0.13u ng=3 as=4.2p ad=4.2p ps=28.6u pd=28.6u        $ as xmp_uo
xmn_do   dn dnb vssa vssa sg13_lv_nmos w=7u l=0.13u ng=2 as=2.1p ad=2.1p ps=14.6u pd=14.6u          $ as xmn_uo
xmp_dk   dnb dn vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ as xmp_uk
xmn_dk   dnb dn vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ as xmn_uk
xmp_dak  da dnb vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ as xmp_uak
xmn_dak  da dnb vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u       $ as xmn_uak

* reset when both are set or rst_n is low
xmp_r1   rstx rst_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u       $ holds reset while rst_n is low
xmp_r2   rp upb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u           $ series pair, both outputs set
xmp_r3   rstx dnb rp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u           $ series pair
xmn_r1   rstx rst_n rn vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u          $ releases reset
xmn_r2   rn upb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ either output clear
xmn_r3   rn dnb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ either output clear

* reset delay
xr_dly   rstx rst vssa rppd w=0.5u l=8u b=0                                                             $ 4 k into about 45 fF, near a third of the reset delay
xc_dly   rst vssa cap_cmim w=4u l=4u                                                                    $ 24 fF

* wire loads, estimates
cw_upb upb vssa 2f
cw_dnb dnb vssa 2f
cw_rst rst vssa 3f
.ends pfd
