* pass_draw : pass device against one unit, as diodes
.include spice/pass_array.spice

* A second pass_array with every drain on its gate takes 502 units' current,
* 60 uA a unit. Its gate voltage spreads over mismatch samples as one unit's
* over sqrt(502) only if the pass instance's draw is sized for its whole area.
VSPREAD  vspread 0 {vdd}
XSPREAD  vspread dpass dpass dpass dpass pass_array
IPASS    dpass 0 30.12m
XUNIT    dunit dunit vspread vspread sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IUNIT    dunit 0 60u

.control
save v(vspread) v(dpass) v(dunit)
op
let vsg_pass = (v(vspread) - v(dpass))*1000
let vsg_unit = (v(vspread) - v(dunit))*1000
echo "pass_vsg_mv = $&vsg_pass"
echo "unit_vsg_mv = $&vsg_unit"
.endc
.end
