* ============================================================================
* uvlo.spice : undervoltage lockout of VIN against VREF
* ============================================================================
.subckt uvlo VIN VSS VREF IB LOCK LOCKB

* Power-up. The release comes at VIN = 2.64 x VREF while VREF is at least
* 0.38 x VIN. A later reference, down to 0.3 x VIN, holds the lock until
* VREF reaches the threshold of XNV. IBIAS may come at any point, and the
* block stays locked without it.

* ----------------------------------------------------------------------------
* VIN divider
* ----------------------------------------------------------------------------

* 42 units of about 47.6 kOhm, 2.0 MOhm in all
* While locked, XNH shorts the bottom 5 units and the lockout releases at
* 1.25 V * 37/14 = 3.30 V. Released, it locks again at 1.25 V * 42/19 = 2.76 V.
XT01 VIN  T01  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT02 T01  T02  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT03 T02  T03  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT04 T03  T04  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT05 T04  T05  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT06 T05  T06  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT07 T06  T07  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT08 T07  T08  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT09 T08  T09  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT10 T09  T10  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT11 T10  T11  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT12 T11  T12  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT13 T12  T13  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT14 T13  T14  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT15 T14  T15  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT16 T15  T16  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT17 T16  T17  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT18 T17  T18  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT19 T18  T19  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT20 T19  T20  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT21 T20  T21  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT22 T21  T22  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XT23 T22  DIV  VSS sky130_fd_pr__res_high_po w=0.35 l=52

XM01 DIV  M01  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM02 M01  M02  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM03 M02  M03  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM04 M03  M04  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM05 M04  M05  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM06 M05  M06  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM07 M06  M07  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM08 M07  M08  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM09 M08  M09  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM10 M09  M10  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM11 M10  M11  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM12 M11  M12  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM13 M12  M13  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XM14 M13  DB   VSS sky130_fd_pr__res_high_po w=0.35 l=52

XB01 DB   B01  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XB02 B01  B02  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XB03 B02  B03  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XB04 B03  B04  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XB05 B04  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=52

* end dummies
XD1  VSS  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=52
XD2  VSS  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=52

* hysteresis switch, on while locked
XNH   DB   LOCK VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* bias diode and tail, 1 uA from the bias block
XND   IB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XNT   TAIL IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* input pair, 20 um2 each for about 1.5 mV of offset (1 sigma)
XNA   DA   DIV  TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2  ad=2.9   as=2.9   pd=20.58 ps=20.58
XNB   RUN  VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2  ad=2.9   as=2.9   pd=20.58 ps=20.58

* mirror load, diode on the DIV side
* RUN rises toward VIN once DIV is above VREF. Below that, and whenever the
* mirror has too little VIN to conduct, XNB holds RUN at the tail, about
* 0.3 V, where XNR is off. An output on the other side floated high below
* 0.9 V of VIN at 125 C and let the stack release.
XPR   DA   DA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XPX   RUN  DA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Lock output
* ----------------------------------------------------------------------------

* pull-up, 0.25 uA at 2.8 V to 1.8 uA at 5.5 V
* It needs no bias, so LOCK follows VIN from power-up until the release
* stack below pulls it down.
XPU1  LOCK VSS  U1   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12  as=0.12  pd=1.42  ps=1.42
XPU2  U1   VSS  U2   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12  as=0.12  pd=1.42  ps=1.42
XPU3  U2   VSS  U3   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12  as=0.12  pd=1.42  ps=1.42
XPU4  U3   VSS  VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12  as=0.12  pd=1.42  ps=1.42

* LOCK tracking on a fast VIN ramp
* Below about 1.3 V the stack above carries only nanoamps, and on a 100 us
* ramp LOCK lagged VIN far enough to let the gate sink run. About 0.4 pF to
* VIN holds LOCK near 0.85 x VIN on such a ramp. A 1.8 V/us line step puts
* 0.7 uA into LOCK, well within what the release stack sinks.
XCL   LOCK VIN  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* release stack
* LOCK falls only while the comparator has its bias (XNQ, up to 4 uA) and
* VREF is up (XNV). With VREF below about 0.64 V (ss_hot) to 0.96 V
* (ss_cold), XNV carries less than the pull-up, so a late reference holds
* the lock even though DIV is then above it.
XNR   LOCK RUN  SR   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XNV   SR   VREF SQ   VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XNQ   SQ   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=16   l=4  ad=4.64  as=4.64  pd=32.58 ps=32.58

* lock pull-up while the comparator trips
* On a fast fall to about 1 V, XCL drags LOCK below VSS faster than the
* stack above can raise it, so the lock never asserted, the error amplifier
* held the gate low, and the pass drew 86 mA (ss_cold) as VIN came back.
* XPUR lifts LOCK with VIN once RUN is low and is off while released.
XPUR  LOCK  RUN  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4  ad=0.12  as=0.12  pd=1.42  ps=1.42

* LOCKB for the keeper
XPI   LOCKB LOCK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XNI   LOCKB LOCK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends uvlo
