* ============================================================================
* lulldolimit.spice : top cell, blocks and estimated wire loads
* ============================================================================
.subckt lulldolimit VIN VSS VOUT REXT VREF IBIAS

* blocks
XBIAS VINA VSS IBIAS IB_EA IB_LB IB_LS IB_UV bias
XEA   VINA VSS VREF FBA GEA IB_EA VOUT GATE LOCK REG error_amp
XDIV  VOUT FB VSS divider
XPASS VINP GATE VOUTP RDP pass_array
XLB   VINA VSS VREF REXT IB_LB IRB limit_buffer
XLS   VINA VSS VOUTP RDRAIN IREF GLS IB_LS LOCK LOCKB REG limit_sense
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

* estimated wire loads outside the drawn array
* The array's extraction holds its own capacitance, but only capacitance,
* so the strap resistance inside it stays in RVINP and RVOUT.
RVINP  VIN   VINP  0.15
RVINA  VIN   VINA  2
RVOUT  VOUTP VOUT  0.15
CVINP  VINP  VSS   0.5p
CVOUTP VOUTP VSS   0.5p

* gate and replica drain runs from the array's edge to their blocks
CGATE  GATE   VSS  0.2p
CRD    RDRAIN VSS  0.05p
CIREF  IREF   VSS  0.1p
.ends lulldolimit
