===============================================================================
lulldolimit datasheet
===============================================================================

3.3 V, 30 mA PMOS low-dropout regulator with an externally set current limit,
for SKY130 on 5 V g5v0d10v5 devices.

1 Description
===============================================================================

lulldolimit regulates 3.3 V at up to 30 mA from VIN 3.7 to 5.5 V over -40 to
125 C, and is stable with 1 uF and 20 mOhm on its output. One board resistor
from the REXT pin to VSS sets the short-circuit current to

.. code-block:: text

    I_LIM = 3000 x (I_REXT + 1 uA),   I_REXT = 1.25 V / R_EXT

untrimmed, within 15% at 10 and 20 uA. The limit is ported from the article
"Internal LDO Circuit Offers External Control Of Current Limiting" (C.
Stanescu, C. Dinca, R. Iacob, O. Profirescu, ON Semiconductor), Fig. 1 and
Fig. 2. The IP has no logic, no enable and no trim. The reference (1.25 V)
and a 1 uA bias current come from the chip.

A Miller two-stage error amplifier drives the gate of a 500-unit PMOS pass
device, and a res_high_po divider of about 50 uA feeds back VOUT and is the
minimum load. The amplifier's reference input is a filtered copy of VREF
that is held just above FB in dropout, so the output comes back from a deep
dip of VIN within 1% (section 3.1). A unity-gain buffer copies VREF onto
the REXT pin through an
NMOS follower in deep n-well, and a 1 uA sink keeps the follower on with the
pin open. A cascoded PMOS mirror returns half the follower current as
I_REF, and a reference mirror multiplies it by 23.5 onto the comparator node.
Two replica units at the array's centroid carry 1/250 of the pass current,
with their drain held by a matching loop down to a floor below 1 V at VSENSE,
a Kelvin tap at the pass drains' centroid that carries no load current.
When the replica current reaches the mirrored reference, a comparator turns
on a clamp from VIN to the pass gate, and a Miller capacitor across the clamp
integrates the error, so the limit has no finite-gain error. Three small
circuits bring the error amplifier back from its rails within a few
microseconds after a short or a load release. A keeper holds the clamp off
at light load in regulation, and only there: a flag (REG) from the error
amplifier enables it once FB has reached VREF after a release, so a restart
with a charged output also meets the limit from below.

The block diagram shows the signal paths.

.. code-block:: text

    VIN ─────┬──────────────────────────┬───────────────────────────┐
             │                          │                           │
      ┌──────┴──────┐   GATE   ┌────────┴────────┐  VOUT            │
      │  error_amp  ├────┬────►│   pass_array    ├──────┬─────► VOUT pin
      └──▲───────▲──┘    │     │ 500 pass units  │      │
         │FB     │VREF   │     │ 2 replica units ├─┐    │
      ┌──┴───────┴─┐     │     └─────────────────┘ │    │
      │  divider   │◄────┼─────────────────────────┼────┘
      └────────────┘     │       RDRAIN, VSENSE    │
                         │     ┌───────────────────▼──────────────┐
                         └─────┤ limit_sense: matching loop,      │
                       clamp   │ reference mirror 4:94, CMP,      │
                               │ comparator, clamp, keeper on REG │
                               └──────────────▲───────────────────┘
                                              │ IREF
    VREF ──────────────────────┐   ┌──────────┴───────────┐
                               └──►│ limit_buffer         ├──── REXT pin ── R_EXT ── VSS
    IBIAS ──► bias ── 1 uA each ──►│ follower, 1 uA sink, │
                        │          │ 30 uA cap, P4:P5 2:1 │
                        │          └──────────────────────┘
    VREF, VIN ──────────┴──►┌──────────────────────┐  LOCK: gate sink off in
                            │ uvlo: VIN divider,   ├──────► error_amp, clamp held
                            │ comparator, pull-up  │        on in limit_sense
                            └──────────────────────┘

An undervoltage lockout holds the pass device off until VIN passes about
3.3 V (section 5.5).

The next table lists the blocks. Each is one hand-written subcircuit under
spice/. The pass array is drawn (section 8), and the others are simulated on
their schematics with estimated wire loads in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Function
     - Current at 5 V, tt
   * - bias
     - three 1 uA outputs mirrored from IBIAS
     - 1 uA and its outputs
   * - error_amp
     - NMOS pair, PMOS second stage, Cc 51 pF with Rz 1.6 MOhm, reference
       filter with its dropout clamp, sink boost, output pull-down
     - 7 uA tail, 12 uA second stage, about 3 uA recovery
   * - divider
     - 37 res_high_po units, 3.3 V to 1.25 V, end dummies
     - 50 uA
   * - pass_array
     - 500 pass units and 2 replica units of W 8 um, L 1 um, 98 dummies
     - none
   * - limit_buffer
     - REXT buffer, pin sink, follower current cap, cascoded 2 to 1 return
       mirror, follower well diodes
     - 21 uA pin, 10.5 uA return, 3 uA
   * - limit_sense
     - matching loop, reference mirror, comparator, clamp, its keepers and
       the lock pull-down
     - 8 uA
   * - uvlo
     - VIN divider against VREF, comparator with hysteresis, lock pull-up
       needing no bias
     - 2.5 uA divider, 1 uA comparator, about 1 uA pull-up

