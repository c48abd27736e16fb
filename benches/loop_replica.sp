* loop_replica : replica matching loop gain, in limit and in regulation
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* 1 uF with 20 mOhm, resistive load
CO    vesr 0 1u
RESR  vout vesr 20m
RL    vout 0 1e12

* The output's first guess is its regulated value. Without it the op at
* 100 uA fails ngspice's gmin and source stepping at ss, -40 C, 3.7 V with
* low passives (schematic), and the fallback transient op stops with the
* output at 2.5 mV. The guess does not bind: the limit ops hold VOUT at 1.5 V.
.nodeset v(vout)=3.3

* output held through 50 mOhm while in limit
VHOLD vhold 0 1.5
RHOLD vhold vout 50m

.control
save v(vout) v(xdut.xls.no) v(xdut.xls.ng) i(v.xdut.xls.vpm) v(xdut.rdrain) v(xdut.voutp) i(vhold) i(vin)

* in limit at 1.5 V, I_REXT 20 uA and pin open
foreach ua 20 0
  if $ua = 0
    let rv = 1e12
  else
    let rv = 1.25/($ua*1e-6)
  end
  alter rext = $&rv
  set stem = "vout1500mv_rext{$ua}ua"
  op
  let iout = -i(vhold)*1000
  let err = (v(xdut.rdrain) - v(xdut.voutp))*1000
  echo "iout_{$stem}_ma = $&iout"
  echo "rdrain_{$stem}_mv = $&err"
  alter @v.xdut.xls.vpm[acmag] = 1
  alter @i.xdut.xls.ipm[acmag] = 0
  ac dec 20 1m 1g
  set file = "{$stem}.v.txt"
  wrdata $file v(xdut.xls.no) v(xdut.xls.ng) i(v.xdut.xls.vpm)
  alter @v.xdut.xls.vpm[acmag] = 0
  alter @i.xdut.xls.ipm[acmag] = 1
  ac dec 20 1m 1g
  set file = "{$stem}.i.txt"
  wrdata $file v(xdut.xls.no) v(xdut.xls.ng) i(v.xdut.xls.vpm)
  alter @i.xdut.xls.ipm[acmag] = 0
end

* regulating at 3.3 V, I_REXT 20 uA, 30 mA, 0.1 mA and no external load
alter rhold = 1e12
alter rext = 62.5k
foreach ua 30000 100 0
  if $ua = 0
    let rv = 1e12
  else
    let rv = 3.3/($ua*1e-6)
  end
  alter rl = $&rv
  set stem = "vout3300mv_load{$ua}ua"
  op
  * a failed op falls back to a transient one, which can stop before the
  * output has charged; the margin is taken only in regulation
  let vreg = v(vout)
  let verr = abs(vreg - 3.3)
  if verr > 0.1
    echo "Error: op at $ua uA is out of regulation, VOUT $&vreg V"
    quit 1
  end
  let iout = -i(vin)*1000
  let err = (v(xdut.rdrain) - v(xdut.voutp))*1000
  echo "iin_{$stem}_ma = $&iout"
  echo "rdrain_{$stem}_mv = $&err"
  alter @v.xdut.xls.vpm[acmag] = 1
  alter @i.xdut.xls.ipm[acmag] = 0
  ac dec 20 1m 1g
  set file = "{$stem}.v.txt"
  wrdata $file v(xdut.xls.no) v(xdut.xls.ng) i(v.xdut.xls.vpm)
  alter @v.xdut.xls.vpm[acmag] = 0
  alter @i.xdut.xls.ipm[acmag] = 1
  ac dec 20 1m 1g
  set file = "{$stem}.i.txt"
  wrdata $file v(xdut.xls.no) v(xdut.xls.ng) i(v.xdut.xls.vpm)
  alter @i.xdut.xls.ipm[acmag] = 0
end
.endc
.end
