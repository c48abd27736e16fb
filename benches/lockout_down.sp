* lockout_down : VIN swept from 3.7 down to 2.0 V into a short
.include spice/lulldolimit.spice

* up in 1 ms, held, then down at 0.17 V/ms
VIN   vin  0 pwl(0 0 1m 3.7 2m 3.7 12m 2.0)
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
  tran 1u 12m 0 2u
  let iin = -i(vin)*1000
  let margin = v(xdut.lock) - v(vin)/2
  let i37 = -1
  let imax = -1
  let tlock = -1
  meas tran i37 avg iin from=1.9m to=2m
  meas tran imax max iin from=2m to=12m
  meas tran tlock when margin=0 rise=1 td=2m
  if i37 < 0 | imax < 0 | tlock < 0
    echo "Error: a lockout measure failed"
    quit 1
  end

  * lowest VIN with the short current within 5% of its 3.7 V value
  let low = 0.95*i37
  let tdrop = -1
  meas tran tdrop when iin=$&low fall=1 td=2m
  if tdrop < 0
    echo "Error: the short current never fell"
    quit 1
  end
  let vlock = -1
  let vheld = -1
  meas tran vlock find v(vin) at=tlock
  meas tran vheld find v(vin) at=tdrop
  let excess = (imax/i37 - 1)*100
  echo "down_short_3v7_{$ua}ua_ma = $&i37"
  echo "down_excess_{$ua}ua_pct = $&excess"
  echo "down_held_{$ua}ua_v = $&vheld"
  echo "down_lock_{$ua}ua_v = $&vlock"
end
.endc
.end
