* short_start : start-up into a shorted output
.include spice/lulldolimit.spice

* supply ramps in 100 us, and then in 10 ms
.param tramp = 100u
VIN   vin  0 pwl(0 0 10u 0 {10u + tramp} {vdd})
VREFS vrefs 0 {vref}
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
save i(vin) v(vin) v(vout) v(xdut.gate) v(xdut.xls.clg) v(xdut.xls.cmp) v(xdut.lock)

* I_REXT 20 uA, then the pin open
foreach ua 20 0
  if $ua = 0
    let rv = 1e12
  else
    let rv = 1.25/($ua*1e-6)
  end

  * 100 us ramp
  * reset takes the new ramp and undoes every alter, so REXT is set after it
  alterparam tramp = 100u
  reset
  alter rext = $&rv
  tran 0.05u 400u 0 0.1u
  let iin = -i(vin)*1000
  let peak = -1
  let settled = -1
  meas tran peak max iin from=0 to=400u
  meas tran settled avg iin from=350u to=400u
  if peak < 0 | settled < 0
    echo "Error: a start-up measure failed"
    quit 1
  end
  echo "startup_short_peak_ma = $&peak"
  echo "startup_short_peak_{$ua}ua_ma = $&peak"
  echo "startup_short_settled_{$ua}ua_ma = $&settled"
  set file = "short_start_{$ua}ua.txt"
  wrdata $file i(vin) v(vout) v(xdut.gate)
  if $ua = 0
    echo "startup_short_open_ma = $&peak"
  end

  * 10 ms ramp
  * The step is bounded at 2 us, where the clamp's 5 mV/us moves the gate by
  * 10 mV a step. With 5 us the peaks moved by up to 0.4 mA.
  alterparam tramp = 10m
  reset
  alter rext = $&rv
  tran 1u 10.31m 0 2u
  let iin = -i(vin)*1000
  let peak = -1
  let settled = -1
  let vrelease = -1
  meas tran peak max iin from=0 to=10.31m
  meas tran settled avg iin from=10.26m to=10.31m
  meas tran vrelease find v(vin) when v(xdut.lock)=1 fall=1
  if peak < 0 | settled < 0 | vrelease < 0
    echo "Error: a slow start-up measure failed"
    quit 1
  end
  echo "startup_short_peak_ma = $&peak"
  echo "ramp_short_peak_{$ua}ua_ma = $&peak"
  echo "ramp_short_settled_{$ua}ua_ma = $&settled"
  echo "ramp_release_v = $&vrelease"
  if $ua = 0
    echo "startup_short_open_ma = $&peak"
  end
end
.endc
.end
