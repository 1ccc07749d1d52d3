* vco_start: ring start-up as vctrl rises from zero
.include sg13g2_stdcell.spice

.param tramp=0.2u tstart=0.5u tctrl=1.5u

* supplies from zero
vdda vdda_src 0 pwl(0 0 {tramp} {vdd})
rdda vdda_src vdda 0.5
vddd vddd_src 0 pwl(0 0 {tramp} {vddd})
rddd vddd_src vddd 0.5
vssa vssa 0 0
vssd vssd 0 0

* bias from the bench
ibias ibias 0 pwl(0 0 {tramp} 10u)
ribias ibias 0 10meg

* low band, code 0, the slowest ring
vrange range_src 0 0
rrange range_src range 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 1k

* vctrl held at zero, then ramped to 0.75 V through the filter-like impedance
vctrl ctrl_src 0 pwl(0 0 {tstart} 0 {tstart+tctrl} 0.75)
rctrl ctrl_src vctrl 82k
cw_vctrl vctrl vssa 15f

xbias ibias vdda vdda ib_v2i vdda nbias ncas pbias pcas vdda vssa bias
xv2i vctrl range trim1 trim0 ivco vpre ib_v2i vdda vssa v2i
xvco ivco ring vdda vssa vco
xout ring clk_out vdda vssa outbuf
xclk ring clk_div vddd vssd clkbuf
cw_ring ring vssa 5f
cload clk_out vssa 200f
xdivbuf div_in clk_div vddd vssd sg13g2_buf_2
cw_clk clk_div vssd 10f

.control
set num_threads=1
save v(clk_out) v(ctrl_src) v(vdda)
tran 1n 2u uic
meas tran vsup find v(vdda) at=0.5u
let lo = 0.1*vsup
let hi = 0.9*vsup
meas tran t_low when v(clk_out)=$&lo fall=1
meas tran t_high when v(clk_out)=$&hi rise=1 td=$&t_low
meas tran t_end when v(clk_out)=$&lo fall=1 td=$&t_high
* The ramp source's own level is read, because the vctrl node settles a few hundred
* nanovolts either side of zero before the ramp starts, and the ring lags it by 1 ns.
meas tran start_v find v(ctrl_src) at=$&t_end
.endc
.end
