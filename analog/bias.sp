* bias: pump reference mirrors, wide-swing cascode gates and 10 uA sinks
.subckt bias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda vssa

* Fingers stay at 5 um or narrower, because the kit's PSP card gives wrong
* currents for wider single fingers (an 80 um finger carried 7.5 uA for 20 uA).

* pmos reference, resistor-tapped wide-swing diode
xmp_ref  aref pbias vdda vdda sg13_lv_pmos w=40u l=4u ng=8 as=12p ad=12p ps=80.6u pd=80.6u   $ UP partner, 160 um^2 for matching
xmp_refc pbias pcas aref vdda sg13_lv_pmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u   $ same density as the UP cascode
xr_pcas  pbias pcas vdda rppd w=0.5u l=25u b=0                                                $ 12.8 k, sets about 0.15 V across xmp_ref
xr_pin   pcas ibias vdda rppd w=0.5u l=2u b=0                                                 $ keeps the bench pin off the pcas net

* nmos master, fed by a copy of the reference
xmp_cpy  acpy pbias vdda vdda sg13_lv_pmos w=40u l=4u ng=8 as=12p ad=12p ps=80.6u pd=80.6u   $ 10 uA copy, matched to xmp_ref
xmp_cpyc ncas pcas acpy vdda sg13_lv_pmos w=40u l=2u ng=8 as=12p ad=12p ps=80.6u pd=80.6u    $ cascode, keeps the copy at the reference Vds
xr_ncas  ncas nbias vssa rppd w=0.5u l=36u b=0                                                $ 18 k, sets about 0.22 V across xmn_ref
xmn_refc nbias ncas bref vssa sg13_lv_nmos w=25u l=2u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u  $ same density as the DN cascode
xmn_ref  bref nbias vssa vssa sg13_lv_nmos w=25u l=10u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u $ DN partner, 250 um^2 for matching

* 10 uA sinks for the other blocks
xmn_os   sos nbias vssa vssa sg13_lv_nmos w=25u l=10u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u   $ copy of xmn_ref
xmn_osc  ib_os ncas sos vssa sg13_lv_nmos w=25u l=2u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u   $ cascode like xmn_refc
xmn_buf  sbuf nbias vssa vssa sg13_lv_nmos w=25u l=10u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u  $ copy of xmn_ref
xmn_bufc ib_buf ncas sbuf vssa sg13_lv_nmos w=25u l=2u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u $ cascode like xmn_refc
xmn_v2i  sv2i nbias vssa vssa sg13_lv_nmos w=25u l=10u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u  $ copy of xmn_ref
xmn_v2ic ib_v2i ncas sv2i vssa sg13_lv_nmos w=25u l=2u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u $ cascode like xmn_refc
xmn_pre  spre nbias vssa vssa sg13_lv_nmos w=25u l=10u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u  $ copy of xmn_ref
xmn_prec ib_pre ncas spre vssa sg13_lv_nmos w=25u l=2u ng=5 as=7.5p ad=7.5p ps=50.6u pd=50.6u $ cascode like xmn_refc

* wire loads, estimates
cw_nbias nbias vssa 10f
cw_pbias pbias vssa 10f
cw_aref  aref vssa 5f
cw_acpy  acpy vssa 5f
cw_bref  bref vssa 5f
cw_sos   sos vssa 3f
cw_sbuf  sbuf vssa 3f
cw_sv2i  sv2i vssa 3f
cw_spre  spre vssa 3f
.ends bias
