* outbuf: three-inverter clock driver into 200 fF
.subckt outbuf ring clk_out vdda vssa
xp1 o1 ring vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u ; weak against xn1, the threshold sits low to square up the ring duty cycle
xn1 o1 ring vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; the ring rises slower than it falls, so a low threshold evens out the duty cycle
xp2 o2 o1 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; taper of about 3
xn2 o2 o1 vssa vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u
xp3 clk_out o2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u ; about 100 ps edges into 200 fF
xn3 clk_out o2 vssa vssa sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.62p ad=1.62p ps=11.4u pd=11.4u
cw_o1 o1 vssa 1f ; estimate
cw_o2 o2 vssa 2f ; estimate
.ends outbuf
