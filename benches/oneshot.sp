* oneshot: OFFSET pulse width against a 40% duty reference, loaded by the pump's OFFSET switches

.param tedge=200p tper=250n thigh=100n t1=1u

vdda vdda 0 {vdd}

* three reference cycles, each 100 ns high
* ref starts 1 us after rst_n rises, because the filter's preset sink leaves ncas
* 50 mV low at release and the pump bias takes some 500 ns to recover
vref ref_src 0 pulse(0 {vdd} {t1} {tedge} {tedge} {thigh-tedge} {tper} 3)
vrst rst_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd})
rref ref_src ref 100
rrst rst_src rst_n 100
cw_ref ref 0 15f

xone ref rst_n off offb ib_os vdda 0 oneshot
cw_off off 0 8f
cw_offb offb 0 8f

* pump, follower, filter and V2I on the bias block, PFD idle
ibias ibias 0 10u
xbias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda 0 bias
xpfd ref ref rst_n up upb dn dnb vdda 0 pfd
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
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
save v(ref) v(off) v(offb) v(vdda)
option reltol=1e-4
tran 10p 1.75u 0 0.5n
wrdata oneshot_edges.txt v(ref) v(off) v(offb) v(vdda)
.endc
.end
