* ============================================================================
* pass_array.spice : pass device, replica units and dummies
* ============================================================================
.subckt pass_array VIN GATE VOUT RDRAIN VSENSE

* pass device, 500 units of 8/1
* one instance for speed; mult gives its mismatch draw the whole 4000 um2
XPASS VOUT   GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 m=500 mult=500 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica, 2 units at the centroid, N = 250
XREP1 RDRAIN GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREP2 RDRAIN GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummies, off, gates on VIN
* 96 in the outer ring of a 20 x 30 grid, 2 beside the replica in the 18 x 28 core
XDUM  VIN    VIN  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 m=98 mult=98 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Kelvin tap, VOUT at the drains' centroid to the VSENSE track
* one square of metal3 that carries no current
RTAP  VOUT   VSENSE sky130_fd_pr__res_generic_m3 w=0.4 l=0.4
.ends pass_array
