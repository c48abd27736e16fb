* limit : short-circuit current against R_EXT, output held at 0 V
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

* R_EXT as a conductance stepped in time, 1.25 V / R_EXT = 0 to 20 uA
* Each plateau starts from the last solution.  An op at each R_EXT would
* climb the gmin ladder from scratch through the 600 extracted transistors,
* which costs about twice this transient.  200 us settles every step to
* the op's value within 0.1%.
BREXT rext 0 i = v(rext)*v(grext)
VGREXT grext 0 pwl(0 1e-12 200u 1e-12 210u 4e-6 400u 4e-6 410u 8e-6 600u 8e-6 610u 12e-6 800u 12e-6 810u 16e-6 1000u 16e-6)

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm, 1 uF with 20 mOhm beside it
VHOLD vhold 0 0
RHOLD vhold vout 50m
CO    vesr 0 1u
RESR  vout vesr 20m

.control
save i(vhold) v(rext) v(xdut.xls.cmp) v(xdut.gate)

* Gear, because trapezoidal integration left a ringing of 0.15% peak to
* peak in the short current at the end of the 5 uA plateau
option method=gear
tran 1u 1000u 0 10u

* I_REXT 0 to 20 uA in 5 uA steps, 0 being the open pin, each read at the
* end of its plateau
let isc = vector(5)
foreach step 0 1 2 3 4
  let tread = ($step + 1)*200e-6 - 1e-9
  meas tran ishort find i(vhold) at=$&tread
  if ishort = 0
    echo "limit: no current read at step $step"
    quit 1
  end
  let isc[$step] = ishort*1000
  let ishort = 0
end
let isc_open_ma = isc[0]
let isc_5u_ma   = isc[1]
let isc_10u_ma  = isc[2]
let isc_15u_ma  = isc[3]
let isc_20u_ma  = isc[4]
echo "isc_open_ma = $&isc_open_ma"
echo "isc_5u_ma = $&isc_5u_ma"
echo "isc_10u_ma = $&isc_10u_ma"
echo "isc_15u_ma = $&isc_15u_ma"
echo "isc_20u_ma = $&isc_20u_ma"

* straight-line fit over the five steps, departure in % of the fitted 20 uA value
let irext = vector(5)*5
let xm = mean(irext)
let ym = mean(isc)
let slope = mean((irext - xm)*(isc - ym))/mean((irext - xm)*(irext - xm))
let fit = ym + slope*(irext - xm)
let departure = vecmax(abs(isc - fit))
let full = ym + slope*(20 - xm)
let isc_linearity_pct = 100*departure/full
let gain_ma_per_ua = slope
echo "isc_linearity_pct = $&isc_linearity_pct"
echo "isc_slope_ma_per_ua = $&gain_ma_per_ua"
.endc
.end
