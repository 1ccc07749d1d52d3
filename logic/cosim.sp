* Divider and modulator in d_cosim, between kit buffers
*
* The including deck defines the model, with delay=100p to stand for the clock-to-output
* time of the div flop (d_cosim defaults to 1 ns):
*   .model fracn_logic_sim d_cosim simulation="/absolute/path/build/logic/fracn_logic_netlist.so" delay=100p
* (the synthesized netlist; fracn_logic.so is the RTL, with the same ports).
* It also includes the kit's standard cells. Pass supply to match vddd when it is not 1.2 V.

.subckt logic clk rst_n n_int5 n_int4 n_int3 n_int2 n_int1 n_int0
+ frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+ div vddd vssd supply=1.2

* clock buffer
xclock clk_buffered clk vddd vssd sg13g2_buf_1 $ clock tree root in the logic domain

* into the logic
ain [clk_buffered rst_n n_int5 n_int4 n_int3 n_int2 n_int1 n_int0
+ frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0]
+ [d_clk d_rst_n d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+ d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] logic_in
* A band between the thresholds reads as unknown, which d_cosim ignores, so an input that
* dwells at mid supply through rejected steps cannot toggle the logic back and forth. With
* one threshold at half supply, trapezoidal lock runs stopped with "Timestep too small".
.model logic_in adc_bridge in_low={0.4*supply} in_high={0.6*supply} rise_delay=100p fall_delay=100p

* RTL; the vector order is {clk, rst_n, n_int, frac}
acore [d_clk d_rst_n d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+ d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [d_div] fracn_logic_sim

* out of the logic
aout [d_div] [div_raw] logic_out
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p
xdrive div div_raw vddd vssd sg13g2_buf_2 $ drives the route to the PFD input

.ends logic
