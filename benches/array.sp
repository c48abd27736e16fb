* array : replica current against pass / 250 at equal drain voltages

* Four copies of the array, two gate drives by two drain voltages.  The
* drains sit at 0 V, the short that the limit guards, and 0.4 V under VIN,
* near dropout.  Each figure is the replica's current times 250 over the
* pass device's, less one, in percent.
.param vsg_low  = 1.3
.param vsg_high = 2.0
.param vds_low  = 0.4

VIN   vin 0 {vdd}
VGLS  glow  0 {vdd - vsg_low}
VGHS  ghigh 0 {vdd - vsg_high}
VNEAR near  0 {vdd - vds_low}

* pass drains and replica drains on separate sources at the same voltage,
* the VSENSE tap on the pass drains
VP1 p1 0 0
VR1 r1 0 0
VP2 p2 0 0
VR2 r2 0 0
VP3 p3 near 0
VR3 r3 near 0
VP4 p4 near 0
VR4 r4 near 0

X1 vin glow  p1 r1 p1 pass_array
X2 vin ghigh p2 r2 p2 pass_array
X3 vin glow  p3 r3 p3 pass_array
X4 vin ghigh p4 r4 p4 pass_array

.control
save i(vp1) i(vr1) i(vp2) i(vr2) i(vp3) i(vr3) i(vp4) i(vr4)
op
let short_low   = (250*i(vr1)/i(vp1) - 1)*100
let short_high  = (250*i(vr2)/i(vp2) - 1)*100
let near_low    = (250*i(vr3)/i(vp3) - 1)*100
let near_high   = (250*i(vr4)/i(vp4) - 1)*100
let pass_short  = i(vp2)*1000
let worst = short_low
if abs(short_high) > abs(worst)
  let worst = short_high
end
if abs(near_low) > abs(worst)
  let worst = near_low
end
if abs(near_high) > abs(worst)
  let worst = near_high
end
echo "replica_error_short_low_pct = $&short_low"
echo "replica_error_short_high_pct = $&short_high"
echo "replica_error_near_low_pct = $&near_low"
echo "replica_error_near_high_pct = $&near_high"
echo "pass_short_high_ma = $&pass_short"
echo "replica_error_pct = $&worst"
.endc
.end
