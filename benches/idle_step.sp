* idle_step: idle node after UP is steered to vpump for 40 ns

vdda vdda 0 {vdd}

* bias, with the one-shot, filter and V2I taking its sinks
ibias ibias 0 10u
xbias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda 0 bias
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vref ref_src 0 0
rref ref_src ref 1k
xone ref rst_n os_off os_offb ib_os vdda 0 oneshot
cw_os_off os_off 0 8f
cw_os_offb os_offb 0 8f
xflt vpump vctrl vpre rst_n ib_pre vdda 0 filter
* ivco goes to vdda, the ring adds nothing to the bias load
xv2i vctrl 0 0 0 vdda vpre ib_v2i vdda 0 v2i
cw_vpump vpump 0 20f

* UP to vpump from 50 ns to 90 ns, 100 ps edges through 1 k
vup_in  up_s 0 pwl(0 0 50n 0 50.1n {vdd} 90n {vdd} 90.1n 0)
vupb_in upb_s 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
rup  up_s up 1k
rupb upb_s upb 1k
rdn  low dn 1k
rdnb high dnb 1k
rof  low off 1k
rofb high offb 1k
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_off off 0 8f
cw_offb offb 0 8f

xcp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda 0 cp
vp vpump 0 0.55
xbuf vpump vidle vidle ib_buf vdda 0 idlebuf
cw_vidle vidle 0 20f

.control
set num_threads=1
tran 0.1n 400n
meas tran base avg v(vidle) from=30n to=49n
let deviation = abs(v(vidle) - base)
meas tran peak max deviation from=50n to=400n
meas tran settled when deviation=1m fall=last from=50n to=400n
let peak_mv = peak * 1000
let recovery_ns = (settled - 50n) * 1e9
print peak_mv recovery_ns
.endc
.end
