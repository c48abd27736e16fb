* psrr : supply rejection at 30 mA
.include spice/lulldolimit.spice

* ripple source in series with the supply
VSUP  vsup 0 {vdd}
VRIP  vin vsup dc 0 ac 1
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
* I_REXT 20 uA
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm, 110 Ohm load
CO   vesr 0 1u
RESR vout vesr 20m
RL   vout 0 110

.control
save v(vout)
op
let iout = v(vout)/110*1000
echo "iout_ma = $&iout"

ac dec 20 10 100meg
wrdata psrr.txt v(vout)

* rejection as a positive number of dB
let rejection = -vdb(vout)
let psrr_100hz_db = -1000
let psrr_1khz_db = -1000
let psrr_10khz_db = -1000
let psrr_100khz_db = -1000
let psrr_1mhz_db = -1000
meas ac psrr_100hz_db  find rejection at=100
meas ac psrr_1khz_db   find rejection at=1k
meas ac psrr_10khz_db  find rejection at=10k
meas ac psrr_100khz_db find rejection at=100k
meas ac psrr_1mhz_db   find rejection at=1meg
if psrr_100hz_db = -1000 | psrr_1khz_db = -1000 | psrr_10khz_db = -1000 | psrr_100khz_db = -1000 | psrr_1mhz_db = -1000
  echo "psrr: a rejection measure failed"
  quit 1
end
.endc
.end
