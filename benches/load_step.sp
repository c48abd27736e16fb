* load_step : 1 to 30 mA load step and release to no load
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
* I_REXT 20 uA
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm
CO   vesr 0 1u
RESR vout vesr 20m

* load, 1 mA, 30 mA from 100 us, none from 400 us, 1 us edges
.param tstep = 100u
.param trelease = 400u
RLOAD vout 0 r='3.3 / (1n + (time < tstep ? 1m : time < tstep + 1u ? 1m + 29m*(time - tstep)/1u :
+ time < trelease ? 30m : time < trelease + 1u ? 30m*(trelease + 1u - time)/1u : 0))'

.control
save v(vout)
tran 0.1u 3m 0 0.5u

* step, 1 to 30 mA
let vlight = -1
let vmin = -1
let vheavy = -1
meas tran vlight avg v(vout) from=80u to=100u
meas tran vmin min v(vout) from=100u to=400u
meas tran vheavy avg v(vout) from=380u to=400u

* release, 30 mA to no load
* The pass is off until the divider has drained the overshoot, so the error
* amplifier winds up and VOUT dips once before it settles. Ringing is the
* rebound above the settled value after that dip, as a share of the dip.
let vmax = -1
let tpeak = -1
let vrest = -1
let vdip = -1
meas tran vmax max v(vout) from=400u to=3m
let vpast = vmax - 0.1m
meas tran tpeak when v(vout)=$&vpast fall=1 from=400u to=3m
meas tran vrest avg v(vout) from=2.8m to=3m
meas tran vdip min v(vout) from=$&tpeak to=3m
let ringing = 0
if vrest - vdip > 1m
  let tdip = -1
  let vrebound = -1
  let vclimb = vdip + 0.1m
  meas tran tdip when v(vout)=$&vclimb rise=1 from=$&tpeak to=3m
  meas tran vrebound max v(vout) from=$&tdip to=3m
  if tdip < 0 | vrebound < 0
    echo "Error: no rebound found after the release dip"
  end
  let ringing = 100*(vrebound - vrest)/(vrest - vdip)
end

if vlight < 0 | vmin < 0 | vheavy < 0 | vmax < 0 | tpeak < 0 | vrest < 0 | vdip < 0
  echo "Error: a load-step measure failed"
end
let undershoot = (vlight - vmin)*1000
let overshoot = (vmax - vheavy)*1000
let dip = (vrest - vdip)*1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "release_dip_mv = $&dip"
echo "ringing_pct = $&ringing"
wrdata load_step.txt v(vout)
.endc
.end
