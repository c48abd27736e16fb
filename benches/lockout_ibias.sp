* lockout_ibias : 10 ms VIN ramp into a short with IBIAS on only at 3.2 V
.include spice/lulldolimit.spice

* IBIAS steps on in 1 us as VIN passes 3.2 V
.param tbias = {10u + 10m*3.2/vdd}
VIN   vin  0 pwl(0 0 10u 0 10.01m {vdd})
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias pwl(0 0 {tbias} 0 {tbias + 1u} {ibias})
RIBS  ibias 0 100Meg
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm, 1 uF with 20 mOhm beside it
CO   vesr 0 1u
RESR vout vesr 20m
RSH  vout 0 0.05

.control
save i(vin) v(vin) v(xdut.lock)

* I_REXT 20 uA, then the pin open
foreach ua 20 0
  reset
  if $ua = 0
    alter rext = 1e12
  else
    let rv = 1.25/($ua*1e-6)
    alter rext = $&rv
  end
  tran 1u 10.31m 0 2u
  let iin = -i(vin)*1000
  let margin = v(xdut.lock) - v(vin)/2
  let peak = -1
  let settled = -1
  let trelease = -1
  meas tran peak max iin from=0 to=10.31m
  meas tran settled avg iin from=10.26m to=10.31m
  meas tran trelease when margin=0 fall=1 td=0.5m
  if peak < 0 | settled < 0 | trelease < 0
    echo "Error: a lockout measure failed"
    quit 1
  end
  let vrelease = -1
  meas tran vrelease find v(vin) at=trelease
  echo "ibias_peak_{$ua}ua_ma = $&peak"
  echo "ibias_settled_{$ua}ua_ma = $&settled"
  echo "ibias_release_vin_{$ua}ua_v = $&vrelease"
end
.endc
.end
