* lockout_source : 10 ms VIN ramp into a short through a source impedance
.include spice/lulldolimit.spice

* I_REXT 20 uA, so the limit steps in with 64 mA at the release
.param rsource = 1
VSUP  vsup 0 pwl(0 0 10u 0 10.01m {vdd})
RSUP  vsup vin {rsource}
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
save i(vsup) v(vin) v(xdut.lock)

* 1 Ohm, and 3 Ohm, the largest stated
foreach ohm 1 3
  alterparam rsource = $ohm
  reset
  tran 1u 10.31m 0 2u
  let iin = -i(vsup)*1000
  let margin = v(xdut.lock) - v(vin)/2
  let peak = -1
  let trelease = -1
  meas tran peak max iin from=0 to=10.31m
  meas tran trelease when margin=0 fall=1 td=0.5m
  if peak < 0 | trelease < 0
    echo "Error: a lockout measure failed"
    quit 1
  end

  * a second release, or a lock after the first, is chatter
  let second = -1
  let relock = -1
  meas tran second when margin=0 fall=2 td=0.5m
  meas tran relock when margin=0 rise=1 td=$&trelease
  let edges = 1
  if second > 0
    let edges = edges + 1
  end
  if relock > 0
    let edges = edges + 1
  end
  let vrelease = -1
  let vdip = -1
  meas tran vrelease find v(vin) at=trelease
  meas tran vdip min v(vin) from=$&trelease to=10.31m
  echo "source_edges_{$ohm}ohm = $&edges"
  echo "source_peak_{$ohm}ohm_ma = $&peak"
  echo "source_release_{$ohm}ohm_v = $&vrelease"
  echo "source_vin_min_{$ohm}ohm_v = $&vdip"
end
.endc
.end
