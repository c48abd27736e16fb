* loop_limit : limit loop gain, output held at 0 V and 1.5 V
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* output held through 50 mOhm, 1 uF with 20 mOhm beside it
VHOLD vhold 0 0
RHOLD vhold vout 50m
CO    vesr 0 1u
RESR  vout vesr 20m

.control
save v(xdut.gate) v(xdut.gls) i(v.xdut.vplm) v(xdut.xls.cmp) i(vhold)
foreach vmv 0 1500
  foreach ua 0 10 20
    if $ua = 0
      let rv = 1e12
    else
      let rv = 1.25/($ua*1e-6)
    end
    let vh = $vmv/1000
    alter rext = $&rv
    alter vhold dc = $&vh
    op
    let iout = -i(vhold)*1000
    echo "iout_{$vmv}mv_{$ua}ua_ma = $&iout"
    echo "cmp_{$vmv}mv_{$ua}ua_v = $&v(xdut.xls.cmp)"
    let clamp = -i(v.xdut.vplm)*1e6
    echo "clamp_{$vmv}mv_{$ua}ua_ua = $&clamp"
    set stem = "vout{$vmv}mv_rext{$ua}ua"
    alter @v.xdut.vplm[acmag] = 1
    alter @i.xdut.iplm[acmag] = 0
    ac dec 20 10 1g
    set file = "{$stem}.v.txt"
    wrdata $file v(xdut.gls) v(xdut.gate) i(v.xdut.vplm)
    alter @v.xdut.vplm[acmag] = 0
    alter @i.xdut.iplm[acmag] = 1
    ac dec 20 10 1g
    set file = "{$stem}.i.txt"
    wrdata $file v(xdut.gls) v(xdut.gate) i(v.xdut.vplm)
    alter @i.xdut.iplm[acmag] = 0
  end
end
.endc
.end
