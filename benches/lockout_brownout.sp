* lockout_brownout : 30 mA brown-out below the falling threshold
.include spice/lulldolimit.spice

* up in 100 us, down to 2.5 V in 10 us at 1 ms, held 200 us, back in 10 us
VIN   vin  0 pwl(0 0 10u 0 110u {vdd} 1m {vdd} 1.01m 2.5 1.21m 2.5 1.22m {vdd})
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
* I_REXT 20 uA
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm, 110 Ohm load
CO   vesr 0 1u
RESR vout vesr 20m
RL   vout 0 110

.control
save i(vin) v(vin) v(vout) v(xdut.lock)
tran 0.5u 2m 0 1u
let iin = -i(vin)*1000
let margin = v(xdut.lock) - v(vin)/2
let tlock = -1
let trelease = -1
let vmin = -1
let tback = -1
let peak = -1
let vend = -1
meas tran tlock when margin=0 rise=1 td=0.5m
meas tran trelease when margin=0 fall=1 td=1.01m
meas tran vmin min v(vout) from=1m to=1.22m
meas tran tback when v(vout)=3.201 rise=1 td=1.21m
meas tran peak max iin from=1.21m to=2m
meas tran vend avg v(vout) from=1.9m to=2m
if tlock < 0 | trelease < 0 | vmin < 0 | tback < 0 | peak < 0 | vend < 0
  echo "Error: a brown-out measure failed"
  quit 1
end
let vlock = -1
meas tran vlock find v(vin) at=tlock
let restart = (tback - 1.21m)*1e6
let error = (vend/3.3 - 1)*100
echo "brownout_lock_v = $&vlock"
echo "brownout_vout_min_v = $&vmin"
echo "brownout_restart_us = $&restart"
echo "brownout_peak_ma = $&peak"
echo "brownout_error_pct = $&error"
.endc
.end
