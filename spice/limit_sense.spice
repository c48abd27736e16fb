* ============================================================================
* limit_sense.spice : replica matching, current comparator and clamp
* ============================================================================
.subckt limit_sense VIN VSS VOUT RDRAIN IREF GATE IB LOCK LOCKB REG

* bias
XND   IB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XNP   PB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XPP   PB   PB   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58

* reference mirror, 4 to 94 (23.5)
* re-centred from 1 to 24: the replica bench finds the replica 2.0% below
* pass / 250 at VOUT 0 V (tt), so N * G is lowered by 2.1% to 2937
* every unit at the same 2.6 uA; mult sizes each single draw for its units
XNB1  IREF IREF VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4  m=4  mult=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB2  CMP  IREF VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4  m=94 mult=94 ad=4.64 as=4.64 pd=32.58 ps=32.58

* matching amplifier, 1 uA tail, a symmetrical OTA
* NMOS inputs reach a 1 V common mode; the two output mirrors let NG swing
* from about 0.2 V to VIN - 0.2 V, because XNM needs NG near 1 V in
* regulation, where the reference mirror holds CMP near VSS
XMT   MTL  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMA   MD   RDRAIN MTL VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMB   ME   VOUT MTL  VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
XML1  MD   MD   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XML2  NO   MD   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XML3  ME   ME   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XML4  MF   ME   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMN1  MF   MF   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMN2  NO   MF   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58

* Miller capacitor, NG to RDRAIN across XNM, with a nulling resistor
* crossover gm(OTA) / Cc, about 1 MHz with 15 uS and 2.3 pF, whatever the
* replica current; XNM's gm, 60 uS at 2 uA to 1 mS, only moves the second
* pole gm / C(RDRAIN), which stays above 20 MHz
* the 40 kOhm is above 1 / gm(XNM) at 2 uA, so the zero is in the left half
XCMM  RDRAIN NGC sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XRZM  NG   NGC  VSS sky130_fd_pr__res_high_po w=0.35 l=44

* loop probe at the OTA output, 0 V and 0 A in operation
* every path of the matching loop passes here: XNM, the Miller capacitor,
* and the return through the pass current and the VOUT strap
VPM   NG   NO   0
IPM   VSS  NO   0

* matching element, RDRAIN to the comparator node
XNM   RDRAIN NG CMP  VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58

* minimum branch current, 2 uA in at RDRAIN and 2 uA out at CMP
* keeps the matching loop's gain and poles bounded with no load
XPI   RDRAIN PB VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XNI   CMP  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator node wire
CCMPW CMP  VSS  0.1p

* comparator node resistance, about 35 kOhm
* XRC returns CMP to a copy of the comparator's own trip voltage, so no
* current flows in it at the trip point; it bounds the transimpedance
* that the replica current sees, which the limit loop could not afford
XNR   VR   VR   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4  ad=23.2 as=23.2 pd=160.58 ps=160.58
XPR   VR   PB   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC   CMP  VR   VSS sky130_fd_pr__res_high_po w=1 l=30

* comparator, 25 nA, the same current density as XNR
* its gm of 0.5 uS sets the limit loop crossover with XCM; it turns on
* exponentially with overdrive, so a short is still caught at once
XNC   CLGC CMP  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
XPL   CLG  PB   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58  ps=1.58

* comparator current probe, 0 V in operation
VPC   CLG  CLGC 0

* Miller capacitor across the clamp, the limit loop's integrator
* the nulling resistor puts the zero just above the crossover
XCM   CMX  GATE sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRN   CMX  CLG  VSS sky130_fd_pr__res_high_po w=0.35 l=50

* clamp keeper
* XCM drags CLG down with any fast fall of the gate, and a fall from VIN
* turns the clamp on, which then holds the gate while 25 nA recharges XCM.
* XPK holds CLG at VIN only while the pass carries under about 250 uA
* (XPGS, a thousandth of the pass, against 0.25 uA), VOUT is up, and REG is
* high (FB has reached VREF since the release, XPKR below), so it never acts
* in limit, at start-up, in a short or while a charged output recovers from
* a brown-out.
XPGS  KG   GATE VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
XNKE  KG   VOUT KS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XNKS  KS   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
XPK   CLG  KG   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58

* clamp, VIN to GATE
XPCL  GATE CLG  VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Lockout
* ----------------------------------------------------------------------------

* clamp held on while locked
* XNLC sinks 4 to 24 uA with LOCK at VIN. With the start keeper on, CLG sits
* one diode below VIN and the clamp carries ten times that.
XNLC  CLG  LOCK VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* keeper off while locked, because XPK would hold the clamp off
XPKL  KG   LOCKB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1  l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

* keeper off after a release until REG rises
* 0.5 uA, twice the keeper's sink, lifts KG while REG is low. A switch in
* series with XNKE left ngspice's operating point at 1 and 10 mA in a state
* with the pass off, and an unlimited pull-up (w 1, l 1) failed the
* operating-point ladder at 100 uA and 1 mA at four of fifteen cold corners
* and crossings of the regulation loop bench; the limited one solved all.
XPKR  KG   REG  KPR  VIN sky130_fd_pr__pfet_g5v0d10v5 w=1  l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
XPKC  KPR  PB   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2  l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58

* start keeper
* After a release the gate must leave VIN with the clamp gate near its
* operating point, and 25 nA would take hundreds of microseconds to move XCM.
* While the pass carries under about 250 uA (XPGD, a thousandth of the pass,
* against 0.25 uA), a diode of a tenth of the clamp feeds CLG, so the gate
* falls at about 0.3 V/us with the clamp at ten times the diode current. It
* never holds the clamp off, so at the hand-over the limit loop starts from
* its operating point and the current rises to the limit from below.
XPGD  SG   GATE VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
XNGD  SG   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
XPKD  KD   KD   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XPKS  CLG  SG   KD   VIN sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
.ends limit_sense
