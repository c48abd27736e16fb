* whole : the regulator's limit at I_REXT 15 uA, output held at 0 V
.include header.spice
.include cells.spice
.include top.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 {vref/15u}

XDUT vin 0 vout rext vref ibias lulldolimit

* short through 50 mOhm
VHOLD vhold 0 0
RHOLD vhold vout 50m

.control
op
let isc = i(vhold)
let irep = i(v.xdut.vird)
let iref = i(v.xdut.viref)
echo "isc_a = $&isc"
echo "irep_a = $&irep"
echo "iref_a = $&iref"
.endc
.end
