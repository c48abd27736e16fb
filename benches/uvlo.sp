* uvlo : lockout thresholds on a slow VIN ramp up and down

* VIN from 0 to 4 V and back to 2 V at 1 V/ms, through the 2 Ohm strap
* The run starts at 0 V, because an operating point inside the hysteresis
* band could settle in either state.
VSUP  vsup 0 pwl(0 0 4m 4 4.5m 4 6.5m 2)
RSUP  vsup vin 2
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

* the bias block's other outputs into their diodes
XBIAS vin 0 ibias ibea iblb ibls ibuv bias
XDEA  ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XDLB  iblb iblb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDLS  ibls ibls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58

XUV   vin 0 vref ibuv lock lockb uvlo

* next stage, the devices that LOCK and LOCKB drive in the regulator
XNL   ibea  lock  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLC  clg   lock  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKL  kg    lockb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
RCLG  vin   clg   1Meg
RKG   kg    0     1Meg

.control
save v(vin) v(lock)
tran 1u 6.5m 0 2u

* LOCK is at VIN while locked and near VSS when released
let margin = v(lock) - v(vin)/2
let vrise = -1
let vfall = -1
meas tran vrise find v(vin) when margin=0 fall=1 td=0.5m
meas tran vfall find v(vin) when margin=0 rise=1 td=4m
if vrise < 0 | vfall < 0
  echo "Error: a lockout threshold was not found"
  quit 1
end
let hysteresis = vrise - vfall
echo "uvlo_rise_v = $&vrise"
echo "uvlo_fall_v = $&vfall"
echo "uvlo_hysteresis_v = $&hysteresis"

.endc
.end
