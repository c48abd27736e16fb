* replica : matching floor and array ratio over a VOUT ramp
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* output held through 50 mOhm, 1 uF with 20 mOhm beside it
* VOUT rises from 0 to 3.4 V, slowest from 0.7 to 1.2 V where the floor lies
VHOLD vhold 0 pwl(0 0 1 0 3 0.7 33 1.2 42 3.4)
RHOLD vhold vout 50m
CO    vesr 0 1u
RESR  vout vesr 20m

.control
save v(vout) v(xdut.voutp) v(xdut.rdrain) i(v.xdut.vird) i(vhold)

* VOUT rises at 17 mV/s across the floor and 250 mV/s above it, so each
* step starts from the last solution and the figures read as those of a DC
* sweep, which would run a gmin ladder at every point
tran 200m 42 0 200m

* an unfinished ramp leaves the floor unchecked
if vecmax(v(vout)) < 3.39
  echo "error: VOUT ramp incomplete"
  quit 1
end

* the floor is the highest VOUT at which the error still exceeds 20 mV
let error = v(xdut.rdrain) - v(xdut.voutp)
let floor = vecmax(v(vout)*(abs(error) gt 0.02))
echo "floor_v = $&floor"

* replica current against pass current / 250 at VOUT 0 V, where the
* divider carries nothing and all of i(vhold) is the pass current
* the first point is the transient's DC solution at 0 V
let ratio = (i(v.xdut.vird)/i(vhold)*250 - 1)*100
let ratio_0v = ratio[0]
let rdrain_0v = v(xdut.rdrain)[0]
let ipass_0v = i(vhold)[0]*1000
echo "replica_error_pct = $&ratio_0v"
echo "rdrain_at_0v_v = $&rdrain_0v"
echo "ipass_at_0v_ma = $&ipass_0v"
.endc
.end
