* buffer : REXT pin, floor sink and return mirror at I_REXT 15 uA
.include header.spice
.include cells.spice
.include devices.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

XBIAS vina 0 ibias ibea iblb ibls ibuv bias
XLB   vina 0 vref rext iblb irb limit_buffer
RVINA vin vina 2
REXT  rext 0 {vref/15u}

* reference mirror diode and the other blocks' bias diodes, as sources
* the return mirror's cascode holds its output, so 0.9 V stands for the
* diode at every corner
VIREF irb  0 0.9
VIBEA ibea 0 0.9
VIBLS ibls 0 0.9
VIBUV ibuv 0 0.9

.control
op
let vpin = v(rext)
let vreference = v(vref)
let ifollower = -i(v.xlb.vpb)
let rext = @rext[resistance]
let iref = i(viref)
echo "vpin_v = $&vpin"
echo "vref_v = $&vreference"
echo "ifollower_a = $&ifollower"
echo "rext_ohm = $&rext"
echo "iref_a = $&iref"

* each transistor's threshold 1 mV up in turn, for the mismatch budget
foreach device $devices
  let before = @{$device}[delvto]
  set restore = "$&before"
  alter @{$device}[delvto] = before + 1m
  op
  let vpin = v(rext)
  let ifollower = -i(v.xlb.vpb)
  let iref = i(viref)
  echo "step $device vpin_v = $&vpin"
  echo "step $device ifollower_a = $&ifollower"
  echo "step $device iref_a = $&iref"
  alter @{$device}[delvto] = $restore
end
.endc
.end
