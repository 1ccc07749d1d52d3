* idlebuf_loop: follower loop gain broken between vidle and vfb, in every pump state

* the blocks around the follower come from their schematics and serve as its bench
.include $ROOT/analog/bias.sp
.include $ROOT/analog/oneshot.sp
.include $ROOT/analog/cp.sp
.include $ROOT/analog/filter.sp
.include $ROOT/analog/v2i.sp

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

* pump with static steering through 1 k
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
xcp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda 0 cp
vp vpump 0 0.55

* follower with the loop broken at its inverting input
xbuf vpump vfb vidle ib_buf vdda 0 idlebuf
cw_vidle vidle 0 20f

* closed for DC, open for AC
lbreak vidle vfb 1e6
cinject vfb inject 1
vinject inject 0 dc 0 ac 1

* the extracted follower leaves a few nets that only the resistor bodies touch
.option rshunt=1e12

.csparam vhigh={vdd}

.control
set num_threads=1
set wr_singlescale

* all idle, the follower sources 20 uA
foreach level 0.35 0.55 0.75
  alter vp dc = $level
  ac dec 20 1k 10g
  let loop = -v(vidle)/v(vfb)
  wrdata loop_idle_{$level}.txt loop
end

* UP alone, the follower sources 40 uA
alter vup_in dc = vhigh
alter vupb_in dc = 0
foreach level 0.35 0.55 0.75
  alter vp dc = $level
  ac dec 20 1k 10g
  let loop = -v(vidle)/v(vfb)
  wrdata loop_up_{$level}.txt loop
end
alter vup_in dc = 0
alter vupb_in dc = vhigh

* DN alone
alter vdn_in dc = vhigh
alter vdnb_in dc = 0
foreach level 0.35 0.55 0.75
  alter vp dc = $level
  ac dec 20 1k 10g
  let loop = -v(vidle)/v(vfb)
  wrdata loop_dn_{$level}.txt loop
end
alter vdn_in dc = 0
alter vdnb_in dc = vhigh

* OFFSET alone
alter vof_in dc = vhigh
alter vofb_in dc = 0
foreach level 0.35 0.55 0.75
  alter vp dc = $level
  ac dec 20 1k 10g
  let loop = -v(vidle)/v(vfb)
  wrdata loop_off_{$level}.txt loop
end
.endc
.end
