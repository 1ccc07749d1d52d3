* preset_buf: preset follower loop gain broken between C1's top plate and the follower's feedback input

ibias ibias 0 10u
vdda vdda 0 {vdd}
vssa vssa 0 0

* references as during reset, the preset rail held at vdda like its enable switch
xbias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda vssa bias
vos ib_os 0 0.6
vbuf ib_buf 0 0.6
vpen pen vdda 0
vrst rst_n 0 0

* follower with the loop broken at its feedback input, the whole loop filter and the V2I as load
vin vin 0 0.55
xbuf vin vfb c1top vpump rst_n ib_pre pen vdda vssa presetbuf
xnet vpump vctrl c1top vssa loopfilter
cw_vpump vpump vssa 20f
cw_vctrl vctrl vssa 15f
xv2i vctrl vssa vssa vssa ivco vpre_v2i ib_v2i vdda vssa v2i
xvco ivco ring vdda vssa vco

* Signoff supplies only the cells that a deck instantiates by name, so an unpowered filter
* brings in the file that holds the follower and the loop filter.
xidle vssa vssa vssa vssa vssa vssa vssa filter

* closed for DC, open for AC
lbreak c1top vfb 1e6
cinject vfb inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale

alter vin dc = 0.35
ac dec 20 100 10g
let loop = -v(c1top)/v(vfb)
wrdata loop_035.txt loop

alter vin dc = 0.45
ac dec 20 100 10g
let loop = -v(c1top)/v(vfb)
wrdata loop_045.txt loop

alter vin dc = 0.55
ac dec 20 100 10g
let loop = -v(c1top)/v(vfb)
wrdata loop_055.txt loop

alter vin dc = 0.65
ac dec 20 100 10g
let loop = -v(c1top)/v(vfb)
wrdata loop_065.txt loop

alter vin dc = 0.75
ac dec 20 100 10g
let loop = -v(c1top)/v(vfb)
wrdata loop_075.txt loop
.endc
.end
