* pin : REXT pin error, return current ratio and follower cap, no load
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

* R_EXT as a conductance stepped in time: I_REXT 0 to 20 uA, then the pin
* shorted.  Each plateau starts from the last solution, which is about
* twice as fast as an op at each step through the extracted array.
BREXT rext 0 i = v(rext)*v(grext)
VGREXT grext 0 pwl(0 1e-12 100u 1e-12 110u 4e-6 200u 4e-6 210u 8e-6 300u 8e-6 310u 12e-6 400u 12e-6 410u 16e-6 500u 16e-6 510u 1e3 600u 1e3)

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm, no load
CO   vesr 0 1u
RESR vout vesr 20m

.control
save v(rext) v(vref) v(grext) i(v.xdut.xlb.vpb) i(v.xdut.viref)
tran 1u 600u 0 5u

* each step read at the end of its plateau
let pin_error = v(rext) - v(vref)
let irext = v(rext)*v(grext)
let ifollow = -i(v.xdut.xlb.vpb)
let iref = i(v.xdut.viref)
foreach ua 0 5 10 15 20
  let tread = ($ua/5 + 1)*100e-6 - 1e-9
  meas tran error find pin_error at=$&tread
  meas tran ipin find irext at=$&tread
  meas tran ifol find ifollow at=$&tread
  meas tran iret find iref at=$&tread
  if ifol = 0
    echo "pin: no current read at $ua uA"
    quit 1
  end
  let error_mv = error*1000
  let ratio = (iret/((ipin + 1e-6)/2) - 1)*100
  let mirror = (iret/(ifol/2) - 1)*100
  echo "vpin_error_mv = $&error_mv"
  echo "iref_error_{$ua}ua_pct = $&ratio"
  echo "return_mirror_{$ua}ua_pct = $&mirror"
  let ifol = 0
end

* pin shorted to VSS
meas tran icap find ifollow at=599.999u
let cap = icap*1e6
echo "cap_ua = $&cap"
.endc
.end