2 Ports
===============================================================================

The top cell (lulldolimit) has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 10 10 22 58

   * - Port
     - Type
     - Range
     - Description
   * - VIN
     - supply
     - 3.7 to 5.5 V
     - input and pass-device source
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 3.3 V, 0 to 30 mA
     - regulated output, 1 uF with 20 mOhm ESR to VSS (section 5.4)
   * - REXT
     - analog
     - 1.25 V, 0 to 20 uA
     - limit-setting resistor to VSS, open to 62.5 kOhm (section 5.1)
   * - VREF
     - input
     - 1.25 V
     - reference from the chip, drives gates only (section 5.5)
   * - IBIAS
     - input
     - 1 uA into the pin
     - bias current from the chip, sunk by a diode-connected NMOS

3 Electrical characteristics
===============================================================================

Every row below is simulated in ngspice with the kit's models, on Magic's
extraction of the pass array (600 transistors with their wiring capacitance)
and the schematics of the other blocks. The corners are tt (5.0 V, 27 C),
ss_hot (3.7 V, 125 C), ss_cold (3.7 V, -40 C) and ff_cold (5.5 V, -40 C). A
row with an ``at`` of VIN runs at 3.7 and 5.5 V at every corner, and
mismatch rows use fixed-seed samples. The typical column is the tt corner,
and the worst column is the value nearest the limit over the corners. The
model rows compare the Python model (section 7) with the transistors. The
table is generated from the run named in its first line.

.. include:: characteristics.rst

The corner crossings of the specification's ranges (skewed process, both
temperatures with low and high passives, both supply ends) are run outside
this table by `make crossings`, and doc/crossings.rst gives their worst
figures, with every row met.

3.1 Line step and recovery from dropout
-------------------------------------------------------------------------------

In dropout the error amplifier saturates and the pass gate sits at 0 V.
The amplifier's reference VREFI is VREF through a 2.5 MOhm and 20 pF filter
(50 us), and while the gate is below an NMOS threshold a clamp holds VREFI
45 to 65 mV above FB. When VIN returns, the loop catches VOUT below 3.3 V,
and VOUT then follows VREFI back to its setpoint. Own row
recovery_overshoot holds the return to 1% (33 mV): VIN falls from the
corner's supply to 3.0 V in 10 us, stays 200 us and comes back in 10 us,
at 1 mA and at 30 mA (recovery bench, section 3 table). The clamp acts only
once FB is about 25 mV below VREFI, so a shallower dip that leaves VOUT
within about 60 mV of 3.3 V returns with the overshoot of release 1, up to
75 mV at tt (doc/failures.rst, 6.15).

The specification holds the line step to no limit, so it is shown and not
judged. Both rows of the next table come from `make curves`
(build/curves/line_step with VIN stepping between 3.7 and 5.5 V, and
build/curves/dropout_recovery with VIN falling from 5.0 to 3.0 V and rising
back, extracted array) at 30 mA into 110 Ohm and 1 uF, with I_REXT 20 uA,
run on the circuit of this release. The line steps are 1.5 to 2.1 mV
larger than with the release 1 amplifier (3.6, 7.1 and 2.1 mV up).

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - VIN 3.7 to 5.5 V in 1 us, VOUT rise (mV)
     - 5.4
     - 8.6
     - 4.2
   * - VIN 5.5 to 3.7 V in 1 us, VOUT fall (mV)
     - 5.1
     - 7.8
     - 4.1
   * - VOUT with VIN at 3.0 V, in dropout (V)
     - 2.89
     - 2.86
     - 2.92
   * - Overshoot after VIN returns from 3.0 to 5.0 V in 10 us (mV)
     - 0.59
     - 0.54
     - 0.62

4 Typical curves
===============================================================================

The curves are drawn by `make curves` from its own runs under build/curves,
one `signoff sim` call for each bench with no mismatch samples (2026-12-25,
on the circuit of commit 816d995, which the datasheet describes). Every run
simulates the extracted pass array with the other blocks on their
schematics, except the noise density, which is the model's estimate. Each
picture names its corners and run folder under the plot.

The limit follows 3000 x (I_REXT + 1 uA) at every corner and both ends of
VIN. From 5 to 20 uA it lies 0.6 to 6.0% above the line, the most at
ss_cold and 5.5 V.

.. image:: limit_corners.png

