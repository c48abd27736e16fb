* return_mirror : return mirror ratio at I_REXT 15 uA
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg

XBIAS vina 0 ibias ibea iblb ibls ibuv bias
XLB   vina 0 vref rext iblb irb limit_buffer
RVINA vin vina 2
REXT  rext 0 {vref/15u}

* reference mirror diode and the other blocks' bias diodes, as sources
VIREF irb  0 0.9
VIBEA ibea 0 0.9
VIBLS ibls 0 0.9
VIBUV ibuv 0 0.9

.control
op
let return_error_pct = (i(viref)/(-0.5*i(v.xlb.vpb)) - 1)*100
echo "return_error_pct = $&return_error_pct"
.endc
.end
