* lockout_up : VIN swept from 0 to 3.7 V into a short, REXT pin open
.include spice/lulldolimit.spice

* 0.37 V/ms, pin open
VIN   vin  0 pwl(0 0 10u 0 10.01m 3.7)
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 1e12

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm, 1 uF with 20 mOhm beside it
CO   vesr 0 1u
RESR vout vesr 20m
RSH  vout 0 0.05

.control
save i(vin) v(vin) v(xdut.lock)
tran 1u 10.31m 0 2u
let iin = -i(vin)*1000
let margin = v(xdut.lock) - v(vin)/2
let trelease = -1
meas tran trelease when margin=0 fall=1 td=0.5m
if trelease < 0
  echo "Error: the lockout did not release"
  quit 1
end

* supply current while locked, up to 5 us before the release
let tlocked = trelease - 5u
let locked = -1
let peak = -1
let settled = -1
let vrelease = -1
meas tran locked max iin from=0 to=$&tlocked
meas tran peak max iin from=0 to=10.31m
meas tran settled avg iin from=10.26m to=10.31m
meas tran vrelease find v(vin) at=trelease
if locked < 0 | peak < 0 | settled < 0 | vrelease < 0
  echo "Error: a lockout measure failed"
  quit 1
end
echo "up_locked_peak_ma = $&locked"
echo "up_peak_ma = $&peak"
echo "up_settled_ma = $&settled"
echo "up_release_v = $&vrelease"
.endc
.end
