* limit_heat : limit bench with the replica current scaled by replica_gain
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

* R_EXT stepped in time as in the limit bench, 1.25 V / R_EXT = 0 to 20 uA
BREXT rext 0 i = v(rext)*v(grext)
VGREXT grext 0 pwl(0 1e-12 200u 1e-12 210u 4e-6 400u 4e-6 410u 8e-6 600u 8e-6 610u 12e-6 800u 12e-6 810u 16e-6 1000u 16e-6)

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm, 1 uF with 20 mOhm beside it
VHOLD vhold 0 0
RHOLD vhold vout 50m
CO    vesr 0 1u
RESR  vout vesr 20m

* warmer replica units
* FHEAT puts (replica_gain - 1) times the current through the top cell's VIRD
* probe into RDRAIN, because the kit's BSIM4 takes no temperature offset on
* one instance.  The comparator then sees replica_gain times the replica
* current while the replica units keep their own bias.  The flattened names
* leave the top cell as it is.
FHEAT 0 xdut.rdrain v.xdut.vird {replica_gain - 1}

* Gear integration, because trapezoidal rings from step to step on the 10 us
* steps of the plateaus by up to 0.15% of the current at 5 uA, as much as
* the shift read here.
.options method=gear

.control
save i(vhold) i(v.xdut.vird) v(xdut.vinp) v(xdut.gate) v(xdut.rdrain) v(xdut.voutp)
tran 1u 1000u 0 10u

* short current and the array's bias at the end of each plateau, each
* figure named with its I_REXT in uA at the end
foreach irext 0 5 10 15 20
  let tread = ($irext/5 + 1)*200e-6 - 1e-9
  let ishort = 0
  let ireplica = 0
  let vinp = 0
  let vgate = 0
  let vrdrain = 0
  let voutp = 0
  meas tran ishort find i(vhold) at=$&tread
  meas tran ireplica find i(v.xdut.vird) at=$&tread
  meas tran vinp find v(xdut.vinp) at=$&tread
  meas tran vgate find v(xdut.gate) at=$&tread
  meas tran vrdrain find v(xdut.rdrain) at=$&tread
  meas tran voutp find v(xdut.voutp) at=$&tread
  if ishort = 0 or ireplica = 0 or vinp = 0 or vgate = 0 or vrdrain = 0 or voutp = 0
    echo "limit_heat: a measure failed at I_REXT $irext uA"
    quit 1
  end
  let isc_ma = ishort*1000
  let replica_ua = ireplica*1e6
  let vsg_v = vinp - vgate
  let replica_vsd_v = vinp - vrdrain
  let pass_vsd_v = vinp - voutp
  echo "isc_ma_$irext = $&isc_ma"
  echo "replica_ua_$irext = $&replica_ua"
  echo "vsg_v_$irext = $&vsg_v"
  echo "replica_vsd_v_$irext = $&replica_vsd_v"
  echo "pass_vsd_v_$irext = $&pass_vsd_v"
end
.endc
.end
