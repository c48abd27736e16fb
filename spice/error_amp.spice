* ============================================================================
* error_amp.spice : Miller two-stage error amplifier
* ============================================================================
.subckt error_amp VIN VSS VREF FB GATE IB VOUT GSENSE LOCK REG

* bias diode, 1 uA from the bias block
XND   IB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58

* tail, 7 uA
* wide and weakly inverted, so it saturates in the 0.15 V left under a 1.25 V input
XNT   TAIL IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58

* input pair, weak inversion for gm1 of about 60 uS
XNA   N1   FB   TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58
XNB   N2   VREFI TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58

* mirror load
XPB   N2   N2   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA   N1   N2   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 12 uA
* XP2 is wide enough for a gate pole above 2 MHz against the 11 pF pass gate
* at the cost of 20 fF of the 80 fF in C1, and 12 uA holds the 30 mA margin
* above 55 degrees with the raised Rz
XP2   GATE N1   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48  as=3.48  pd=24.58 ps=24.58
XNS   GATE IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Miller compensation
* Cc of 51 pF is over 600 times C1. Rz of 1.6 MOhm puts the zero near
* 2 kHz, a third of the no-load crossover. Low passives at 125 C raise the
* zero to 2.5 kHz and bring the crossover down to about 1.5 times it.
XCC   CX   GATE sky130_fd_pr__cap_mim_m3_1 w=160 l=160
XRZ   CX   N1   VSS sky130_fd_pr__res_high_po w=0.35 l=1600

* ----------------------------------------------------------------------------
* Recovery from the rails
* ----------------------------------------------------------------------------

* pmos bias, 0.5 uA
XNP   PB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4 ad=0.58  as=0.58  pd=4.58   ps=4.58
XPP   PB   PB   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4 ad=0.58  as=0.58  pd=4.58   ps=4.58

* sink boost, 12 times the part of 0.5 uA that a sixth of XP2 no longer
* carries, so it acts only while XP2 is nearly off and the gate must fall
* XNBM is 12 copies of its diode's unit, because the kit's models are
* binned by width and a W 24 device read twice its ratio.
XP3   D3   N1   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XN3D  D3   D3   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4 ad=0.58  as=0.58  pd=4.58   ps=4.58
XN3M  Y    D3   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4 ad=0.58  as=0.58  pd=4.58   ps=4.58
XPY   Y    PB   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4 ad=0.58  as=0.58  pd=4.58   ps=4.58
XNYD  Y    Y    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4 ad=0.58  as=0.58  pd=4.58   ps=4.58
XNBM  GATE Y    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pull-down, 4000 times the part of 0.25 uA that 1/125 of the pass
* device no longer carries
* The wide mirrors fall in other width bins than their diodes, so the chain
* sinks 0.37 mA at most at ss and -40 C and 0.69 mA at ff. Unit copies were
* tried and gave the full 1 mA, but the higher gain cut the margin where
* the pull-down takes over from the pass.
* It holds the pass near 30 uA when VOUT is fed from outside and removes an
* overshoot while the gate sits at VIN. The divider's 42 to 60 uA keep it
* off with no load.
XPS   S    GSENSE VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=32  l=1 ad=9.28  as=9.28  pd=64.58  ps=64.58
XNSS  S    IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=4 ad=0.29  as=0.29  pd=2.58   ps=2.58
XPSD  S    S    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XPSM  DP   S    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=80  l=1 ad=23.2  as=23.2  pd=160.58 ps=160.58
XNPD  DP   DP   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XNPO  VOUT DP   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58    as=58    pd=400.58 ps=400.58

* lockout
* XNL shorts the bias diode while LOCK is high, so the tail, the gate sink
* XNS, the boost chain (PB, Y and XNBM) and the pull-down are all off and
* the clamp holds the gate at VIN against nothing. LOCK needs no bias, and
* XNL wins over the bias block from about 1 V of VIN.
XNL   IB   LOCK VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1 ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Soft recovery from dropout
* ----------------------------------------------------------------------------

* reference filter, 2.5 MOhm and 20 pF for 50 us
* On the return from dropout the loop overshoots VREFI's setpoint by about
* 25 mV on FB, and that error decays with the 82 us of Rz and Cc. VREFI must
* rise no faster, or the error lands on top of 3.3 V.
XRF   VREF  VREFI VSS sky130_fd_pr__res_high_po w=0.35 l=2760
XCRF  VREFI VSS   sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* dropout flag, high while the gate is below an NMOS threshold
* The gate stays above 1.9 V in regulation at 3.7 V and 30 mA, and falls
* to 0 V only in dropout or at start-up. A short or a load step, where the
* limit or the loop holds the gate up, keeps its recovery unchanged.
XPDF  DROP  PB    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=4 ad=0.29  as=0.29  pd=2.58   ps=2.58
XNDF  DROP  GATE  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* comparator, 0.25 uA tail
XPKT  KT    PB    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=4 ad=0.29  as=0.29  pd=2.58   ps=2.58
XPKA  KA    FB    KT  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2 ad=0.58  as=0.58  pd=4.58   ps=4.58
XPKB  KB    VREFI KT  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2 ad=0.58  as=0.58  pd=4.58   ps=4.58

* dead zone
* XNKA carries the FB side's current less twice the VREFI side's, so the
* clamp stays off until FB is about 25 mV below VREFI. Short of that, XNKM
* holds KA near VSS and XNCM has no gate drive.
XNKB  KB    KB    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 ad=0.58  as=0.58  pd=4.58   ps=4.58
XNKM  KA    KB    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNKA  KA    KA    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 ad=0.58  as=0.58  pd=4.58   ps=4.58

* clamp, VREFI held 45 to 65 mV above FB while DROP is high
* The offset keeps the error amplifier saturated in dropout, so the gate,
* the sink boost and REG behave as they would without the clamp. XNCS is a
* switch, L 4 for a few pA at 125 C, because any current left in VREFI in
* regulation moves VOUT by 2.5 MOhm times that current.
XNCM  CS    KA    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 ad=0.58  as=0.58  pd=4.58   ps=4.58
XNCS  VREFI DROP  CS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=4 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Regulation flag
* ----------------------------------------------------------------------------

* REG rises once FB reaches VREF after a release and enables the clamp
* keeper in limit_sense, which must stay off while the output recharges,
* whatever charge it kept. It is a memory of about 100 us on XCF rather
* than a latch, so that FB below VREF through a load step keeps it high,
* a long limit or dropout lets it fall, and every operating point has one
* solution.
* set: a sixth of XP2, which turns on only once N1 leaves VIN
* XPFS caps it at 0.5 uA and carries nothing until the bias is up, so N1
* left anywhere by the lockout cannot raise REG at the release
XPF   FS   N1   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XPFS  REG  PB   FS   VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4  ad=0.58  as=0.58  pd=4.58   ps=4.58

* hold, 1.8 pF against 50 nA
XCF   REG  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XNFS  REG  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20 ad=0.29  as=0.29  pd=2.58   ps=2.58

* reset while locked
XNFR  REG  LOCK VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
.ends error_amp
