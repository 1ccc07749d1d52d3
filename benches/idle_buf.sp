* idle_buf: follower loop gain broken between vidle and vfb

ibias ibias 0 10u
xbias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda 0 bias
vos ib_os 0 0.6
vv2i ib_v2i 0 0.6
vpre ib_pre 0 0.6
vdda vdda 0 {vdd}

* pump in its all-idle state, so the follower sources 20 uA
vlow low 0 0
vhigh high 0 {vdd}
rup  low up 1k
rupb high upb 1k
rdn  low dn 1k
rdnb high dnb 1k
rof  low off 1k
rofb high offb 1k
xcp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda 0 cp
vp vpump 0 0.55

* follower with the loop broken at its inverting input
xbuf vpump vfb vidle ib_buf vdda 0 idlebuf
cw_vidle vidle 0 20f

* closed for DC, open for AC
lbreak vidle vfb 1e6
cinject vfb inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale

alter vp dc = 0.35
ac dec 20 1k 10g
let loop = -v(vidle)/v(vfb)
wrdata loop_035.txt loop

alter vp dc = 0.55
ac dec 20 1k 10g
let loop = -v(vidle)/v(vfb)
wrdata loop_055.txt loop

alter vp dc = 0.75
ac dec 20 1k 10g
let loop = -v(vidle)/v(vfb)
wrdata loop_075.txt loop
.endc
.end