The REXT pin stays flat against I_REXT and rises with VIN, from 0.09 to
1.17 mV at 3.7 V to 3.07 to 4.86 mV at 5.5 V over the four corners.

.. image:: pin_corners.png

The regulation loop crosses over at 5.9 kHz with 71.5 degrees of margin
with no load, and at 515 kHz with 66.4 degrees at 30 mA (tt). Section 5.4
gives the loop gain with 0.47 and 10 uF.

.. image:: loop_regulation_tt.png

The 1 to 30 mA step with 1 us edges pulls VOUT down by 14.6 mV, and the
release to no load lifts it by 16.3 mV (tt).

.. image:: load_step_tt.png

At start-up into 110 Ohm and 1 uF the lockout holds the pass device off
until VIN passes 3.3 V, the limit then holds the supply current at 63 mA
while the capacitor charges, and VOUT reaches 97% of 3.3 V 214 us after the
VIN ramp starts (tt).

.. image:: startup_tt.png

With the output shorted the supply current settles at 63.8 mA, after a peak
of 195 mA in the first microseconds, before the limit loop has pulled the
gate up. Into a shorted output at start-up the current rises to 64.1 mA at
I_REXT 20 uA and 4.1 mA with the pin open with the 100 us ramp of the plot,
and to 64.3 and 4.0 mA with a 10 ms ramp (tt).

.. image:: short_tt.png

.. image:: short_start_tt.png

A 30 mA load applied 1 ms after start-up, and again 300 us after its
release, dips VOUT by 18.9 and 18.6 mV (tt).

.. image:: load_burst_tt.png

The supply rejection at 30 mA is 65 to 68 dB at 1 kHz and 56 to 57 dB at
100 kHz at tt and ff_cold, up to 13 dB below the curves of release 1 (71 to
76 and 64 to 69 dB), which were drawn before the soft recovery. The cause
was not traced. At ss_hot, with VIN at 3.7 V and so 0.26 V above
the dropout point at 125 C, it falls to 32 dB at 1 kHz and 28 dB at 100 kHz.
The chip's reference and bias are ideal bench sources here, so their own
supply rejection is not in the curve.

.. image:: psrr_corners.png

The line step and the recovery from dropout of section 3.1 are drawn below.

.. image:: line_step_corners.png

.. image:: dropout_recovery_corners.png

The output noise density at 30 mA falls from 4.4 uV/rtHz at 10 Hz as
flicker noise of the error amplifier's input pair (section 7.3).

.. image:: noise_tt.png

5 Application
===============================================================================

5.1 Choosing R_EXT
-------------------------------------------------------------------------------

R_EXT sets the limit through the pin current.

.. code-block:: text

    R_EXT = 1.25 V / (I_LIM / 3000 - 1 uA)

The next table gives R_EXT for a few limits. Use a 1% resistor, which adds
1% to the limit's 15% tolerance.

.. list-table::
   :header-rows: 1

   * - I_LIM
     - I_REXT
     - R_EXT
   * - 18 mA
     - 5 uA
     - 250 kOhm
   * - 33 mA
     - 10 uA
     - 125 kOhm
   * - 48 mA
     - 15 uA
     - 83.3 kOhm
   * - 63 mA
     - 20 uA
     - 62.5 kOhm

The specified range is I_REXT 0 to 20 uA (R_EXT of 62.5 kOhm or more). The
limit must lie above the largest load plus the charging current that the
output capacitor needs at start-up, so for 30 mA loads an R_EXT of 83.3 kOhm
or less is the usual choice.

5.2 Open and shorted pin
-------------------------------------------------------------------------------

With the REXT pin open the 1 uA floor sink alone sets the limit, 3.4 to
3.7 mA at the four corners (isc_open). A regulator with an open pin still
starts into a light load. With the pin shorted to VSS, or R_EXT below about
40 kOhm, the follower's current cap holds the limit at 86.5 to 101.7 mA over
the corners and 30 mismatch samples (isc_pin_short), so a short on the board
never leaves the output unlimited.

5.3 REXT pin capacitance
-------------------------------------------------------------------------------

The REXT buffer is a unity-gain loop whose output pole is set by the pin
capacitance and the follower's current, so board capacitance on the pin
lowers its margin, most with the pin open. The next table gives the largest
pin capacitance that keeps every loop at 45 degrees at the four corners, from
`make application` (doc/application.rst, runs at the stated values on the
schematic and on the extracted array).

.. list-table::
   :header-rows: 1

   * - R_EXT
     - Largest pin capacitance
     - Worst margin at that value
   * - any, pin open included
     - 40 pF
     - 46.3 degrees (loop_buffer, pin open, ff_cold)
   * - at most 250 kOhm
     - 220 pF
     - 47.0 degrees (loop_buffer, 250 kOhm, ff_cold)

