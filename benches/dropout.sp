* dropout : dropout and replica drain error over a VIN ramp
.include spice/lulldolimit.spice

* DC at the corner's supply, then VIN ramped down from the top of its range
VIN   vin  0 dc {vdd} pwl(0 5.5 1 5.5 201 3)
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm, 110 Ohm load
CO   vesr 0 1u
RESR vout vesr 20m
RL   vout 0 110

.control
save v(vin) v(vout) v(xdut.voutp) v(xdut.rdrain) v(xdut.xls.cmp) v(xdut.vina) v(xdut.xls.clg)
op
echo "vout_vdd_v = $&v(vout)"

* VIN falls at 12.5 mV/s, so each step starts from the last solution and the
* figures read as those of a DC sweep, which would run a gmin ladder at every
* point. A 20 ms ramp read 0.5 mV low on dropout and coupled tens of mV onto
* the clamp gate through its Miller capacitor.
tran 200m 201 0 200m

* dropout point, VOUT 2% below its value at 5 V
let vnominal = -1
let vin_drop = -1
meas tran vnominal find v(vout) when v(vin)=5 fall=1
let vlow = 0.98*vnominal
meas tran vin_drop find v(vin) when v(vout)=$&vlow fall=1
if vnominal < 0 | vin_drop < 0
  echo "error: dropout point not found"
  quit 1
end
let dropout = (vin_drop - vlow)*1000
echo "vout_5v_v = $&vnominal"
echo "dropout_mv = $&dropout"

* replica drain against the pass drain, 5.5 V down to the dropout point
* 10 mV past the point is kept, so the point itself is always covered
let inside = v(vin) ge (vin_drop - 10m)
let error = (v(xdut.rdrain) - v(xdut.voutp))*1000*inside
let error_high = vecmax(error)
let error_low = vecmin(error)
if abs(error_low) > abs(error_high)
  let worst = error_low
else
  let worst = error_high
end
echo "rdrain_error_mv = $&worst"

* comparator input and clamp gate drive
let cmp_max = vecmax(v(xdut.xls.cmp)*inside)
let clamp_max = vecmax((v(xdut.vina) - v(xdut.xls.clg))*inside)
echo "cmp_max_v = $&cmp_max"
echo "clamp_vsg_max_v = $&clamp_max"
.endc
.end
