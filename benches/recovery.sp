* recovery : return from dropout, VIN dipped to 3.0 V and back in 10 us
.include spice/lulldolimit.spice

* down in 10 us at 100 us, held 200 us, back in 10 us
.param rload = 3.3k
VIN   vin  0 pwl(0 {vdd} 100u {vdd} 110u 3.0 310u 3.0 320u {vdd} 1m {vdd})
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
* I_REXT 20 uA
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm
CO   vesr 0 1u
RESR vout vesr 20m
RL   vout 0 {rload}

.control
save v(vout) v(vin) v(xdut.gate)
let worst = -1e3

* 1 mA and 30 mA
foreach load 1ma 30ma
  if $load eq 1ma
    alterparam rload = 3.3k
  else
    alterparam rload = 110
  end
  reset
  tran 0.1u 1m 0 0.2u
  let settled = -1
  let peak = -1
  let final = -1
  meas tran settled avg v(vout) from=80u to=100u
  meas tran peak max v(vout) from=310u to=1m
  meas tran final avg v(vout) from=950u to=1m
  if settled <= 0 | peak <= 0 | final <= 0
    echo "Error: a recovery measure failed at $load"
    quit 1
  end

  * An output that stays low after the return would read as no overshoot.
  if abs(final - settled) > 3.3e-3
    echo "Error: VOUT has not returned to its settled value at $load"
    quit 1
  end

  let overshoot = (peak - settled)*1000
  echo "recovery_overshoot_{$load}_mv = $&overshoot"
  if overshoot > worst
    let worst = overshoot
  end
  wrdata recovery_{$load}.txt v(vout) v(vin) v(xdut.gate)
end

echo "recovery_overshoot_mv = $&worst"
.endc
.end
