* Logic co-simulation at N = 59, F = 32768 from a 238 MHz clock

* signoff replaces $ROOT with the project's root; a hand run needs the same substitution
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/logic/cosim.sp
.model fracn_logic_sim d_cosim simulation="$ROOT/build/logic/fracn_logic.so" delay=100p

.param vddd=1.2
* 238 MHz
.param period=4.2017n
.param edge=100p

* supplies
vsupply vddd 0 {vddd}
vground vssd 0 0

* clock and reset
vclock clock_source 0 pulse(0 {vddd} 1n {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 500n 0 {500n+edge} {vddd})
rreset reset_source rst_n 1k

* N = 59 (111011) and F = 32768, tied through 1 kohm
rn5 n_int5 vddd 1k
rn4 n_int4 vddd 1k
rn3 n_int3 vddd 1k
rn2 n_int2 vssd 1k
rn1 n_int1 vddd 1k
rn0 n_int0 vddd 1k
rf15 frac15 vddd 1k
rf14 frac14 vssd 1k
rf13 frac13 vssd 1k
rf12 frac12 vssd 1k
rf11 frac11 vssd 1k
rf10 frac10 vssd 1k
rf9 frac9 vssd 1k
rf8 frac8 vssd 1k
rf7 frac7 vssd 1k
rf6 frac6 vssd 1k
rf5 frac5 vssd 1k
rf4 frac4 vssd 1k
rf3 frac3 vssd 1k
rf2 frac2 vssd 1k
rf1 frac1 vssd 1k
rf0 frac0 vssd 1k

xlogic clk rst_n n_int5 n_int4 n_int3 n_int2 n_int1 n_int0
+ frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+ div vddd vssd logic supply={vddd}

* PFD input as the load
xload div_load div vddd vssd sg13g2_inv_1
cwire div 0 5f $ estimate, route to the PFD

.options method=gear
.save v(div) v(clk)

.control
set num_threads=1
tran 100p 10.6u

* Clock period from 1000 cycles of the buffered input
let clock_start = -1
let clock_stop = -1
meas tran clock_start when v(clk)=0.6 rise=10
meas tran clock_stop when v(clk)=0.6 rise=1010
if clock_start lt 0 or clock_stop lt 0
  echo "error: no clock"
  quit 1
end
let period = (clock_stop - clock_start) / 1000

* Count div rising edges between 0.6 us and 10.6 us from the sampled waveform, then time
* the first and the last of them. Each measure starts from -1 because a failed measure
* keeps its previous value.
let high = v(div) gt 0.6
let samples = length(high)
let penultimate = samples - 2
let final = samples - 1
let before = high[0,$&penultimate]
let after = high[1,$&final]
let moment = time[1,$&final]
let steps = (after gt before) and (moment gt 0.6u) and (moment lt 10.6u)
let edges = mean(steps) * length(steps)

let first = -1
let last = -1
if edges ge 2
  meas tran first when v(div)=0.6 rise=1 from=0.6u to=10.6u
  meas tran last when v(div)=0.6 rise=$&edges from=0.6u to=10.6u
end

echo "div_edges = $&edges"
if first lt 0 or last le first
  echo "error: too few divider edges to form a ratio"
  quit 1
end
let ratio = (last - first) / period / (edges - 1)
echo "divide_ratio = $&ratio"
quit 0
.endc

.end
