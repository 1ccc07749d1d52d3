* oneshot: 80 ns OFFSET gate from each rising ref edge, timed by ib_os into a MIM cap
.subckt oneshot ref rst_n off offb ib_os vdda vssa

* edge-triggered set, as in one pfd half
* offb has only a pull-up keeper, so the pulse must end while ref is still high
* (100 ns at 40% duty). A longer pulse would leave offb floating low once ref falls.
xmp_a1   oa1 rst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u          $ no arming while reset is high
xmp_a2   oa ref oa1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ arms while ref is low
xmn_a    oa rst vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ disarms at the end of the pulse
xmp_b    offb oa vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u           $ ends the pulse
xmn_b1   offb ref ob vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u           $ starts the pulse on the ref edge
xmn_b2   ob oa vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u             $ series with xmn_b1
xmp_o    off offb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u          $ output inverter
xmn_o    off offb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u          $ output inverter
xmp_k    offb off vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u     $ weak keeper, holds offb high while ref is low
xmp_ak   oa offb vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u      $ weak keeper, oa floats while ref is high
xmn_ak   oa offb vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u      $ must lose the race to xmn_b1 at the ref edge

* timing ramp on ib_os, which sinks 10 uA
xmp_pre  ib_os off vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u        $ holds the ramp at vdda between pulses
xc_ramp  ib_os vssa cap_cmim w=29.15u l=29.15u                                                    $ 1.28 pF, 79 ns from vdda down to the nand threshold at 10 uA, centred between 60 and 100 ns over the crossed corners

* end of pulse when the ramp falls through the nand threshold, or rst_n low
xmp_r1   rst rst_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u       $ holds the one-shot idle while rst_n is low
xmp_r2   rst ib_os vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ threshold detector on the ramp
xmn_r1   rst ib_os rn vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u          $ threshold detector on the ramp
xmn_r2   rn rst_n vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u         $ series with xmn_r1

* wire loads, estimates
cw_oa1 oa1 vssa 1f
cw_oa  oa vssa 2f
cw_ob  ob vssa 1f
cw_rst rst vssa 2f
cw_rn  rn vssa 1f
.ends oneshot
