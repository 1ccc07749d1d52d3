* fracn analog top level
.subckt fracn vdda vssa vddd vssd ibias ref rst_n range trim1 trim0 clk_out vctrl clk_div div
xbias ibias ib_os ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda vssa bias
xpfd ref div rst_n up upb dn dnb vdda vssa pfd
xone ref rst_n off offb ib_os vdda vssa oneshot
xcp up upb dn dnb off offb vpump vidle nbias ncas pbias pcas vdda vssa cp
xbuf vpump vidle vidle ib_buf vdda vssa idlebuf
xflt vpump vctrl vpre rst_n ib_pre vdda vssa filter
xv2i vctrl range trim1 trim0 ivco vpre ib_v2i vdda vssa v2i
xvco ivco ring vdda vssa vco
xout ring clk_out vdda vssa outbuf
xclk ring clk_div vddd vssd clkbuf

* estimated wire loads between blocks
cw_ref ref vssa 15f
cw_div div vssa 15f
cw_up up vssa 8f
cw_upb upb vssa 8f
cw_dn dn vssa 8f
cw_dnb dnb vssa 8f
cw_off off vssa 8f
cw_offb offb vssa 8f
cw_vpump vpump vssa 20f
cw_vidle vidle vssa 20f
cw_vctrl vctrl vssa 15f
cw_ring ring vssa 5f
cw_clk clk_div vssd 10f
.ends fracn
