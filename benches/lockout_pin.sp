* lockout_pin : start-up into a shorted output with the REXT pin shorted
.include spice/lulldolimit.spice

* supply ramps in 100 us, and then in 10 ms
.param tramp = 100u
VIN   vin  0 pwl(0 0 10u 0 {10u + tramp} {vdd})
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 1m

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm, 1 uF with 20 mOhm beside it
CO   vesr 0 1u
RESR vout vesr 20m
RSH  vout 0 0.05

.control
save i(vin) v(vin) v(xdut.lock)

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
echo "pin_peak_100us_ma = $&peak"
echo "pin_settled_100us_ma = $&settled"

alterparam tramp = 10m
reset
tran 1u 10.31m 0 2u
let iin = -i(vin)*1000
let peak = -1
let settled = -1
meas tran peak max iin from=0 to=10.31m
meas tran settled avg iin from=10.26m to=10.31m
if peak < 0 | settled < 0
  echo "Error: a slow start-up measure failed"
  quit 1
end
echo "pin_peak_10ms_ma = $&peak"
echo "pin_settled_10ms_ma = $&settled"
.endc
.end
