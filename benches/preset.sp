* preset: filter preset from power-up through reset release
.param tramp=0.2u trelease=2u

* supplies from zero, the filter on its own source so its current can be read
vdda vdda_src 0 pwl(0 0 {tramp} {vdd})
rdda vdda_src vdda 0.5
vflt vflt_src 0 pwl(0 0 {tramp} {vdd})
rflt vflt_src vdd_flt 0.5
vssa vssa 0 0

* bias from the bench
ibias ibias 0 pwl(0 0 {tramp} 10u)
ribias ibias 0 10meg

* controls through their source resistance
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+0.1n} {vdd})
rrst rst_src rst_n 100
vrange range_src 0 0
rrange range_src range 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 pwl(0 0 {tramp} {vdd})
rtrim0 trim0_src trim0 1k

* blocks, the VCO as the V2I load
xbias ibias vdda vdda ib_v2i ib_pre nbias ncas pbias pcas vdda vssa bias
xv2i vctrl range trim1 trim0 ivco vpre ib_v2i vdda vssa v2i
xvco ivco ring vdda vssa vco
xflt vpump vctrl vpre rst_n ib_pre vdd_flt vssa filter
cw_vctrl vctrl vssa 15f
cw_vpump vpump vssa 20f

.control
set num_threads=1
save v(vpre) v(vpump) v(xflt.c1top) v(vctrl) i(vflt)
tran 5n 3u uic
meas tran vpre find v(vpre) at=1.99u
meas tran c1_v find v(xflt.c1top) at=1.99u
meas tran vpump_v find v(vpump) at=1.99u
meas tran drive_avg avg i(vflt) from=0.2u to=1.9u
meas tran after_avg avg i(vflt) from=2.5u to=3u
let preset_err_mv = 1000*max(abs(c1_v - vpre), abs(vpump_v - vpre))
let drive_ua = -1e6*drive_avg
let after_ua = -1e6*after_avg
print preset_err_mv drive_ua after_ua
.endc
.end
