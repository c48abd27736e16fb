* dropout_recovery : VIN into dropout at 3 V and back in 10 us at 30 mA
.include spice/lulldolimit.spice

* VIN starts and ends at the run's vdd, 5.0 V in make curves
VIN   vin  0 pwl(0 {vdd} 100u {vdd} 110u 3 400u 3 410u {vdd} 900u {vdd})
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
tran 0.1u 900u 0 0.5u
wrdata dropout_recovery.txt v(vout) v(vin) v(xdut.gate)

let settled = -1
let bottom = -1
let peak = -1
meas tran settled avg v(vout) from=80u to=100u
meas tran bottom min v(vout) from=300u to=400u
meas tran peak max v(vout) from=400u to=900u
if settled < 0 | bottom < 0 | peak < 0
  echo "dropout_recovery: a measure failed"
  quit 1
end
let dropout_vout_v = bottom
let recovery_overshoot_mv = (peak - settled)*1000
echo "dropout_vout_v = $&dropout_vout_v"
echo "recovery_overshoot_mv = $&recovery_overshoot_mv"
.endc
.end