Just outside these values the margin falls to 42.2 degrees at 50 pF with the
pin open and 39.6 degrees at 330 pF with 250 kOhm (schematic).

5.4 Output capacitor
-------------------------------------------------------------------------------

The regulation loop has its dominant pole at the output, so the output
capacitor and its ESR move the margin. Every loop keeps 45 degrees at the
four sign-off corners with 1 to 2.2 uF and an ESR of 5 mOhm to 0.5 Ohm, from
runs at the four corners of that range on the schematic and on the extracted
array (`make application` on the circuit of commit 816d995,
doc/application.rst). The next table gives the worst margin at each end,
all in the regulation loop.

.. list-table::
   :header-rows: 1

   * - Output capacitor
     - Worst margin, extracted array
   * - 1 uF, 5 mOhm
     - 52.5 degrees (current pushed in, ss_cold)
   * - 1 uF, 0.5 Ohm
     - 53.1 degrees (0.1 to 30 mA, ss_cold)
   * - 2.2 uF, 5 mOhm
     - 46.8 degrees (current pushed in, ss_hot)
   * - 2.2 uF, 0.5 Ohm
     - 47.5 degrees (current pushed in, ss_hot)

Above 1 uF the range holds at the four sign-off corners only. At the
crossing of slow devices, 125 C, 3.7 V and low passives the regulation loop
falls to 41.2 degrees with 1.5 uF and 100 mOhm and to 34.7 degrees with
2.2 uF and 5 mOhm (schematic), while the specified 1 uF with 20 mOhm keeps
48.6 degrees there. A design that must hold 45 degrees at every crossing
should therefore use 1 uF. Outside the range, 4.7 uF with 20 mOhm gives
34.8 degrees and 1 uF with 1 Ohm 33.5 degrees (schematic).

A 1 uF ceramic keeps about half its value at 3.3 V of bias and at the ends
of the temperature range, and boards often carry up to 10 uF. Own rows
hold the loop at 0.47 uF and at 10 uF, each with 5 mOhm, to 45 degrees
(loop_capacitor bench, the regulation loop's deck with the capacitor
changed, sign-off run of this release, extracted array). Four of them are
not met after three attempts at the compensation (doc/failures.rst, 3.4 to
3.8) and are printed unmet. With 0.47 uF the 30 mA crossover reaches the
Rz-C1 pole, and the margin is 27.1 degrees at tt and 17.4 degrees at
ss_cold; with current pushed in it is 39.6 degrees at ss_cold. With 10 uF
the no-load crossover falls under the Rz-Cc zero, and the margin is 30.6
degrees at tt and 27.3 degrees at ss_hot with no load, 25.1 degrees at
ss_hot with current pushed in. The loads of 0.1 to 30 mA keep at least
45.7 degrees with 10 uF, and no load keeps at least 77.8 degrees with
0.47 uF. With 0.47 uF and an ESR of 0.5 Ohm the loads of 0.1 to 30 mA keep
at least 39.5 degrees (ss_cold, schematic, doc/application.rst). Over the crossings
the margin falls to 10.4 degrees at 30 mA with 0.47 uF (fs_cold_5v5) and
to 17.7 degrees with current pushed in and 10 uF (ss_hot_low), extracted
array (doc/crossings.rst). A board whose capacitor may fall under 1 uF
effective, or that carries more than 2.2 uF, is outside the stated range.

The next plot gives the loop gain with no load and at 30 mA with 0.47, 1
and 10 uF, each with 5 mOhm (tt, extracted array, from `make curves`).

.. image:: loop_capacitor_tt.png

5.5 Power-up
-------------------------------------------------------------------------------

An undervoltage lockout (block uvlo) compares a 2 MOhm res_high_po divider
of VIN with VREF. Until VIN passes 3.27 to 3.32 V, it holds the limit clamp
on and the error amplifier's gate sink off, so the pass device is off, and
it locks again below 2.73 to 2.77 V (uvlo bench, four corners with 30
mismatch samples, schematic). At release the gate falls slowly and the
supply current rises to the limit from below, so a 10 ms ramp into a
shorted output peaks at 63.9 to 65.1 mA at I_REXT 20 uA and 3.6 to 4.5 mA
with the pin open (short_start, extracted array).

The lockout needs no bias to stay locked, and releases at VIN = 2.64 x VREF
as long as VREF is at least 0.38 x VIN. A reference that comes up later,
down to 0.3 x VIN, was run at every corner, and the supply current then
stays within the limit. IBIAS may come at any point. Below the falling
threshold the output turns off, and it restarts through the limit when VIN
returns. The source impedance of VIN must be at most 3 Ohm, so that the
limit current at release cannot pull VIN back through the 0.54 V of
hysteresis. doc/lockout.rst gives these runs (`make lockout`, schematic).

