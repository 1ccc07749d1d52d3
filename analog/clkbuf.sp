* clkbuf: ring tap into the logic clock domain
.subckt clkbuf ring clk_div vddd vssd
xp1 c1 ring vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u ; same low threshold as the output buffer
xn1 c1 ring vssd vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; loads the ring by about 3 fF
xp2 clk_div c1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; drives a kit clock buffer and 10 fF
xn2 clk_div c1 vssd vssd sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u
cw_c1 c1 vssd 1f ; estimate
.ends clkbuf
