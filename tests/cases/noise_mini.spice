* noise_mini : a small netlist for the noise model's parser and its runs
* A 3 over 2 divider, its dummy, a Miller Rz, a wrapper poly resistor
* and a MOSFET, with a continuation line and comments.

.subckt divider VOUT FB VSS
XT1 VOUT T1 VSS sky130_fd_pr__res_high_po w=1 l=4.3
XT2 T1   T2 VSS sky130_fd_pr__res_high_po
+ w=1 l=4.3
* a comment between the cards
XT3 T2   FB VSS sky130_fd_pr__res_high_po w=1 l=4.3
XB1 FB   B1 VSS sky130_fd_pr__res_high_po w=1 l=4.3
XB2 B1  VSS VSS sky130_fd_pr__res_high_po w=1 l=4.3
XD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=4.3
.ends divider

.subckt error_amp VIN VSS VREF FB GATE IB VOUT GSENSE
XNA N1 FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
XRZ CX N1 VSS sky130_fd_pr__res_high_po w=0.35 l=1600 ; Miller zero
.ends error_amp

.subckt limit_sense VIN VSS VOUT RDRAIN IREF GATE IB
XRN CMX CLG VSS sky130_fd_pr__res_high_po_0p35 l=50
.ends limit_sense