A dip of VIN below the falling threshold with the output still charged
restarts through the limit as well. The output keeps about the dip's
voltage through the pass device's junction, and at the release the clamp
keeper stays off until FB first reaches VREF, so the limit clamp can act
while the error amplifier pulls the gate down. With VIN dipped to 2.6,
2.0, 1.0 and 0 V for 100 us at 1 mA and returning in 10 us, the supply
current peaks at 62.9 mA at tt, 57.2 mA at ss_cold, 40.5 mA at ss_hot and
63.9 mA at ff_cold (restart bench, own row restart_peak at most 80 mA,
extracted array, the run of section 3), and at 42.8 to 63.7 mA
over the eleven crossings of doc/crossings.rst (make crossings on commit
99914aa, extracted array). A dip that stays above the falling threshold does not
lock, and the return from it is the recovery from dropout of section 3.1.
With VIN at 3.0 V for 50 us and back in 10 us, the supply current peaks at
77.5 mA with no load and 82.1 mA at 1 mA at tt (5.0 V), against 103.8 and
108.7 mA before the soft recovery, because the output now recharges only
to about 3.1 V at once (one-off deck at tt on the circuit of this release,
schematic blocks with the extracted array; the other corners were not
run). No row bounds this return, and the limit loop does not act in it.

6 Port from the article
===============================================================================

The article's regulator is a 0.5 um, 16 V CMOS design for 0.3 A. Four things
changed on SKY130, and the next list gives each with its reason.

1. The input range is 3.7 to 5.5 V, the range of the 5 V g5v0d10v5 devices.
   A hard short of the output at 5.5 V pulls the gate of the pull-down XNPO
   below VSS for the length of the short, and a fast VIN step to 5.5 V lifts
   the clamp gate above VIN, so a gate oxide then sees more than the
   devices' 5.5 V. Every headroom case was worked at 3.7 V and -40 C, where
   the REXT buffer needs VREF plus the follower's VGS plus the mirror's
   saturation voltage, about 2.7 V.
2. The current scale is 30 mA with a limit of 3000 x (I_REXT + 1 uA), from
   N = 250 (500 pass units to 2 replica units) and a reference gain of about
   12 (the 2 to 1 return mirror times the 4 to 94 reference mirror). The gain
   was re-centred to 11.75 from the replica bench, which finds the replica
   2.0% below pass / 250 at VOUT 0 V, so N x G is 2937.5.
3. The follower N6 sits in deep n-well with its body on its source, as in the
   article, so its VGS has no body effect at 1.25 V. Its p-well and deep
   n-well junctions are simulated as the kit's diodes.
4. The sense ratio is kept by holding the replica's drain at VOUT with an
   amplifier and an NMOS element into the comparator node, instead of the
   article's PMOS cascode, whose floor would be 1.7 to 2.6 V here. The floor
   is 0.80 V at tt and at most 0.965 V at any corner under mismatch
   (matching_floor), and below it the replica error is budgeted in the model
   (section 7).

7 Model
===============================================================================

7.1 Limit from its parts
-------------------------------------------------------------------------------

model/limit.py writes the limit from its parts, each error term taken from a
block testbench at the same corner.

.. code-block:: text

    I_LIM  = N / ((1 + e_rep) x (1 + e_heat)) x (G_REF x (1 + e_ref) x I_IREF + I_cmp)
    I_IREF = G_RET x (1 + e_ret) x (V_pin / R_EXT + I_floor)

N = 250, G_RET = 1/2 and G_REF = 94/4. The next table names the terms and
the testbench that gives each. The testbenches are under model/decks/ and
run through the corner's header and netlist that signoff gives the model
bench (model/bench.py), with the extracted pass array.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Term
     - Meaning
     - Testbench
   * - V_pin
     - REXT pin voltage, VREF plus the buffer's offset
     - buffer.sp (bias and limit_buffer)
   * - I_floor
     - pin sink current, the follower current less V_pin / R_EXT
     - buffer.sp
   * - e_ret
     - return mirror ratio against 1/2
     - buffer.sp
   * - e_ref
     - reference mirror ratio against 94/4
     - comparator.sp (bias and limit_sense)
   * - I_cmp
     - replica current beyond the reference mirror's that trips the clamp,
       the comparator's finite gain with its branch currents
     - comparator.sp
   * - e_rep
     - replica current against pass / 250 at the drain voltage that the
       matching floor leaves with VOUT at 0 V
     - array.sp (extracted pass_array)
   * - e_heat
     - replica current against the pass units' from the replicas' higher
       temperature in a short (section 8.5), zero in every testbench
     - limit_heat.sp and unit_heat.sp (make heat, schematic, tt)

The same command simulates the whole regulator's limit at I_REXT 15 uA
(whole.sp) and prints isc_error_pct, the model against the transistors, for
the row model_agreement. The next table gives every figure of the model at
the four corners, from the run named in its first line.

