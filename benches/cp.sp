* cp: pump currents against vpump in the four steering states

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

* the real follower on the idle node
xbuf vpump vidle vidle ib_buf vdda 0 idlebuf
cw_vidle vidle 0 20f

xcp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda 0 cp
vp vpump 0 0.55
vdda vdda 0 {vdd}

* static control levels through 1 k
vup_in  up_s 0 0
vupb_in upb_s 0 {vdd}
vdn_in  dn_s 0 0
vdnb_in dnb_s 0 {vdd}
vof_in  off_s 0 0
vofb_in offb_s 0 {vdd}
rup  up_s up 1k
rupb upb_s upb 1k
rdn  dn_s dn 1k
rdnb dnb_s dnb 1k
rof  off_s off 1k
rofb offb_s offb 1k
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_off off 0 8f
cw_offb offb 0 8f

.csparam vhigh={vdd}

.control
set num_threads=1
set wr_singlescale

* all idle
dc vp 0.31 0.79 0.01
wrdata cp_idle.txt i(vp)

* UP alone
alter vup_in dc = vhigh
alter vupb_in dc = 0
dc vp 0.31 0.79 0.01
wrdata cp_up.txt i(vp)
alter vup_in dc = 0
alter vupb_in dc = vhigh

* DN alone
alter vdn_in dc = vhigh
alter vdnb_in dc = 0
dc vp 0.31 0.79 0.01
wrdata cp_dn.txt i(vp)
alter vdn_in dc = 0
alter vdnb_in dc = vhigh

* OFFSET alone
alter vof_in dc = vhigh
alter vofb_in dc = 0
dc vp 0.31 0.79 0.01
wrdata cp_off.txt i(vp)
.endc
.end
