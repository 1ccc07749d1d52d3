* idlebuf: complementary-input follower that holds the pump idle node at vpump
.subckt idlebuf vpump vfb vidle ib_buf vdda vssa

* pmos pair tail from the 10 uA sink
xmp_bias ib_buf ib_buf vdda vdda sg13_lv_pmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u       $ diode for the 10 uA from bias
xmp_tail sp ib_buf vdda vdda sg13_lv_pmos w=10u l=4u ng=2 as=3p ad=3p ps=20.6u pd=20.6u           $ 10 uA

* pmos pair, both drains folded through nmos mirrors
xmp_inf  dpf vfb sp vdda sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u                $ long channel, covers the low end of the range
xmp_inp  dpp vpump sp vdda sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u              $ matches xmp_inf
xmn_dpf  dpf dpf vssa vssa sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u            $ mirror input
xmn_cpf  drive dpf vssa vssa sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u              $ pulls the vfb share from the drive node
xmn_dpp  dpp dpp vssa vssa sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u            $ mirror input
xmn_cpp  sum dpp vssa vssa sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u             $ pulls the vpump share from sum

* nmos pair, resistor tail
xmn_inf  sum vfb sn vssa sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u                 $ long channel, VT near 0.2 V
xmn_inp  drive vpump sn vssa sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u                $ matches xmn_inf
xr_tail  sn vssa vssa rppd w=0.5u l=40u b=0                                                          $ 20 k, the pair fades out below about 0.4 V where the pmos pair takes over
xmp_ldn  sum sum vdda vdda sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u                $ sums both pairs, wide for headroom at 1.08 V
xmp_ldx  drive sum vdda vdda sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u                 $ matches xmp_ldn

* class A output
xmp_out  vidle drive vdda vdda sg13_lv_pmos w=40u l=0.5u ng=8 as=12p ad=12p ps=80.6u pd=80.6u          $ sources up to about 100 uA
xr_pull  vidle vssa vssa rppd w=0.5u l=24u b=0                                                          $ 12 k pull-down, about 30 uA at 0.35 V so the output can sink 20 uA

* compensation
xc_comp  drive zc cap_cmim w=24u l=24u                                                                 $ Miller capacitor, 0.86 pF
xr_zero  zc vidle vssa rppd w=0.5u l=14u b=0                                                          $ 7 k, puts the zero near the unity-gain frequency

* wire loads, estimates
cw_sp    sp vssa 4f
cw_sn    sn vssa 3f
cw_dpf   dpf vssa 3f
cw_dpp   dpp vssa 3f
cw_sum   sum vssa 5f
cw_drive drive vssa 5f
cw_zc    zc vssa 2f
.ends idlebuf
