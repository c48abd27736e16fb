* ============================================================================
* lulldolimit.spice : top cell, blocks and estimated wire loads
* ============================================================================
.subckt lulldolimit VIN VSS VOUT REXT VREF IBIAS

* blocks
XBIAS VINA VSS IBIAS IB_EA IB_LB IB_LS IB_UV bias
XEA   VINA VSS VREF FBA GEA IB_EA VOUT GATE LOCK REG error_amp
XDIV  VOUT FB VSS divider
XPASS VINP GATE VOUTP RDA VSENSE pass_array
XLB   VINA VSS VREF REXT IB_LB IRB limit_buffer
XLS   VINA VSS VSENSE RDRAIN IREF GLS IB_LS LOCK LOCKB REG limit_sense
XUV   VINA VSS VREF IB_UV LOCK LOCKB uvlo

* loop probes, 0 V and 0 A in operation
* the loop benches set their AC values to inject on the driver side
VPRG  GATE GEA  0
IPRG  VSS  GEA  0
VPLM  GATE GLS  0
IPLM  VSS  GLS  0
VPFB  FBA  FB   0
IPFB  VSS  FB   0

* replica and reference current probes, 0 V in operation
VIRD  RDP  RDRAIN 0
VIREF IRB  IREF   0

* strap resistance inside the drawn array
* The array's extraction holds capacitance only, so its straps are lumped
* here.  Each value runs from the pin to the units' mean terminal, which sets
* the pass device's mean V_SD, for rows of equal current and a route over the
* pin's whole edge.  Sheet resistances are 0.125 Ohm/sq for metal1 and
* metal2, 0.047 for metal3 and metal4 and 0.0285 for metal5, and a cut is
* 4.5 Ohm for via1, 3.41 for via2 and via3 and 0.38 for via4, the kit's
* typical values (sky130A libs.tech/ngspice/r+c/res_typical__cap_typical.spice).
* A 9.6 um row pitch of the metal5 plate (78.4 um wide) is 3.49 mOhm.  The
* metal4 plate (78.4 um, 63 um across a row of holes) with its 14 metal3
* stripes is 4.85 mOhm a pitch.  The mean unit sits 5.51 pitches above the
* end row.  The centroid, where VSENSE taps the drains, sits 6.25 pitches up
* and reads 3.6 mOhm higher, which is left out here.
*
*   mOhm                                        RVINP   RVOUT
*   metal1 strip and via1, 10 cuts, 500 units     1.3     1.3
*   via2, 24 cuts, 252 stripe crossings           0.6     0.6
*   metal3 stripe to the next stack               0.3       -
*   via3, 21 cuts, 126 or 252 stacks              1.3     0.6
*   via4, 2 cuts, 126 stacks                      1.5       -
*   plate, 5.51 pitches                          19.2    26.7
*   end row to the pin, 9.45 um                   3.4     6.3
*   total                                        27.6    35.5
RVINP  VIN   VINP  0.028
RVOUT  VOUTP VOUT  0.036

* replica drain track, 96 um of 0.4 um metal3 from the replicas at mid-height
* to the RDRAIN pin at the top edge, 240 squares at 0.047 Ohm/sq
* The replica current runs in it, so the replica drains sit 1.4 mV above
* RDRAIN at 30 mA and 2.9 mV in a short at 20 uA.
RRDT   RDA   RDP   11.3

* estimated wire loads outside the drawn array
RVINA  VIN   VINA  2
CVINP  VINP  VSS   0.5p
CVOUTP VOUTP VSS   0.5p

* gate and replica drain runs from the array's edge to their blocks
CGATE  GATE   VSS  0.2p
CRD    RDRAIN VSS  0.05p
CIREF  IREF   VSS  0.1p
.ends lulldolimit
