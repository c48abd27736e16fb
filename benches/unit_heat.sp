* unit_heat : one replica unit at a fixed bias, cold and warm
VS s 0 {vdd}
VG g 0 {vdd - vsg}
VD d 0 {vdd - vsd}
XU d g s s sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.csparam temp_cold = {temp_cold}
.csparam temp_warm = {temp_warm}

.control
option temp=$&temp_cold
op
option temp=$&temp_warm
op
let cold_ua = op1.vd#branch*1e6
let warm_ua = op2.vd#branch*1e6
if cold_ua <= 0 or warm_ua <= 0
  echo "unit_heat: no drain current"
  quit 1
end
* the gain's excess in ppm, because echo keeps six digits
let excess_ppm = (warm_ua/cold_ua - 1)*1e6
echo "cold_ua = $&cold_ua"
echo "warm_ua = $&warm_ua"
echo "excess_ppm = $&excess_ppm"
.endc
.end