.. include:: model_corners.rst

The model agrees with the transistors within 0.12% at every corner, against
5% allowed. The largest term is the replica's 2.1 to 3.1% at the floor, which the
re-centred N x G absorbs at tt, and the comparator adds 0.6 to 1.0% of the
replica current.

7.2 Mismatch budget
-------------------------------------------------------------------------------

The kit's mismatch is in the threshold alone (sw_mm_vth0, 8.2 mV um for the
5 V NMOS and 12 mV um for the PMOS, over the square root of W x L x mult),
with no current-factor term. The budget steps each transistor's threshold
in the buffer and comparator testbenches by 1 mV in turn, takes the change
of the limit from the model's equation, multiplies it by that transistor's
sigma, and adds the products in quadrature, within each matched group and
then over the groups. Steps of the same transistor in both testbenches add
before they are squared. The replica group is gm / I of the replica, from
the array testbench's gate sweep, times the threshold sigma of two units
against 500. The predicted sigma at tt is compared with the sigma over mean
of 100 fixed-seed samples of the whole regulator on the extracted array
(isc_15u_spread), and the goal model_sigma_ratio holds their ratio within
0.75 to 1.25. The budget predicts 1.20% and the samples give 1.22%, a ratio
of 0.978, in the run of section 3. The reference mirror (0.77%), the replica
units (0.71%) and the return mirror (0.54%) give nearly all of it.

An earlier form of the model bench took these sigmas from 100 fixed-seed
mismatch samples of the same buffer and comparator testbenches at tt
(2026-12-24, work tree, extracted array). It gave 0.568% for the return
mirror and 0.707% for the reference mirror, against 0.537% and 0.775% from
the steps, and 1.51 mV of pin offset against the steps' 1.48 mV. That form
is not kept, because it took about four minutes at one corner.

7.3 Output noise
-------------------------------------------------------------------------------

The noise figures are an estimate from simulation. model/noise.py runs an
ngspice .noise analysis of the whole regulator (model/decks/noise.sp) at
each corner, with VIN at the corner's supply, 30 mA into an ideal current
sink, 1 uF with 20 mOhm, I_REXT 20 uA and the extracted pass array. The
reference and IBIAS source impedances are noiseless in the deck, so the
figures are the regulator's own noise, and the reference's own noise reaches
VOUT multiplied by VOUT / VREF = 2.64. The run uses ngspice's Sparse solver,
because this ngspice refuses .noise with KLU.

The design review took the kit's res_high_po to be silent in .noise. In the
kit's combined library that signoff uses it is not: its two internal
resistors are plain ngspice resistors, and a res_high_po alone in a .noise
run gives exactly 4kTR at all four corners. The model checks this at every
run with the same header and adds a 4kT/R noise current beside each of the
44 poly resistors only where the kit is silent, and fails where it is partly
noisy. As a check of the divider, its own output noise from the run is
compared with the hand sum sqrt(4kT x R_top || R_bot) x VOUT / VFB at
10 Hz, and a run more than 10% off fails. The model table of section 7.1
gives both.

The reference filter's 2.5 MOhm (section 3.1) reaches VOUT through the
loop's gain of 2.64 below its 3 kHz corner, and the poly resistors now give
44 to 49% of the density at 1 kHz and 28 to 33% of the integrated noise over
the corners, almost all of it that resistor. From 10 Hz to 100 kHz the
output noise at tt is 72.4 uV rms with it and 60.4 uV rms without the poly
resistors' noise, against 61.9 uV rms before the filter (model bench of the
.ci/run of commit 764232f, and of commit bb81e71). The rest comes mostly
from the error amplifier's input pair and its mirror load, as flicker
noise. No row of the specification bounds the noise; a larger filter
capacitor with a smaller resistor would lower it.

8 Layout
===============================================================================

The pass array is drawn by layout/pass_array.tcl, a Magic script that places
the kit's pfet_g5v0d10v5 generator cell (W 8 um, L 1 um) from a map of 20 by
30 sites. The 18 by 28 core holds the 500 pass units, the two replica units
diagonally across the centre, so that their centroid is the pass device's,
and two dummies on the other diagonal. One full ring of dummies surrounds
the core, every dummy with all terminals on VIN, and one n-well under the
whole array is tied to VIN by a tap ring and two tap columns. Every unit
keeps the same orientation.

Each row carries a VIN strap and a VOUT strap on metal2, VIN and VOUT
alternate on metal3 stripes over the columns, and VOUT and VIN leave on a
metal4 and a metal5 plate over the core. The widths follow the kit's tech
LEF current densities, scaled from 90 C to 125 C by Black's equation (a
factor of 0.28), so the 110 mA of a short crosses the metal5 plate at
1.4 mA/um and the metal4 plate at 1.75 mA/um against 2.85 and 1.9 mA/um.
The gate runs as a grid of metal2 lines between the rows, joined by metal3
spines at both sides. RDRAIN and VSENSE leave on metal3 tracks of their own
in the two gaps beside the centre column. The picture is the drawn layout
(build/pass_array.gds), made by `make layout` with layout/picture.py, and
shows the two tracks leaving at the top.

