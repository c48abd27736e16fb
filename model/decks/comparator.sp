* comparator : reference mirror and comparator trip at the limit
.include header.spice
.include cells.spice
.include values.spice

VIN   vin  0 {vdd}
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

XBIAS vina 0 ibias ibea iblb ibls bias
XLS   vina 0 vout rdrain iref gate ibls limit_sense
RVINA vin vina 2
VIBEA ibea 0 0.9
VIBLB iblb 0 0.9

* output shorted, reference current from the buffer bench
VOUT  vout 0 0
IREF  0 iref {iref}

* the replica as a current, the pass gate held where the array carries it
IREP  vin rdrain 0
VGATE gate 0 {vgate}

.control
save v(vin) v(rdrain) v(xls.clg) v(xls.cmp) @m.xls.xnb2.msky130_fd_pr__nfet_g5v0d10v5[id]
let nominal = 23.5*@iref[dc]
let from = 0.9*nominal
let to = 1.1*nominal
let step = (to - from)/400
dc irep $&from $&to $&step

* the comparator's gain is high, so the trip is taken where its output
* crosses half the supply
let half = v(vin)[0]/2
meas dc irep_trip when v(xls.clg) = $&half fall=1
meas dc ixnb2 find @m.xls.xnb2.msky130_fd_pr__nfet_g5v0d10v5[id] when v(xls.clg) = $&half fall=1
meas dc vrdrain find v(rdrain) when v(xls.clg) = $&half fall=1
echo "irep_trip_a = $&irep_trip"
echo "ixnb2_a = $&ixnb2"
echo "vrdrain_v = $&vrdrain"
.endc
.end
