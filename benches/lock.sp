* lock: the whole synthesizer from power-up, the logic in d_cosim
* benches/lock.py writes lock.params beside this deck: the corner's models and cells, the
* supplies, the words, the trim code, the integration setting and tstop.
.include lock.params
.param tramp=0.2u trelease=2u tref=0.25u

* supplies ramp from zero through their source resistance
vdda vdda_src 0 pwl(0 0 {tramp} {vdd})
rdda vdda_src vdda 0.5
vddd vddd_src 0 pwl(0 0 {tramp} {vddd})
rddd vddd_src vddd 0.5
vssa vssa 0 0
vssd vssd 0 0

* bias from the bench, 10 uA with 10 Mohm across
ibias ibias 0 pwl(0 0 {tramp} 10u)
ribias ibias 0 10meg

* 4 MHz reference, 200 ps edges, 100 ohm
vref ref_src 0 pulse(0 {vdd} {tref} 0.2n 0.2n 124.8n 250n)
rref ref_src ref 100

* reset, range and trim
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+0.1n} {vdd})
rrst rst_src rst_n 100
vlogic_rst lrst_src 0 pwl(0 0 {trelease} 0 {trelease+0.1n} {vddd})
rlogic_rst lrst_src lrst 100
vrange range_src 0 pwl(0 0 {tramp} {range_bit*vdd})
rrange range_src range 1k
vtrim1 trim1_src 0 pwl(0 0 {tramp} {trim1*vdd})
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 pwl(0 0 {tramp} {trim0*vdd})
rtrim0 trim0_src trim0 1k

* integer and fractional words
vn5 n_int5 0 pwl(0 0 {tramp} {n5*vddd})
vn4 n_int4 0 pwl(0 0 {tramp} {n4*vddd})
vn3 n_int3 0 pwl(0 0 {tramp} {n3*vddd})
vn2 n_int2 0 pwl(0 0 {tramp} {n2*vddd})
vn1 n_int1 0 pwl(0 0 {tramp} {n1*vddd})
vn0 n_int0 0 pwl(0 0 {tramp} {n0*vddd})
vf15 frac15 0 pwl(0 0 {tramp} {f15*vddd})
vf14 frac14 0 pwl(0 0 {tramp} {f14*vddd})
vf13 frac13 0 pwl(0 0 {tramp} {f13*vddd})
vf12 frac12 0 pwl(0 0 {tramp} {f12*vddd})
vf11 frac11 0 pwl(0 0 {tramp} {f11*vddd})
vf10 frac10 0 pwl(0 0 {tramp} {f10*vddd})
vf9 frac9 0 pwl(0 0 {tramp} {f9*vddd})
vf8 frac8 0 pwl(0 0 {tramp} {f8*vddd})
vf7 frac7 0 pwl(0 0 {tramp} {f7*vddd})
vf6 frac6 0 pwl(0 0 {tramp} {f6*vddd})
vf5 frac5 0 pwl(0 0 {tramp} {f5*vddd})
vf4 frac4 0 pwl(0 0 {tramp} {f4*vddd})
vf3 frac3 0 pwl(0 0 {tramp} {f3*vddd})
vf2 frac2 0 pwl(0 0 {tramp} {f2*vddd})
vf1 frac1 0 pwl(0 0 {tramp} {f1*vddd})
vf0 frac0 0 pwl(0 0 {tramp} {f0*vddd})

* synthesizer, logic and the output load
xdut vdda vssa vddd vssd ibias ref rst_n range trim1 trim0 clk_out vctrl clk_div div fracn
xlogic clk_div lrst n_int5 n_int4 n_int3 n_int2 n_int1 n_int0
+ frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+ div vddd vssd logic supply={vddd}
cload clk_out 0 200f

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1 for the whole circuit; the setting in
* lock.params restores it, as chosen against a reference solution
set xtrtol=$&xtrtol
save v(clk_out) v(vctrl) v(div) v(xdut.vpre) v(xdut.vpump) v(xdut.xflt.c1top) i(vdda)
tran 1n $&tstop
wrdata out.txt v(clk_out) v(vctrl) v(div) v(xdut.vpre) v(xdut.vpump) v(xdut.xflt.c1top) i(vdda)
quit
.endc
.end
