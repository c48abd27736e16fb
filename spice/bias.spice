* ============================================================================
* bias.spice : bias current distribution from IBIAS
* ============================================================================
.subckt bias VIN VSS IBIAS IB_EA IB_LB IB_LS IB_UV

* input diode, 1 uA
XN0  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos reference branch
XN1  PD    IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0  PD    PD    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one 1 uA current per block
* L 16, because each block's diode sits about 3 V below PD
XP1  IB_EA PD    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2  IB_LB PD    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3  IB_LS PD    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4  IB_UV PD    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
