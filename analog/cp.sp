* cp: current-steering charge pump with UP, DN and timed OFFSET branches
.subckt cp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda vssa

* UP source, 20 uA
xmp_up   aup pbias vdda vdda sg13_lv_pmos w=80u l=4u ng=16 as=24p ad=24p ps=160.6u pd=160.6u   $ 2x xmp_ref, 320 um^2 for matching
xmp_upc  sup pcas aup vdda sg13_lv_pmos w=80u l=2u ng=16 as=24p ad=24p ps=160.6u pd=160.6u    $ 2x xmp_refc, holds the reference Vds
xmp_upo  vpump upb sup vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ about 50 mV at 20 uA
xmp_upi  vidle up sup vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ same as xmp_upo

* DN sink, 20 uA
xmn_dn   bdn nbias vssa vssa sg13_lv_nmos w=50u l=10u ng=10 as=15p ad=15p ps=100.6u pd=100.6u  $ 2x xmn_ref, 500 um^2 for matching
xmn_dnc  sdn ncas bdn vssa sg13_lv_nmos w=50u l=2u ng=10 as=15p ad=15p ps=100.6u pd=100.6u    $ 2x xmn_refc, holds the reference Vds
xmn_dno  vpump dn sdn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ conducts with 0.33 V of drive at the top of the window
xmn_dni  vidle dnb sdn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ same as xmn_dno

* OFFSET sink, 20 uA while the one-shot runs
xmn_os   bos nbias vssa vssa sg13_lv_nmos w=50u l=10u ng=10 as=15p ad=15p ps=100.6u pd=100.6u  $ same as xmn_dn
xmn_osc  sos ncas bos vssa sg13_lv_nmos w=50u l=2u ng=10 as=15p ad=15p ps=100.6u pd=100.6u    $ same as xmn_dnc
xmn_oso  vpump off sos vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ same as xmn_dno
xmn_osi  vidle offb sos vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ same as xmn_dno

* wire loads, estimates
cw_pbias pbias vssa 5f
cw_pcas  pcas vssa 5f
cw_nbias nbias vssa 5f
cw_ncas  ncas vssa 5f
cw_aup   aup vssa 10f  $ source array to cascode array
cw_sup   sup vssa 10f  $ cascode array to the switch pair
cw_bdn   bdn vssa 10f
cw_sdn   sdn vssa 10f
cw_bos   bos vssa 10f
cw_sos   sos vssa 10f
.ends cp