.. image:: pass_array_layout.png

8.1 Pins and sense tap
-------------------------------------------------------------------------------

The array has five pins, and the next table gives their places.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Layer
     - Place and size
   * - VIN
     - metal5
     - the whole top edge of the VIN plate, 78.4 by 2 um
   * - VOUT
     - metal4
     - the whole bottom edge of the VOUT plate, 78.4 by 2 um
   * - GATE
     - metal3
     - the left gate spine at mid-height, 1.6 by 1 um
   * - RDRAIN
     - metal3
     - the top end of the RDRAIN track, 0.4 by 0.5 um
   * - VSENSE
     - metal3
     - the top end of the VSENSE track, 0.4 by 0.5 um, 2.8 um left of RDRAIN

A route onto the VIN or VOUT pin takes the 110 mA of a short along its whole
edge, at 1.4 mA/um.

The matching loop holds RDRAIN at VSENSE, a Kelvin tap at the pass drains'
centroid. The VSENSE track meets the VOUT stripe of the centre column once,
at the array's mid-height, and carries no load current. The LVS check takes
no ideal element in a schematic, so VSENSE cannot be the VOUT net itself.
The last 0.4 um of the tap's stub is drawn as a metal3 resistor
(res_generic_m3, one square, 0.047 Ohm), and spice/pass_array.spice holds the
same resistor from VOUT to VSENSE. LVS thus sees VSENSE as a pin that reaches
the VOUT net through the tap alone. Where the tap sits is checked by reading
the drawing.

8.2 Vias and straps
-------------------------------------------------------------------------------

The layout script counts every via cut by net and level, checks the total of
each level against the cuts that Magic writes, and prints the counts into
build/pass_array.magic.log. The next table gives them as cuts in arrays. The
VIN via1 count covers the 500 pass and 2 replica units, and leaves out the
dummies and the tap ring.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Net
     - via1
     - via2
     - via3
     - via4
   * - VIN
     - 5020 in 502
     - 6720 in 280
     - 2940 in 140
     - 280 in 140
   * - VOUT
     - 5000 in 500
     - 6040 in 252
     - 5278 in 252
     - none
   * - GATE
     - 2008 in 1004
     - 228 in 38
     - none
     - none
   * - RDRAIN
     - 20 in 2
     - 16 in 2
     - none
     - none

The extraction holds capacitance only, so the straps' resistance is lumped
in the top cell as RVINP = 0.028 Ohm and RVOUT = 0.036 Ohm. Both are worked
out by hand from the drawn widths, lengths and cut counts with the kit's
typical sheet and cut resistances, and the calculation stands beside the two
resistors in spice/lulldolimit.spice. Each value runs from the pin to the
units' mean terminal, which sets the pass device's mean V_SD, for rows of
equal current and a route over the pin's whole edge. At 30 mA the straps
drop 0.8 mV on VIN and 1.1 mV on VOUT.

8.3 Sense error
-------------------------------------------------------------------------------

With RDRAIN at VSENSE, the replica units see about 0.2 mV less V_SD than the
pass units' mean at 30 mA, by hand. The tap sits 0.74 of a row pitch above
the height whose potential is the drain network's mean, which makes 0.1 mV,
and the replicas' sources at the centre sit about 0.07 mV below the mean of
the pass units' sources.

The replica current flows out through the RDRAIN track, about 96 um of
0.4 um metal3 (11 Ohm), so the replica drains sit 1.4 mV above the RDRAIN
pin at 30 mA and 2.9 mV at 63 mA. The extraction does not hold this drop,
and the top cell holds it as RRDT, 11.3 Ohm in series with the RDRAIN pin,
with its calculation beside it.

8.4 Sign-off
-------------------------------------------------------------------------------

The drawn array is signed off alone by `signoff run signoff/pass_array.toml`
on its capacitance-only extraction: zero DRC errors in the kit's KLayout deck
and Magic's full rules, an LVS match of 600 transistors and the tap resistor
against spice/pass_array.spice, 0.86 pF from GATE to VIN and 0.56 pF from
GATE to VOUT, the replica ratio within 1e-7% of pass / 250 at four corners
(replica_ratio, limit 0.5%), and an area of 17255 um2.

The array's own row, replica_ratio, checks the drawn units' DC ratio only.
On a capacitance-only extraction it cannot see any strap drop, so it reads
near zero whatever the straps. The sense point is checked by reading the
drawing and by LVS, and the strap drop is simulated only through RVINP and
RVOUT in the top cell.

