* cp: pump currents against vpump in the four steering states

* bias and the real follower on the idle node
ibias ibias 0 10u
xbias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda 0 bias
xbuf vpump vidle vidle ib_buf vdda 0 idlebuf
cw_vidle vidle 0 20f

* sinks that the other blocks would draw
vos ib_os 0 0.6
vv2i ib_v2i 0 0.6
vpre ib_pre 0 0.6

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
