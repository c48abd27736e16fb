* ============================================================================
* limit_buffer.spice : REXT pin buffer and return mirror
* ============================================================================
.subckt limit_buffer VIN VSS VREF REXT IB IREF

* bias diode, 1 uA from the bias block
* 256 um2 holds the floor sink and the cap reference to about 1% of
* their current (1 sigma)
XN1   IB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=16  l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, 0.5 uA
* low gm1 lets a 10 pF Cc cross over below the open-pin follower pole
XN2   TAIL IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=8  ad=1.16 as=1.16 pd=8.58  ps=8.58

* pin floor sink, 1 uA, keeps the follower on with the pin open
XN3   REXT IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=16  l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair, weakly inverted, so the tail saturates under 1.25 V
* 80 um2 each keeps the pin offset near 1.5 mV (1 sigma)
XN4   NL   VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58
XN5   OB   REXT TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58

* mirror load
* long, so its mismatch reaches the input divided by gm1 / gm3 and its
* output sees little drain-voltage error between NL and OB
XP2   NL   NL   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58
XP3   OB   NL   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58

* compensation at the high-impedance node
XCC   OB   VSS  sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* follower in deep n-well, body on its source, so VGS has no body effect
XN6   ND6  OB   N6S  N6S  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower well junctions, deep n-well on VIN
* Drawn as a 3.6 x 22.9 um isolated p-well (the W 20 cell with its tap
* ring, 0.13 um from the n-well) in a 5.66 x 24.96 um deep n-well, which
* encloses the p-well by 1.03 um.
* The kit's diodes put 900e-12 ohm um2 over the area in series with the
* anode, and on the follower's source that left microamps of error in the
* operating point. The p-well bottom (82.44 um2) is therefore given as
* perimeter of equal leakage (1.98 um per um2), which overstates its
* capacitance by about half. The substrate diode keeps its drawn area,
* because its anode is ground.
XDPW  N6S  VIN  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6   perim=216.5
XDNW  VSS  VIN  sky130_fd_pr__model__parasitic__diode_ps2dn area=141.27 perim=61.24

* loop probe, 0 V and 0 A in operation
VPB   REXT N6S  0
IPB   VSS  N6S  0

* follower current cap, about 31 uA
* XPC saturates at 23 x 2 uA, shared 2 to 1 by the return mirror. Below
* that it is in triode, and both mirror sources see the same drop.
* Equal W 4, L 16 units in strong inversion hold the XPC to XPBD ratio
* to 0.4% (1 sigma). The diode unit carries 2 uA to halve the unit count.
XN7   PBC  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=16  l=16 m=2  mult=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBD  PBC  PBC  VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=16 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPC   SC   PBC  VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=16 m=23 mult=23 ad=1.16 as=1.16 pd=8.58  ps=8.58

* return mirror P4 to P5 = 2 to 1
* W 32 keeps VSD,sat under the 0.4 V that the cascodes leave at 21 uA
XP4A  D4   ND6  SC   VIN sky130_fd_pr__pfet_g5v0d10v5 w=32  l=8  ad=9.28 as=9.28 pd=64.58 ps=64.58
XP4B  D4   ND6  SC   VIN sky130_fd_pr__pfet_g5v0d10v5 w=32  l=8  ad=9.28 as=9.28 pd=64.58 ps=64.58
XP5   D5   ND6  SC   VIN sky130_fd_pr__pfet_g5v0d10v5 w=32  l=8  ad=9.28 as=9.28 pd=64.58 ps=64.58

* return mirror cascodes
* P5 drives a diode near 1 V while P4 sits at its own VSG, and the drain
* voltage alone moved the ratio by 2 to 11%. The cascodes hold both drains
* at KB plus one VSG. The mirror gates take ND6 below XK4A and XK4B, so the
* follower keeps the headroom of a plain diode.
* L 1, because the slow models' L 2 bin adds 20% impact-ionization current
* to XK5's drain at 4 V and -40 C, and all of it would reach IREF
XK4A  ND6  KB   D4   VIN sky130_fd_pr__pfet_g5v0d10v5 w=8   l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XK4B  ND6  KB   D4   VIN sky130_fd_pr__pfet_g5v0d10v5 w=8   l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
XK5   IREF KB   D5   VIN sky130_fd_pr__pfet_g5v0d10v5 w=8   l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias, 0.5 uA from SC
* weak diode, about 0.5 V more VSG than the cascodes; this is the VSD of
* P4 and P5, large enough at 21 uA and small enough for XK4A at the open pin
XN8   KB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=8  ad=1.16 as=1.16 pd=8.58  ps=8.58
XPKB  KB   KB   SC   VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=20 ad=0.2  as=0.2  pd=1.98  ps=1.98
.ends limit_buffer