8.5 Heat in a short
-------------------------------------------------------------------------------

In a short the pass units dissipate VIN x I_LIM, 0.35 W at 5.5 V and I_REXT
20 uA, and the centre of the array runs warmest. The replica units sit beside
the centre, so they run warmer than the pass units' mean, and their larger
current lowers the limit. At the typical corner they run 1.23 K above the pass
units' mean at 0.35 W, which lowers the limit by 0.04%. The largest shift over
I_REXT is 0.16% at 5 uA. Both are well inside 0.5%, the shift above which the
replica units would move away from the centre, so they stay where they are.

The temperature difference is an estimate computed by scripts/heat.py from
the site map of layout/pass_array.tcl. Every unit heats its own channel
(1 by 8 um) uniformly on the top face of a silicon die 300 um thick, with a
conductivity of 148 W/(m K), its back held at ambient and the rest of its top
adiabatic. The rise at each channel's centre is the sum over all units of the
closed-form solution for a heated rectangle on a half space, with images of
alternating sign below the die holding the back at ambient. Each pass unit
dissipates its share of the short current times the pass V_SD, and each
replica unit its own current times the replica V_SD, all read from the first
limit run below. The dummies dissipate nothing, and the two core dummies next
to the replica units lower their rise. A die of full wafer thickness (725 um)
changes the difference by less than 0.005 K, because the array is smaller than
the die is thick. The architecture (section 10.1) quoted 2.4 to 4.3 K from two
hand estimates, and the figure here replaces them. The absolute rise (8.7 K for the pass units' mean at
0.35 W) leaves out the package and is not used.

The shift of the limit is simulated in three steps. benches/limit_heat.sp,
a copy of the limit bench with its steps of I_REXT, first runs as it stands and
gives the short current, VSG, the replica V_SD and the pass V_SD at the end
of each step. benches/unit_heat.sp then biases one replica unit at that VSG
and replica V_SD, at 27 C and at 27 C plus the difference, and the ratio of
its two currents is the replica gain. Last, the limit bench runs again with a
current-controlled source that adds the gain less one times the replica
current into RDRAIN, so that the comparator sees the warm replica current
while the replica units keep their bias. The current is scaled because the
kit's device is a subcircuit and ngspice's BSIM4 takes no temperature offset
on one instance. Both limit runs use Gear integration, as the limit bench now does, because
trapezoidal integration rang on the 10 us steps of the plateaus by as much
as the shift being read.

The next table gives the results of `make heat` (2026-12-24, work tree at
commit b048ff6, 56 s), run in plain ngspice with the kit's tt library on the
schematic of every block, at 27 C ambient, VIN 5.5 V and one thread.

.. list-table::
   :header-rows: 1
   :widths: 14 14 20 18 16 18

   * - I_REXT (uA)
     - Power (W)
     - Replica above pass mean (K)
     - Replica gain less one (ppm)
     - Limit (mA)
     - Shift of the limit (%)
   * - 0
     - 0.019
     - 0.07
     - 1084
     - 3.513
     - -0.107
   * - 5
     - 0.103
     - 0.36
     - 1640
     - 18.751
     - -0.162
   * - 10
     - 0.186
     - 0.65
     - 1396
     - 33.839
     - -0.138
   * - 15
     - 0.269
     - 0.94
     - 946
     - 48.859
     - -0.094
   * - 20
     - 0.351
     - 1.23
     - 395
     - 63.840
     - -0.039

The replica unit's current rises by 1.6% per kelvin at the open pin's bias
(VSG 1.16 V) and by 0.032% per kelvin at 20 uA (VSG 1.85 V), where the bias
nears the unit's zero-temperature-coefficient point. The shift is therefore
largest at low I_REXT, where the heat is small. model/limit.py carries the
replica gain of the table as the heat term e_heat, which divides the limit
beside e_rep and is zero in every testbench of section 7, all of which are
isothermal.

These figures hold at tt and 27 C. Silicon's conductivity falls to about
100 W/(m K) at 125 C, which raises the difference in proportion, and the
unit's temperature coefficient differs at the other corners. Neither case
has been run.

9 Verification
===============================================================================

CI runs `bash .ci/run`, which installs the packages, runs the unit tests,
draws the pass array and runs `signoff run` on both configurations. Three
planted faults, each a patch under tests/faults/ applied to a copy, must be
caught, and the next table lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - swapped_matching_inputs
     - the matching amplifier's inputs exchanged, positive feedback
     - rdrain_error (dropout)
   * - return_mirror_one_to_one
     - the return mirror's second P4 unit dropped, 1 to 1 for 2 to 1, which
       moves the model's return mirror error to +100%
     - return_mirror (return_mirror bench)
   * - replica_drain_on_vout
     - the layout's cut between RDRAIN and the VOUT strap left out
     - LVS of the drawn array
