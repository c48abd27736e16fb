* restart : brown-out release with the output charged
.include spice/lulldolimit.spice

* up in 100 us, down to vdip in 10 us at 500 us, held 100 us, back in 10 us
.param vdip = 2.0
VIN   vin  0 pwl(0 0 10u 0 110u {vdd} 500u {vdd} 510u {vdip} 610u {vdip} 620u {vdd})
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
* I_REXT 20 uA
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 mA at 3.3 V, 1 uF with 20 mOhm
CO   vesr 0 1u
RESR vout vesr 20m
RL   vout 0 3.3k

.control
save i(vin) v(vin) v(vout) v(xdut.gate) v(xdut.xls.clg) v(xdut.lock) i(v.xdut.xls.vpc)
let worst = 0
let worst_cmp = 0

* The dip sets the output's charge at the release: VOUT falls to about
* vdip through the pass device, and 2.6 V leaves it nearly full. The peak
* is taken from the start of VIN's return, because a lockout that failed
* to assert in the dip lets the pass conduct before the release.
foreach dip 2.6 2.0 1.0 0.0
  alterparam vdip = $dip
  reset
  tran 0.1u 1m 0 0.2u
  let iin = -i(vin)*1000
  let icmp = i(v.xdut.xls.vpc)*1e9
  let peak = -1
  let vrel = -1
  let trel = -1
  let cmp = -1
  let tback = -1
  meas tran trel when v(xdut.lock)=1.5 fall=1 td=610u
  meas tran vrel find v(vout) at=trel
  meas tran peak max iin from=610u to=1m
  meas tran cmp max icmp from=trel to=1m
  meas tran tback when v(vout)=3.201 rise=1 td=trel
  if peak < 0 | trel < 0 | vrel < 0 | cmp < 0 | tback < 0
    echo "Error: a restart measure failed at vdip $dip"
    quit 1
  end
  let back = (tback - trel)*1e6
  echo "restart_vout_{$dip}v_v = $&vrel"
  echo "restart_peak_{$dip}v_ma = $&peak"
  echo "restart_comparator_{$dip}v_na = $&cmp"
  echo "restart_back_{$dip}v_us = $&back"
  if peak > worst
    let worst = peak
  end
  if cmp > worst_cmp
    let worst_cmp = cmp
  end
  set file = "restart_{$dip}v.txt"
  wrdata $file iin v(vout) v(xdut.gate) v(xdut.xls.clg) v(vin) icmp
end
echo "restart_peak_ma = $&worst"
echo "restart_comparator_na = $&worst_cmp"
.endc
.end
