* loop_regulation : regulation loop gain, no load to 30 mA
.include spice/lulldolimit.spice

VIN   vin  0 {vdd}
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg
* I_REXT 20 uA
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

* output capacitor and its ESR, 1 uF and 20 mOhm unless a row sets them
.param cout = 1u
.param esr = 20m
CO   vesr 0 {cout}
RESR vout vesr {esr}
RL   vout 0 1e12

* current pushed into VOUT, 0 A except in the sink run
ISINK 0 vout dc 0

* test current into the first-stage output, 0 A except in the C1 run
ITEST 0 xdut.xea.n1 dc 0 ac 0

.control
save v(vout) v(xdut.gate) v(xdut.gea) i(v.xdut.vprg) v(xdut.xea.n1) v(xdut.xea.cx) v(xdut.fb) v(xdut.fba) i(v.xdut.vpfb)

* loop gain at each load, none being 1 TOhm
* The sweep starts at 0.1 mHz, because the output pole and the amplifier's
* own pole both lie below 1 Hz with no load and 10 uF, and the margin needs the loop
* gain within 90 degrees at the first point.
foreach load 0 100u 1m 10m 30m
  if $load = 0
    let rv = 1e12
    set stem = "noload"
  else
    let rv = 3.3/$load
    set stem = "load_{$load}a"
  end
  alter rl = $&rv
  op
  * a failed op falls back to a transient one, which can stop before the
  * output has charged; the margin is taken only in regulation
  let vreg = v(vout)
  let verr = abs(vreg - 3.3)
  if verr > 0.1
    echo "Error: op at load $load is out of regulation, VOUT $&vreg V"
    quit 1
  end
  let iout = v(vout)/rv*1000
  echo "iout_{$stem}_ma = $&iout"
  alter @v.xdut.vprg[acmag] = 1
  alter @i.xdut.iprg[acmag] = 0
  ac dec 20 0.1m 1g
  set file = "{$stem}.v.txt"
  wrdata $file v(xdut.gea) v(xdut.gate) i(v.xdut.vprg)
  alter @v.xdut.vprg[acmag] = 0
  alter @i.xdut.iprg[acmag] = 1
  ac dec 20 0.1m 1g
  set file = "{$stem}.i.txt"
  wrdata $file v(xdut.gea) v(xdut.gate) i(v.xdut.vprg)
  alter @i.xdut.iprg[acmag] = 0
end

* current pushed into VOUT with no load, broken at the amplifier input,
* which both the pass and the pull-down paths pass
* The 5 uA steps cross the point where the pull-down takes over from the
* pass at every corner; at 250 uA the pull-down carries most of it.
alter rl = 1e12
foreach ua 5 10 15 20 25 30 35 40 45 50 100 250
  let ip = $ua*1e-6
  alter isink dc = $&ip
  op
  let vpush = v(vout)
  if vpush < 3.2
    echo "Error: op with $ua uA pushed is out of regulation, VOUT $&vpush V"
    quit 1
  end
  echo "vout_push{$ua}ua_v = $&vpush"
  alter @v.xdut.vpfb[acmag] = 1
  alter @i.xdut.ipfb[acmag] = 0
  ac dec 20 0.1m 1g
  set file = "push{$ua}ua.v.txt"
  wrdata $file v(xdut.fb) v(xdut.fba) i(v.xdut.vpfb)
  alter @v.xdut.vpfb[acmag] = 0
  alter @i.xdut.ipfb[acmag] = 1
  ac dec 20 0.1m 1g
  set file = "push{$ua}ua.i.txt"
  wrdata $file v(xdut.fb) v(xdut.fba) i(v.xdut.vpfb)
  alter @i.xdut.ipfb[acmag] = 0
end
alter isink dc = 0

* C1 and the Rz-Cc zero, no load
* C1 is taken from the admittance at N1 at 3 MHz, less the Cc branch
* current, because through the second stage's gain the Rz branch would
* swamp C1 below a few MHz. The zero is where Rz and Cc drop equal voltages.
alter rl = 1e12
alter @itest[acmag] = 1
ac dec 20 10 100meg
let rz_over_cc = mag(v(xdut.xea.n1) - v(xdut.xea.cx))/mag(v(xdut.xea.cx) - v(xdut.gea))
let zero_hz = -1
meas ac zero_hz when rz_over_cc=1
if zero_hz < 0
  echo "Error: no Rz-Cc zero found"
end
let zero_khz = zero_hz/1000
echo "zero_khz = $&zero_khz"
set zero = "$&zero_khz"

ac lin 1 3meg 3meg
alter @itest[acmag] = 0
let cc = @c.xdut.xea.xcc.c1[capacitance]
let omega = 2*pi*real(frequency)
let icc = j(omega*cc)*(v(xdut.xea.cx) - v(xdut.gea))
let c1 = imag((1 - icc)/v(xdut.xea.n1))/omega

if c1 <= 0
  echo "Error: no C1 found"
end
let c1_ff = c1*1e15
let cc_pf = cc*1e12
let cc_over_c1 = cc/c1
let pole_khz = $zero*cc_over_c1
echo "c1_ff = $&c1_ff"
echo "cc_pf = $&cc_pf"
echo "cc_over_c1 = $&cc_over_c1"
echo "rz_c1_pole_khz = $&pole_khz"
.endc
.end
