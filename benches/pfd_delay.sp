* pfd_delay: reset delay of the PFD, loaded by the pump's switch gates

* the blocks around the PFD come from their schematics and serve as its load
.include $ROOT/analog/bias.sp
.include $ROOT/analog/oneshot.sp
.include $ROOT/analog/cp.sp
.include $ROOT/analog/idlebuf.sp
.include $ROOT/analog/filter.sp
.include $ROOT/analog/v2i.sp

.param tedge=200p tper=250n
.param t1=50n t2={t1+tper} t3={t1+2*tper}

vdda vdda 0 {vdd}

* ref leads by 2 ns, then div leads by 2 ns, then both together
vref ref_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+tper/2} {vdd} {t1+tper/2+tedge} 0
+ {t2+2n} 0 {t2+2n+tedge} {vdd} {t2+2n+tper/2} {vdd} {t2+2n+tper/2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tper/2} {vdd} {t3+tper/2+tedge} 0)
vdiv div_src 0 pwl(0 0 {t1+2n} 0 {t1+2n+tedge} {vdd} {t1+2n+tper/2} {vdd} {t1+2n+tper/2+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+tper/2} {vdd} {t2+tper/2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tper/2} {vdd} {t3+tper/2+tedge} 0)
vrst rst_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd})
rref ref_src ref 100
rdiv div_src div 100
rrst rst_src rst_n 100
cw_ref ref 0 15f
cw_div div 0 15f

xpfd ref div rst_n up upb dn dnb vdda 0 pfd
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f

* the pump with its own bias, follower, one-shot and filter
ibias ibias 0 10u
xbias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda 0 bias
xone ref rst_n off offb ib_os vdda 0 oneshot
cw_off off 0 8f
cw_offb offb 0 8f
xcp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda 0 cp
xbuf vpump vidle vidle ib_buf vdda 0 idlebuf
cw_vidle vidle 0 20f
xflt vpump vctrl vpre rst_n ib_pre vdda 0 filter
* ivco goes to vdda because a running ring would only slow the run
xv2i vctrl 0 0 0 vdda vpre ib_v2i vdda 0 v2i
vp vpump 0 0.55

.control
set num_threads=1
set wr_singlescale
save v(up) v(upb) v(dn) v(dnb) v(vdda)
* a fine step only where the edges are, because a fixed 10 ps step costs fifteen times more
option reltol=1e-4
tran 10p 700n 0 0.5n
wrdata pfd_edges.txt v(up) v(upb) v(dn) v(dnb) v(vdda)
.endc
.end
