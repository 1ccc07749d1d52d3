* garbled
X0 out in mid vssa sg13_lv_nmos w=2u l=0.13u
Q1 a b c npn
