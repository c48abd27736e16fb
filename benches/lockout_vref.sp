* lockout_vref : 10 ms VIN ramp into a short with VREF lagging at 0.3 x VIN
.include spice/lulldolimit.spice

* VREF follows 0.3 x VIN up to its value, and after the ramp rises to it at
* 0.5 V/ms where the supply stops short of 4.2 V
VIN   vin  0 pwl(0 0 10u 0 10.01m {vdd})
BREF  vrefs 0 v = min(0.3*v(vin) + 500*max(time - 10.01m, 0), {vref})
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm, 1 uF with 20 mOhm beside it
CO   vesr 0 1u
RESR vout vesr 20m
RSH  vout 0 0.05

.control
save i(vin) v(vin) v(vref) v(xdut.lock)

* I_REXT 20 uA, then the pin open
foreach ua 20 0
  reset
  if $ua = 0
    alter rext = 1e12
  else
    let rv = 1.25/($ua*1e-6)
    alter rext = $&rv
  end
  tran 1u 12.5m 0 2u
  let iin = -i(vin)*1000
  let margin = v(xdut.lock) - v(vin)/2
  let peak = -1
  let settled = -1
  let trelease = -1
  meas tran peak max iin from=0 to=12.5m
  meas tran settled avg iin from=12.4m to=12.5m
  meas tran trelease when margin=0 fall=1 td=0.5m
  if peak < 0 | settled < 0 | trelease < 0
    echo "Error: a lockout measure failed"
    quit 1
  end
  let vrelease = -1
  let vrefrelease = -1
  meas tran vrelease find v(vin) at=trelease
  meas tran vrefrelease find v(vref) at=trelease
  echo "vref_peak_{$ua}ua_ma = $&peak"
  echo "vref_settled_{$ua}ua_ma = $&settled"
  echo "vref_release_vin_{$ua}ua_v = $&vrelease"
  echo "vref_release_vref_{$ua}ua_v = $&vrefrelease"
end
.endc
.end
