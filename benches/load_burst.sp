* load_burst : 30 mA bursts after start-up and after a release
.include spice/lulldolimit.spice

* supply ramps in 100 us, no load until the first burst
VIN   vin  0 pwl(0 0 10u 0 110u {vdd})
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

* 30 mA from 1 ms after VIN is up, released, and applied again 300 us later
* 1 us edges; the second burst lasts 1 ms so that its end is settled
.param tfirst   = 1110u
.param trelease = 1410u
.param tsecond  = 1710u
RLOAD vout 0 r='3.3 / (1n + 30m*(time < tfirst ? 0 : time < tfirst + 1u ? (time - tfirst)/1u :
+ time < trelease ? 1 : time < trelease + 1u ? (trelease + 1u - time)/1u :
+ time < tsecond ? 0 : time < tsecond + 1u ? (time - tsecond)/1u : 1))'

.control
save v(vout) v(xdut.gate) v(xdut.xea.n1) v(xdut.xea.cx) v(xdut.xls.clg) v(xdut.xls.cmp)
tran 0.1u 2710u 0 0.5u

* settled 30 mA value at the end of the long burst, and the lowest VOUT
* during each burst
let vsettled = -1
let vdip1 = -1
let vdip2 = -1
let vidle1 = -1
let vidle2 = -1
meas tran vsettled avg v(vout) from=2660u to=2710u
meas tran vdip1    min v(vout) from=1110u to=1410u
meas tran vdip2    min v(vout) from=1710u to=2710u
meas tran vidle1   avg v(vout) from=1100u to=1110u
meas tran vidle2   avg v(vout) from=1700u to=1710u
if vsettled < 0 | vdip1 < 0 | vdip2 < 0 | vidle1 < 0 | vidle2 < 0
  echo "Error: a load-burst measure failed"
  quit 1
end

let dip1 = (vsettled - vdip1)*1000
let dip2 = (vsettled - vdip2)*1000
let over1 = (vidle1 - vsettled)*1000
let over2 = (vidle2 - vsettled)*1000
echo "burst_dip_mv = $&dip1"
echo "burst_dip_mv = $&dip2"
echo "burst_dip_startup_mv = $&dip1"
echo "burst_dip_release_mv = $&dip2"
echo "idle_above_30ma_startup_mv = $&over1"
echo "idle_above_30ma_release_mv = $&over2"
wrdata load_burst.txt v(vout) v(xdut.gate) v(xdut.xea.n1) v(xdut.xea.cx) v(xdut.xls.clg) v(xdut.xls.cmp)
.endc
.end
