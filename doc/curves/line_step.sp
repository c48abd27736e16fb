* line_step : VIN steps between 3.7 V and vdd in 1 us at 30 mA
.include spice/lulldolimit.spice

* the top of the step is the run's vdd, 5.5 V in make curves
VIN   vin  0 pwl(0 3.7 100u 3.7 101u {vdd} 400u {vdd} 401u 3.7 700u 3.7)
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm, 110 Ohm load
CO   vesr 0 1u
RESR vout vesr 20m
RL   vout 0 110

.control
save v(vout) v(vin) v(xdut.gate)
tran 0.1u 700u 0 0.5u
wrdata line_step.txt v(vout) v(vin) v(xdut.gate)

let settled = -1
let rise = -1
let fall = -1
meas tran settled avg v(vout) from=80u to=100u
meas tran rise max v(vout) from=100u to=400u
meas tran fall min v(vout) from=400u to=700u
if settled < 0 | rise < 0 | fall < 0
  echo "line_step: a measure failed"
  quit 1
end
let line_up_mv = (rise - settled)*1000
let line_down_mv = (settled - fall)*1000
echo "line_up_mv = $&line_up_mv"
echo "line_down_mv = $&line_down_mv"
.endc
.end
