* cp_up: UP current into vpump at 0.55 V, the pump fed by its own bias block

* the bias block is not drawn yet and serves here as the stimulus
.include $ROOT/analog/bias.sp

vdda vdda 0 {vdd}
ibias ibias 0 10u
xbias ibias vdda vdda vdda vdda nbias ncas pbias pcas vdda 0 bias

xcp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda 0 cp
vp vpump 0 0.55
vi vidle 0 0.55

* UP alone
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
voff off 0 0
voffb offb 0 {vdd}

.control
set num_threads=1
op
let up_ua = i(vp) * 1e6
echo "up_ua = $&up_ua"
.endc
.end
