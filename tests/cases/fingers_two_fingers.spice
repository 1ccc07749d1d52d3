* two fingers of one NMOS with drain and source swapped, a shorted dummy, another device
X0 out in mid vssa sg13_lv_nmos w=2u l=0.13u as=0.4p ad=0.3p ps=2.8u pd=2.6u
X1 mid in out vssa sg13_lv_nmos w=2u l=0.13u as=0.3p ad=0.5p ps=2.6u pd=3.2u
X2 vssa vssa vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
X3 out out2 mid vssa sg13_lv_nmos w=2u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
C0 out vssa 2f
C1 in float 1f
C2 out float 1f
