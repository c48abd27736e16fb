* limit_pin : short-circuit current with the REXT pin shorted or at 10 kOhm
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

* R_EXT as a conductance, 10 kOhm and then 1 mOhm, the second plateau
* starting from the first one's solution rather than from scratch
BREXT rext 0 i = v(rext)*v(grext)
VGREXT grext 0 pwl(0 1e-4 100u 1e-4 110u 1e3 300u 1e3)

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm, 1 uF with 20 mOhm beside it
VHOLD vhold 0 0
RHOLD vhold vout 50m
CO    vesr 0 1u
RESR  vout vesr 20m

.control
save i(vhold)
tran 1u 300u 0 10u

* the follower current cap holds the limit in both
foreach tread 99.999u 299.999u
  meas tran ishort find i(vhold) at=$tread
  if ishort = 0
    echo "limit_pin: no current read at $tread"
    quit 1
  end
  let isc = ishort*1000
  echo "isc_pin_short_ma = $&isc"
  let ishort = 0
end
.endc
.end
