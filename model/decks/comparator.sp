* comparator : reference mirror and comparator trip at the limit
.include header.spice
.include cells.spice
.include values.spice
.include devices.spice

VIN   vin  0 {vdd}
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

XBIAS vina 0 ibias ibea iblb ibls ibuv bias
XLS   vina 0 vout rdrain iref gate ibls lock vina 0 limit_sense
RVINA vin vina 2
VIBEA ibea 0 0.9
VIBLB iblb 0 0.9
VIBUV ibuv 0 0.9

* lockout released
VLOCK lock 0 0

* output shorted, reference current from the buffer bench
VOUT  vout 0 0
IREF  0 iref {iref}

* the replica as a current, the pass gate held where the array carries it
IREP  vin rdrain 0
VGATE gate 0 {vgate}

.control
save v(vin) v(rdrain) v(xls.clg) @m.xls.xnb2.msky130_fd_pr__nfet_g5v0d10v5[id]
let nominal = 23.5*@iref[dc]
let half = @vin[dc]/2
let low = nominal*0.97
let high = nominal*1.03
let coarse_step = nominal*1e-3
let fine_step = nominal*2e-5

* the comparator's gain is high, so the trip is taken where its output
* crosses half the supply, first in a coarse sweep and then in a fine one
* of 4 nA steps
dc irep $&low $&high $&coarse_step
meas dc coarse when v(xls.clg) = $&half fall=1
let from = coarse - nominal*1e-3
let to = coarse + nominal*1e-3
dc irep $&from $&to $&fine_step
meas dc irep_trip when v(xls.clg) = $&half fall=1
meas dc ixnb2 find @m.xls.xnb2.msky130_fd_pr__nfet_g5v0d10v5[id] when v(xls.clg) = $&half fall=1
meas dc vrdrain find v(rdrain) when v(xls.clg) = $&half fall=1
echo "irep_trip_a = $&irep_trip"
echo "ixnb2_a = $&ixnb2"
echo "vrdrain_v = $&vrdrain"

* each transistor's threshold 1 mV up in turn, for the mismatch budget
foreach device $devices
  let before = @{$device}[delvto]
  set restore = "$&before"
  alter @{$device}[delvto] = before + 1m
  dc irep $&low $&high $&coarse_step
  meas dc coarse when v(xls.clg) = $&half fall=1
  let from = coarse - nominal*1e-3
  let to = coarse + nominal*1e-3
  dc irep $&from $&to $&fine_step
  meas dc irep_trip when v(xls.clg) = $&half fall=1
  meas dc ixnb2 find @m.xls.xnb2.msky130_fd_pr__nfet_g5v0d10v5[id] when v(xls.clg) = $&half fall=1
  echo "step $device irep_trip_a = $&irep_trip"
  echo "step $device ixnb2_a = $&ixnb2"
  alter @{$device}[delvto] = $restore
end
.endc
.end
