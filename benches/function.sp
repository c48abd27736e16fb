* function : start-up, regulation at 30 mA, output short and recovery
.include spice/lulldolimit.spice

* supply ramps in 100 us
VIN   vin  0 pwl(0 0 10u 0 110u {vdd})
* reference and bias through real source impedances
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
* output short to VSS for 200 us, 1 us edges
* Gear integration, because the 70 ns output time constant against the
* short's edges makes the trapezoidal rule ring VOUT below ground.
.options method=gear
RSH  vout 0 r='time < 599u ? 1e9 : time < 600u ? 1e9*exp((599u-time)/1u*23) + 0.05 : time < 800u ? 0.05 : time < 801u ? 0.05*exp((time-800u)/1u*23.7) : 1e9'

.control
save v(vout) v(vin) i(VIN) v(xdut.gate) v(xdut.xls.cmp) v(xdut.xls.clg) v(rext)
tran 0.2u 1.6m 0 0.5u
meas tran vreg1 avg v(vout) from=550u to=590u
meas tran vreg2 avg v(vout) from=1500u to=1580u
meas tran tup when v(vout)=3.201 rise=1
meas tran ishort avg i(VIN) from=750u to=790u
meas tran ipeak min i(VIN) from=599u to=800u
let e1 = (vreg1/3.3 - 1)*100
let e2 = (vreg2/3.3 - 1)*100
let su = (tup - 10u)*1e6
let ish = -ishort*1000
let ipk = -ipeak*1000
echo "vout_error_pct = $&e1"
echo "vout_error_pct = $&e2"
echo "startup_us = $&su"
echo "short_ma = $&ish"
echo "short_peak_ma = $&ipk"

* lowest VOUT over the short's falling edge, where only resistors and
* capacitors hold it
let vedge = -1
meas tran vedge min v(vout) from=599.7u to=600.6u
if vedge = -1
  echo "Error: no VOUT over the short's edge"
  quit 1
end
let vedge_mv = vedge*1000
echo "vout_short_edge_mv = $&vedge_mv"
wrdata function.txt v(vout) v(xdut.gate) v(xdut.xls.cmp) v(xdut.xls.clg) v(rext)
wrdata function_supply.txt v(vin) i(vin)
.endc
.end
