* clkbuf: ring tap into the logic clock domain
.subckt clkbuf ring clk_div vddd vssd
xp1 c1 ring vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u ; small, loads the ring by about 3 fF
xn1 c1 ring vssd vssd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same threshold as the output buffer
xp2 clk_div c1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; drives a kit clock buffer and 10 fF
xn2 clk_div c1 vssd vssd sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u
cw_c1 c1 vssd 1f ; estimate
.ends clkbuf
