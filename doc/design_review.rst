===============================================================================
lulldolimit design review
===============================================================================

1 Scope
===============================================================================

The plan was reviewed before any circuit existed, from the specification and
the architecture alone, by working concrete cases through it at their worst
corner. The findings DR1 to DR10 were fixed in the plan. A second reading of
the plan gave two more cases, DR11 and DR12, which were run on the first
circuits. Two fixes changed the architecture and are reviewed here as well.
The limit-loop fix of DR11 changed the comparator node (DR13), and the
matching loop became a Miller-compensated OTA loop (DR14).

The first circuit was then reviewed at seven crossings of the specification's
ranges and in ordinary use, which gave DR15 to DR22 (section 3). The fix of
DR22 changed the architecture and was reviewed twice before it was kept, by
working the failing cases, the limit loop and the new elements through the
changed circuit in simulation (section 4).

Each finding below names the bench that covers it. A typical result is from
the schematic at tt (5.0 V, 27 C) and comes from `signoff sim` of that bench
at tt. The same benches at ss_hot, ss_cold and ff_cold ran in `signoff run`
on the schematic, and the crossings ran through `make crossings`
(doc/crossings.rst). No layout is extracted yet.

2 Findings
===============================================================================

The table gives each finding with its failing case, its severity, the fix and
the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Name
     - Severity
     - Failing case
     - Fix
     - Bench and typical result
   * - DR1
     - high
     - Regulation loop at 100 uA, ss_hot. With Cc of 100 times C1 the Rz
       zero sits at or above the light-load crossover, for 39 to 47 degrees.
     - Zero at most a third of the lightest crossover, Rz-C1 and gate poles
       at least three times the 30 mA crossover, Cc at least 300 times C1.
     - loop_regulation at 0.1, 1, 10 and 30 mA (pm_regulation), printing C1
       and the zero. tt: 68.6 to 84.8 degrees, C1 66 fF, Cc 51.3 pF
       (774 times C1), zero 2.49 kHz against a 13.0 kHz crossover at 0.1 mA.
   * - DR2
     - medium
     - No external load (divider only, 5 uA): crossover below the zero,
       11 to 29 degrees, ringing after power-up and load release.
     - The divider draws about 50 uA and sets a minimum load.
     - loop_regulation without load (own row pm_no_load) and the 30 to 0 mA
       release in load_step. tt: 62.9 degrees, release overshoot 20.2 mV,
       rebound after the dip 1.1% of the dip.
   * - DR3
     - medium
     - Dropout at ss_hot: RDRAIN 120 mV below VOUT trips the comparator and
       collapses VOUT.
     - The matching loop holds RDRAIN within 20 mV of VOUT up to
       VIN - 0.1 V.
     - dropout (own row rdrain_error), printing the comparator node. tt:
       RDRAIN within 0.62 mV of VOUT from 5.5 V to dropout, CMP at most
       43 mV, dropout 112 mV (144.7 mV at ss_hot).
   * - DR4
     - high
     - REXT shorted or R_EXT of 10 kOhm with the output shorted: nothing
       bounds I_REF, 0.26 to 0.75 A through the pass.
     - Follower current capped near 30 uA, so the limit stays between 80
       and 110 mA.
     - limit at R_EXT 0 and 10 kOhm (own row isc_pin_short, 80 to
       110 mA). tt: 82.8 to 90.4 mA, 81.6 to 91.0 mA over the corners; cap
       27.9 uA at 3.7 V and 30.4 uA at 5.5 V in the pin bench.
   * - DR5
     - high
     - The PMOS-cascode matching of the article has a floor of 1.7 to
       2.6 V, so the loop rails at VOUT 1.5 V and the replica sees 7.5 to
       11.6% error at VOUT 0 V.
     - An amplifier drives an NMOS element between RDRAIN and the
       comparator node, floor at most 1.0 V.
     - replica (own row matching_floor), loop_replica and loop_limit at
       1.5 V. tt: floor 0.80 V (0.94 V at ss_cold), replica 2.0% below
       pass / 250 at VOUT 0 V.
   * - DR6
     - high
     - isc_10u at 3.7 V with L 0.5 um: 8 to 12% from the replica's VDS gap
       against 2.5% budgeted.
     - Pass unit W 8 um, L 1 um, N times G re-centred from the replica
       bench, budget recomputed as 8.0%.
     - replica, then limit. tt: 34.1 mA at 10 uA and 64.6 mA at 20 uA
       before re-centring, 33.5 to 33.8 mA and 63.6 to 63.8 mA after the
       reference mirror went from 1 to 24 to 4 to 94.
   * - DR7
     - medium
     - isc_10u_mismatch at tt with 4 by 0.5 um replica units: 1.1 to 1.9%
       of current against 0.6% budgeted.
     - 8 by 1 um units as separate instances, the pass device's draw sized
       for its whole area with mult.
     - limit with mismatch samples (isc_10u_mismatch, isc_20u_mismatch,
       isc_15u_spread) and the own row pass_draw in its own bench. tt: 32.8 to
       34.4 mA and 62.4 to 64.7 mA over 30 samples, sigma over mean 1.16%
       at 15 uA over 100, pass gate spread 0.24 mV over 30 samples.
   * - DR8
     - high
     - Limit loop at VOUT 0 V and 1.5 V: Rz hides Cc from the gate, the
       bare gate is the dominant pole and the margin is near 0.
     - The limit loop gets its own integrator at the clamp.
     - loop_limit at 0 V and 1.5 V, pin open, 10 and 20 uA (pm_limit).
       tt: 74.0 to 88.8 degrees; the short in function holds 63.7 mA.
   * - DR9
     - medium
     - A low-impedance comparator node draws I_REF with no load, 320 uA
       in all.
     - High-impedance comparator node, the reference mirror falls into
       triode while the replica carries less than I_REF.
     - quiescent, printing the comparator node. tt: 110.5 uA in all,
       CMP at 1.2 mV.
   * - DR10
     - low
     - Summing each contribution's sigma linearly overstates the model's
       sigma about 2 times.
     - Contributions are added in quadrature.
     - model_sigma against isc_15u_spread. The model is not built yet.
   * - DR11
     - high
     - VOUT held at 0 V, I_REXT 20 uA. GATE sees about 0.35 MOhm and
       12 pF, a pole near 38 kHz, and the integrator and GATE give two
       integrations above it. With a 50 pF integrating capacitor the loop
       crosses near 1.4 MHz with about 2 degrees. This held for the first
       circuit: loop_limit gave -64 to -70 degrees at 5 to 6 MHz, and the
       short relaxed at about 1 MHz.
     - Miller capacitor from GATE to the clamp gate with a nulling
       resistor, a 25 nA comparator, and a bounded comparator node (DR13).
       The clamp capacitor's load on GATE is part of loop_regulation.
     - loop_limit (pm_limit and own row pm_limit_short_20u). tt: 75.2
       degrees at 0 V and 20 uA, crossover 204 kHz.
   * - DR12
     - high
     - Matching loop with no load: the replica carries 0.2 uA, the RDRAIN
       pole falls from about 10 MHz to 16 kHz while the amplifier-dominant
       loop still crosses near 0.7 MHz, for 1 to 2 degrees.
     - A 2 uA minimum branch current through the matching element, taken
       out again at the comparator node, and loop_replica held at the worst
       of its cases.
     - loop_replica at no load, 0.1 mA and 30 mA at 3.3 V, and in limit at
       1.5 V with the pin open and at 20 uA (pm_replica, and own row
       pm_replica_no_load for the idle case). The case held for
       the first circuit, at 27 to 37 degrees. tt after DR14: 96 degrees
       with no load, 91 to 113 degrees in all cases, crossover 0.6 to
       0.87 MHz.
   * - DR13
     - medium
     - A resistor on the comparator node to VSS would add V_trip / R to the
       compared current, several percent of the limit, and its corner
       spread.
     - XRC returns CMP to a diode (XNR) biased at the comparator's own
       current density, so its current is zero at the trip point, and XNR
       can source no more than its 2 uA bias with no load.
     - limit and loop_limit. tt: CMP at 0.803 V in limit; quiescent CMP
       branch as in DR9.
   * - DR14
     - high
     - The Miller OTA of the matching loop. Its output must reach about 1 V
       in regulation, where CMP is near VSS. Opened in the feedback wire, a
       second path through the limit loop, the pass current and the VOUT
       strap reaches the OTA's other input, so the loop gain there is
       negative at DC and its margin is not the loop's own.
     - Symmetrical OTA with output mirrors, Miller capacitor from NG to
       RDRAIN with a nulling resistor, and the loop probe at the OTA
       output, which every path passes.
     - loop_replica, dropout and replica. tt: as in DR12, RDRAIN within
       2.4 mV of VOUT in every loop_replica case.

3 Review of the first circuit
===============================================================================

The landed circuit was run at seven crossings that the four sign-off
corners miss, with mismatch samples, raised wiring loads and in ordinary
use. The table gives each finding. The figures after the fix are from the
final schematic: `signoff run` at the four corners and `make crossings` at
the eleven crossings of doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Name
     - Severity
     - Failing case
     - Fix
     - Bench and result
   * - DR15
     - medium
     - isc_pin_short under mismatch. The cap copied a 16 um2 diode 46 to 1,
       and 30 samples gave lowest values of 73.8 (tt), 76.5 (ss_hot), 71.8
       (ss_cold) and 71.1 mA (ff_cold) against the 80 mA floor.
     - The cap diode and XPC are equal units of W 4, L 16 (64 um2), 1 to
       23, fed with 2 uA by two units of W 16, L 16 from a W 16, L 16
       reference, and re-centred.
     - limit, own row isc_pin_short with 30 samples at every corner. Lowest
       and highest: tt 88.5 and 101.7, ss_hot 89.0 and 99.7, ss_cold 88.0
       and 103.6, ff_cold 88.0 and 103.8 mA. Crossings, nominal: 91.7 to
       98.8 mA.
   * - DR16
     - medium
     - pm_no_load 47.0 degrees at ss, 125 C, 3.7 V with low passives, and
       46.9 degrees at tt with 4 pF on the gate.
     - Rz from 1.25 to 1.6 MOhm, second-stage current from 6 to 12 uA,
       gate wiring estimate from 1 to 2 pF (doc/failures.rst, 6.6).
     - loop_regulation. pm_no_load at least 67.3 degrees at the corners and
       57.2 degrees at the crossings (ss, 125 C, low passives); pm_regulation
       at least 62.9 and 55.9 degrees.
   * - DR17
     - low
     - The function bench put VOUT at -155 mV 0.4 us into the short.
     - Gear integration in the function bench.
     - function, vout_short_edge_mv: 9.2 mV at tt, at least 5.2 mV over the
       corners. The plot was remade.
   * - DR18
     - low
     - The follower's p-well and deep n-well junctions were not simulated.
     - pw2dn and ps2dn diodes in limit_buffer with the drawn sizes. The
       p-well bottom is written as perimeter of equal leakage, because the
       kit's diode puts 900e-12 Ohm um2 over the area in series with it and
       broke the operating point (doc/failures.rst, 2.5).
     - pin and loop_buffer. pin_error 4.86 mV and pm_buffer 65.7 degrees at
       ss_hot, both unchanged within 0.1.
   * - DR19
     - low
     - A noise figure from .noise misses every poly resistor.
     - Not needed with the kit's combined library, which signoff uses. Its
       res_high_po lines with isnoisy=no are comments, and a single
       res_high_po of 1776 Ohm gives 5.4265 nV/rtHz in .noise against
       5.4265 from 4kTR. model/noise.py compares each poly geometry's noise
       with 4kTR in a one-resistor run of the same corner, adds 4kT/R
       sources only where the kit is silent, and fails the run where it is
       partly noisy.
     - The model bench's noise run, which fails when the divider's output
       noise at 10 Hz is more than 10% off its hand sum. At tt they are
       42.31 and 42.31 nV/rtHz (the model bench at tt, extracted array).
   * - DR20
     - low
     - The open-pin buffer loses margin with board capacitance on REXT
       (31.5 to 35.9 degrees at 100 pF).
     - The datasheet states at most 40 pF on the pin for the pin open and
       220 pF with R_EXT at most 250 kOhm (doc/application.rst).
     - loop_buffer at 40 and 220 pF, every corner, schematic and extracted
       (make application). 46.3 degrees with the pin open at 40 pF and
       47.0 degrees at 250 kOhm and 220 pF, both at ff_cold.
   * - DR21
     - low
     - Larger output capacitors cut the no-load margin (21.4 to 26.5
       degrees at 10 uF).
     - The datasheet states 1 to 2.2 uF with 5 mOhm to 0.5 Ohm ESR, which
       holds at the sign-off corners (doc/application.rst). At the
       ss_hot_low crossing 2.2 uF falls to 34.8 degrees on the schematic.
     - The four loop benches at the corners of that range, every corner,
       schematic and extracted (make application). Least margin 46.8
       degrees (2.2 uF with 5 mOhm, current pushed into VOUT, ss_hot,
       extracted).
   * - DR22
     - high
     - 30 mA applied 1 ms after VIN comes up with no load, or 300 us after
       a release, pulled VOUT 812 and 673 mV below its settled value at tt
       (load_burst). The limit clamp's Miller capacitor dragged the clamp
       gate down with the falling pass gate, and the clamp then held the
       gate while 25 nA recharged it.
     - A clamp keeper, a bounded sink boost and an output pull-down driven by
       the pass current (section 4).
     - load_burst, own row burst_dip (at most 100 mV). tt 18.8 and 19.0 mV,
       at most 31.6 mV at the corners (ss_hot) and 40.1 mV at the crossings
       (ss, 125 C, low passives).

4 Review of the rail recovery
===============================================================================

The fix of DR22 was reviewed as an architecture change, from the
specification, the architecture and the change alone, by simulating the
failing cases, the limit loop and each new element at the corners and
crossings. The first version (RV) had a keeper released by the comparator
node and a pull-down driven by a copy of the second stage above four times
its bias. The second version (RW) has the circuit that was kept. The table
gives each finding with the figures that the review measured, its fix, and
the result on the final schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Name
     - Severity
     - Failing case
     - Fix
     - Bench and result
   * - RV1
     - high
     - The first keeper held the clamp off while VIN ramped up. Start-up
       into a short peaked at 151 mA (ss_cold) and 144 mA (ff_cold) at any
       R_EXT, against 64 to 65 mA before the change.
     - The keeper is on only while the pass carries under about 250 uA
       (XPGS, a thousandth of the pass) and VOUT is up (XNKE).
     - short_start, own row startup_short (at most 80 mA). 63.7 to 65.2 mA
       at I_REXT 20 uA, 4.4 to 10.5 mA with the pin open.
   * - RV2
     - medium
     - The first keeper delayed the clamp in a hard short from 30 mA: peak
       supply current 217 to 423 mA against 144 to 268 mA before.
     - As RV1, so the keeper is off at 30 mA.
     - function, short_peak_ma: 189 (tt), 188 (ss_hot), 288 (ss_cold) and
       181 mA (ff_cold). The remaining rise over the first circuit comes
       from the doubled gate sink (DR16), which pulls the gate down faster
       before the comparator node rises (RW4).
   * - RV3
     - medium
     - The first pull-down left a dead band where neither it nor the pass
       acted. With 45 to 60 uA pushed into VOUT the margin fell to 10 to
       32 degrees.
     - The pull-down is driven by a copy of the pass current
       (XPS, 1/125 of the pass) and starts as the pass falls below about
       30 uA, so the pass never turns off while it acts.
     - loop_regulation, own row pm_push (5 to 50 uA in 5 uA steps, 100 and
       250 uA). At least 52.6 degrees at the corners and 48.6 degrees at
       the crossings.
   * - RV4
     - medium
     - The first pull-down turned on in regulation under mismatch. At fs,
       -40 C and 5.5 V 9 of 30 samples drew 1.9 to 39.7 uA.
     - As RV3. The pass-current copy is a wide device with no drain-voltage
       error.
     - quiescent with 30 samples at fs, -40 C, 5.5 V: pass path 51.2 to
       52.1 uA, the divider alone.
   * - RV5
     - low
     - The gate sink in limit was 17 to 21 uA, against the stated bound of
       twice the 6 uA bias.
     - Boost mirror from unit copies, bound restated (RW4).
     - loop_limit, clamp current: 19.0 to 21.0 uA over the corners. The
       clamp can source several mA, over 60 times that.
   * - RV6
     - low
     - The IP sinks current from anything that holds VOUT high, and VOUT
       rises once the pull-down is at its end.
     - Intended. The sink capability is stated (RW1).
     - loop_regulation push cases.
   * - RW1
     - high
     - The second pull-down sank about half the claimed 1 mA (350 uA at
       ss_cold, 571 uA at ss_hot), because its wide mirrors fall in other
       width bins than their diodes. With 500 uA pushed at ss_cold VOUT
       rose to 4.47 V and the loop margin could not be measured.
     - Claim lowered to what every corner sinks. Unit copies gave the full
       1 mA but cut the hand-over margin to 46.9 degrees at tt (doc/failures.rst,
       6.4). The push cases stop at 250 uA.
     - loop_regulation, push up to 250 uA at every corner and crossing.
   * - RW2
     - medium
     - Start-up into a short with the pin open peaked at 12.1 mA at ss_cold
       (5.8 mA before the change), above the 8 mA top of isc_open. The gate
       sink pulls the gate down at VIN 1.4 to 2.0 V, before the limit path
       has supply.
     - The undervoltage lockout of section 6, which keeps the gate sink off
       and the clamp on until VIN passes 3.30 V.
     - short_start, own row startup_short_open (at most 8 mA, both ramps,
       pin open). Extracted, 100 us ramp: 4.13 (tt), 3.61 (ss_hot), 4.32
       (ss_cold) and 4.69 mA (ff_cold).
   * - RW3
     - medium
     - Not caused by the change. A 10 ms VIN ramp into a short peaks at
       113.6 (tt), 151.8 (ss_cold) and 144.3 mA (ff_cold) at I_REXT 20 uA,
       and 76 to 110 mA with the pin open, because at VIN 2.0 to 2.3 V the
       comparator cannot act while the gate is at 0 V.
     - The undervoltage lockout, reviewed in section 6 and built in the
       reviewed form (UV1 to UV8).
     - short_start with a 10 ms ramp (own rows startup_short and
       startup_short_open). Extracted, 20 uA: 64.2 (tt), 63.9 (ss_hot),
       65.1 (ss_cold) and 64.9 mA (ff_cold). Pin open: 3.99, 3.60, 4.27 and
       4.45 mA.
   * - RW4
     - medium
     - Peak supply current in a short from no load rose from 64 to 106 mA
       at tt, and the gate sink in limit was 24 to 27 uA, because the boost
       mirror (W 24 against a W 1 diode) read about twice its ratio.
     - XNBM is 12 unit copies of its diode. The sink bound is restated as
       12 uA plus a boost of about 6 uA.
     - loop_limit, clamp current 19.0 to 21.0 uA; function, short_peak_ma
       as in RV2.
   * - RW5
     - low
     - Margin dipped below 45 degrees at the hand-over (39.9 degrees with
       30 uA pushed at ss, 125 C, low passives), between the points that
       pm_push ran.
     - Hand-over threshold moved from 25 to 30 uA of pass current, and
       pm_push runs 5 uA steps through it.
     - pm_push at least 48.6 degrees at the crossings. Steps finer than
       5 uA were not run at every crossing.
   * - RW6
     - low
     - At ff, 125 C, 5.5 V with high passives the pull-down draws 0.35 to
       4.3 uA with no load under mismatch.
     - Not changed. It only adds to the supply current there, and the
       margin there is 73 degrees.
     - quiescent at that crossing, when the model's runs are added.

5 Cases that held
===============================================================================

The plan's reviewers also worked these cases and found them sound: buffer
headroom at 3.7 V and -40 C, the tails of the 1.25 V input pairs, the
comparator held off at 30 mA, regulation error in triode at 3.7 V, start-up
into 110 Ohm and 1 uF, recovery overshoot after a short, the open-pin limit,
the comparator at power-up and the N times G currents. At tt the function bench
gives start-up in 188.4 us and the limit bench 3.4 to 3.5 mA with the pin
open.

The reviews of the first circuit and of the rail recovery found these cases
sound: every row at the seven crossings of the first review; the three loops
with 4 pF on the gate and 1 pF on RDRAIN; the matching loop at VOUT 1.0 to
1.2 V; the limit loop with the REXT pin shorted; 5 mV in the replica's
source strap (+1.9% at 10 uA); a slow overload ramp from 30 mA into the
limit (65.2 to 66.1 mA peak, no oscillation); line steps from 3.7 to 5.5 V
in 1 us (at most 3.7 mV); leaving dropout from 3.0 to 5.0 V in 10 us (55 to
86 mV of overshoot, against 68 to 108 mV before the change); start-up with
10 us, 100 us and 10 ms ramps into 1 uF with no load (at most 55 mV of
overshoot); the keeper in limit, at start-up and in shorts (its gate within
8 mV of VIN); and a second burst 20, 60 and 150 us after a release (at most
40.4 mV). Mismatch runs of the loop and burst benches were not made.

6 Review of the undervoltage lockout
===============================================================================

A slow supply ramp into a shorted output (RW3) needs a lockout that keeps
the pass device off until the limit path can act. The first proposal held
the pass gate at VIN through a PMOS pull-up until a res_high_po divider of
VIN reached VREF at 3.0 V rising, 2.8 V falling. It was reviewed from the
specification, the architecture and the proposal alone, by hand
calculation, before any of it was built. The table gives the findings with
the fix and the run that must show each one gone.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 22 18 26

   * - Name
     - Severity
     - Failing case
     - Fix
     - Run
     - Built and result
   * - UV1
     - high
     - A reference that comes up late releases the lockout early. The
       release is at VIN = 2.4 x VREF, so a VREF of 0.8 V at VIN 1.9 V
       releases there, inside the 2.0 to 2.3 V window of RW3. Without
       IBIAS the locked state has no bias and no lock.
     - A locked state that needs no bias, and a datasheet condition of
       VREF at least 0.42 x VIN with IBIAS present above about 1.1 V.
     - short_start with a 10 ms ramp, VREF lagging, and IBIAS late.
     - Built. LOCK is pulled up with no bias, and the release stack needs
       the comparator's bias (XNQ) and VREF (XNV). VREF at 0.3 x VIN:
       release at VIN 2.15 to 3.22 V (VREF 0.64 to 0.96 V), peaks 63.7 to
       64.3 mA at 20 uA and 3.57 to 4.55 mA open. IBIAS only from 3.2 V:
       locked until then, release at 3.21 (ss_cold, as the bias arrived) to
       3.29 V, peaks at most 64.5 and 4.52 mA (doc/lockout.rst, schematic).
       VREF absent for good was not run.
   * - UV2
     - high
     - At release the limit integrator sits on its clamp-off rail while
       the error amplifier pulls the gate down at about 0.8 V/us, so the
       current overshoots the limit by tens of mA before the clamp acts.
     - Lock through the clamp: hold the integrator at clamp-on and switch
       the error amplifier's sink off while locked, so the current rises
       to the limit from below.
     - short_start with 10 ms and 100 us ramps, pin open, at 20 uA and
       shorted, every corner.
     - Built. LOCK pulls the clamp gate low through XNLC and shorts the
       error amplifier's bias diode (XNL). A start keeper brings the clamp
       to its operating point after the release. 10 ms and 100 us ramps
       as in RW2 and RW3 (short_start, extracted). With the pin shorted
       the peak is 92.5 to 99.0 mA, within the 80 to 110 mA of
       isc_pin_short (lockout_pin, schematic).
   * - UV3
     - medium
     - A W 4 pull-up against the error amplifier's sink wins only above
       about 1.2 to 1.4 V, and below that the pass can carry about 10 mA
       into a short.
     - The sink switched off by default while locked.
     - VIN swept from 0 to 3.7 V into a short, pin open, every corner.
     - Built as the fix says. Supply current while locked at most
       0.028 mA, release at 3.28 to 3.30 V, peak at most 4.48 mA over the
       sweep (lockout_up, schematic, every corner).
   * - UV4
     - medium
     - With 0.2 V of hysteresis a source impedance of 2 to 3 Ohm makes
       the lockout chatter when the limit current steps in at release.
     - Hysteresis of at least 0.5 V, and a stated largest source
       impedance.
     - short_start with a 10 ms ramp through 1 Ohm and through the stated
       source impedance.
     - Hysteresis 0.54 V, largest source impedance stated as 3 Ohm. One
       release edge and no relock through 1 and 3 Ohm at every corner,
       VIN at least 3.14 V after the release at 3 Ohm (lockout_source,
       schematic).
   * - UV5
     - medium
     - The 2.3 V at which the limit path starts to act is a hand figure,
       and between 2.3 and 2.75 V it is not known whether a starved
       matching loop lowers the limit or removes it.
     - A swept measurement of the lowest VIN at which the short current
       stays at its 3.7 V value, below the falling threshold.
     - VIN swept from 3.7 down to 2.0 V into a short, every corner.
     - Short current at most 0.77% above its 3.7 V value over the sweep.
       With the pin open it holds down to the lock at 2.75 to 2.76 V. At
       20 uA it falls 5% below its 3.7 V value at 2.88 to 2.98 V, above
       the lock, so a starved limit path lowers the limit and never
       removes it (lockout_down, schematic).
   * - UV6
     - low
     - A brown-out below the falling threshold now turns the output off
       and restarts it through the limit.
     - Stated in the datasheet.
     - A brown-out case at 30 mA.
     - Stated in README.md, section 2. At 30 mA the lockout locks once
       VIN has reached 2.5 V, because the 0.4 pF on LOCK holds it down
       while VIN falls at 0.25 V/us. It restarts 119 to 208 us after VIN
       returns, peak 55 to 64 mA (lockout_brownout, schematic).
   * - UV7
     - low
     - The divider and comparator add 8 to 9 uA, which leaves 9 uA of
       margin to the quiescent limit under mismatch.
     - A divider of 2 MOhm.
     - quiescent at tt.
     - Divider of 42 units, 2.0 MOhm. Quiescent 128.7 uA at tt, up from
       123.2 uA (quiescent, extracted).
   * - UV8
     - low
     - VREF drives a third gate. A bench that starts from an operating
       point inside the hysteresis band is ambiguous.
     - Port table updated, and no bench starts from .op in the band.
     - quiescent and short_start.

     - Port table updated. No bench starts from an operating point inside
       2.7 to 3.4 V, and the uvlo bench ramps from 0 V.
The reviewer found the thresholds well placed (a ratio of one resistor type
against VREF), the dropout run clear of the falling threshold, and no loop
loaded by the lockout. Its verdict was to build the lockout through the
existing clamp (UV2) rather than as a separate pull-up.

The lockout was built in that form (spice/uvlo.spice). A divider of 23, 14
and 5 units compares VIN with VREF in an NMOS pair with a 1 uA tail, and
XNH shorts the bottom 5 units while locked, which gives 3.30 V rising and
2.76 V falling. The uvlo bench gives 3.283 to 3.296 V and 2.749 to 2.758 V
at the four corners, and 3.265 to 3.318 V and 2.733 to 2.774 V over 30
samples at each (schematic, the bench holds no pass array). Start-up into
110 Ohm and 1 uF went from 187.9 to 214.8 us at tt and from 239.0 to
291.7 us at ss_hot (function, extracted), because the gate now leaves VIN
after the release at about 3.3 V. The held case of a line step from 3.7 to
5.5 V in 1 us was not run again after the 0.4 pF on LOCK was added.

7 Review of release 1 and of the plan beyond it
===============================================================================

Release 1 and the plan beyond the specification (architecture, section 10)
were reviewed together, by working concrete cases through the circuit, the
drawn array and the project's own use. The findings are DR23 to DR33. The
table gives each with its failing case in short, the fix and the run that
shows it gone. Runs named all4 are one `signoff sim` of every bench of
signoff/lulldolimit.toml at tt, ss_cold, ss_hot and ff_cold without
mismatch samples, on the schematic blocks with the extracted array
(build/signoff/all4). DR24 to DR27 concern the fold-back mode and DR33 the
output capacitor's range, and later steps of release 2 close them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 34

   * - Name
     - Severity
     - Failing case
     - Fix
     - Run and result
   * - DR23
     - medium
     - VIN dips to 2.0 V for 100 us at 1 mA and returns in 10 us. The
       output keeps about 2.07 V, the clamp keeper holds the clamp off at
       the release, and the supply current peaked at 82.1 mA at ss_cold
       and 100 to 105 mA at the sf and ss, -40 C, 3.7 V crossings.
     - The clamp keeper is held off from every release until FB first
       reaches VREF, by the flag REG from error_amp (a memory of about
       100 us on 1.8 pF) and a 0.5 uA pull-up on the keeper's gate
       (doc/failures.rst, 6.10, 6.12 and 6.13).
     - restart bench, own row restart_peak at most 80 mA, the highest of
       dips to 2.6, 2.0, 1.0 and 0 V: 62.9 mA at tt, 57.2 mA at ss_cold,
       40.5 mA at ss_hot, 63.9 mA at ff_cold (all4), and 42.8 to
       63.7 mA over the eleven crossings, extracted array, with the
       comparator's current at most 102 nA (make crossings, commit
       99914aa, doc/crossings.rst). Closed.
   * - DR24
     - high
     - Plan fault: a start keeper held on until the loop regulates stays
       on through a start into a short, and the limit loop's crossover
       passes the comparator-node pole.
     - The start keeper's 250 uA hand-over is unchanged, and DR23 is cured
       through the clamp keeper alone.
     - short_start at four corners, startup_short at most 65.3 mA (ff_cold,
       all4); the restart bench prints the comparator's current, at most
       107.5 nA (ff_cold, all4) against the 2 uA of the fault. The
       fold-back step runs it again with its own circuit.
   * - DR25
     - high
     - Plan fault: a plain pair's step at the fold-back knee stalls
       start-up into 110 Ohm.
     - A degenerated pair on a fixed bias, or a step that tops out below
       VOUT 1.4 V.
     - Not built; the fold-back step.
   * - DR26
     - medium
     - Plan fault: a fold-back copy of the follower current on its cap node
       lowers the pin-short limit below 80 mA.
     - Steer inside the I_REF branch.
     - Not built; the fold-back step.
   * - DR27
     - medium
     - Plan fault: loop_limit through 50 mOhm cannot see the fold-back
       path's loop gain.
     - Fold-back loop runs on resistive loads at VOUT 0.2 and 1.5 V.
     - Not built; the fold-back step.
   * - DR28
     - medium
     - The matching loop compared RDRAIN with VOUT at the array's edge,
       above the pass drains by the strap drop.
     - A Kelvin tap (VSENSE) at the pass drains' centroid on its own
       metal3 track and pin, drawn through a one-square res_generic_m3 so
       that LVS sees it as a pin of the VOUT net.
     - `signoff run signoff/pass_array.toml`: SIGNOFF PASS, LVS of 600
       transistors and the tap resistor, the planted layout fault caught
       by LVS. Tap residual about 0.2 mV at 30 mA by hand (datasheet,
       section 8.3). Closed.
   * - DR29
     - low
     - In a 0.35 W short the replica units run warmer than the pass units'
       mean, and no bench held the term.
     - A run with the replicas warmer by the drawn array's estimate.
     - `make heat` at tt, schematic: 1.23 K above the pass mean at
       0.35 W by a half-space sum over the drawn sites, limit shift
       -0.04% at 20 uA and at most -0.16% (5 uA), under 0.5%, so the
       replicas stay (datasheet, section 8.5). Only tt was run. Closed.
   * - DR30
     - medium
     - signoff/pending held a CI time of 2624 s that a fresh clone did not
       reproduce.
     - Time `.ci/run` on a fresh clone on an idle machine.
     - 966 s for commit bb81e71 on a fresh clone with an empty HOME, on
       8 cores with nothing else running, green (README, section 3); the
       row is out of signoff/pending. Closed.
   * - DR31
     - medium
     - VIN and VOUT pins were 2 by 2 um labels, and the datasheet's via
       count differed from the drawing.
     - Pins over the full edges of the straps, and counts printed by the
       layout script.
     - VIN and VOUT pins 78.4 by 2 um; the layout script's counts are
       checked against Magic's cuts and given in the datasheet, section
       8.2. DRC clean in the array's configuration. Closed.
   * - DR32
     - medium
     - The top cell's 0.15 Ohm per strap was an estimate, and the array's
       own row cannot see strap drops.
     - Straps computed from the drawing, with the calculation beside the
       top cell's resistors.
     - RVINP 0.028 Ohm, RVOUT 0.036 Ohm and RRDT 11.3 Ohm in
       spice/lulldolimit.spice; dropout 105.3 mV at tt, down from 112.2 mV
       with 0.15 Ohm. The datasheet, section 8.4, says what replica_ratio
       can and cannot see. Closed.
   * - DR33
     - medium
     - With 0.47 uF and 20 mOhm the regulation loop keeps 32.9 degrees at
       30 mA at tt.
     - Compensation over 0.47 to 10 uF.
     - Two load-tracking Rz were built and not kept (sections 9 and 10).
       Open after three recorded attempts (doc/failures.rst, 3.4 to 3.8):
       pm_047u_load, pm_047u_push, pm_10u_no_load and pm_10u_push are
       printed unmet with the plain amplifier's figures. Worst over the
       eleven crossings on the extracted array (make crossings on
       816d995): 10.43 degrees at 30 mA with 0.47 uF (fs_cold_5v5), 42.34
       with current pushed in and 0.47 uF (fs_cold_3v7), 21.3 with no
       load and 10 uF, 17.69 pushed in and 33.34 loaded with 10 uF
       (ss_hot_low).
   * - DR34
     - low
     - At VIN 5.5 V an output short pulls XNPO's gate below VSS and a fast
       VIN step lifts CLG above VIN, past the 5.5 V gate rating.
     - Datasheet, section 6, item 1.
     - Circuit unchanged; no bench reads device voltages.

8 Review of the restart repair
===============================================================================

The repair of DR23 changed the architecture, and it was reviewed twice
from the specification, the architecture and the change alone, by
reviewers asked to break it with concrete cases: first as a latch, then as
the memory on a capacitor. The table gives their cases with what was run.
Runs without a bench name are one-off decks on the sign-off netlist
(schematic blocks with the extracted array) at the corners that they name,
each corner at its own supply, not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 34

   * - Case
     - Severity
     - Finding
     - Run and result
   * - Latch in DC
     - high
     - A set-reset latch gives every load two operating points, one with
       the clamp free and the pass off.
     - Seen as ops with the pass off in loop_regulation. Replaced by the
       memory on a capacitor, whose DC value follows the first stage alone
       (doc/failures.rst, 6.12), and then by the limited pull-up (6.13):
       all 75 ops of loop_regulation at the four corners and eleven
       crossings solve without the transient fallback.
   * - Hard short from no load
     - high
     - Without the VOUT term the keeper, held on by REG, keeps the clamp
       off for the first microseconds of a hard short.
     - The VOUT term kept. A 10 ns step into 50 mOhm from no-load
       regulation (one-off deck on commit 8555734, the final form) peaks
       at 101.3 mA at tt, 155.5 mA at ss_cold, 63.9 mA at ss_hot and
       137.4 mA at ff_cold, against 99.5, 151.9, 63.9 and 136.4 mA in
       release 1 (commit e92213c) on the same deck; the current settles to
       63.7 to 64.4 mA in both. The repair adds at most 3.6 mA to a peak
       that release 1 already had, and that no row of the specification
       bounds.
   * - Start into a short
     - medium
     - REG must never rise while the output is held low.
     - REG stays near 0 V through a start into a short at tt, ff_cold and
       ss_hot; short_start meets startup_short at the four corners (all4).
   * - First stage at the release
     - medium
     - N1 is anywhere while locked and could raise REG at the release.
     - The set transistor carries its 0.5 uA cap from the bias, which is
       off while locked. The restart bench's peaks above hold at every
       dip.
   * - Late VREF
     - low
     - A reference that arrives after VIN could set REG early.
     - The lockout holds until VREF is at least 0.38 x VIN (datasheet,
       section 5.5), and REG is cleared while locked. Not run again.
   * - Light load left with REG low
     - medium
     - At no load the keeper is needed; if REG stayed low the clamp would
       be free in regulation.
     - A 10 ms ramp of VIN with no load: REG is 0 V at 5 ms (locked) and
       at VIN at 10.9 ms, tt and ss_cold; the start's 54 to 58 mA is the
       limit at the release. REG was not read in the benches' runs.
   * - Dip above the falling threshold
     - medium
     - A dip that does not lock leaves the gate at its low rail in
       dropout, and the return comes from below the limit loop's reach.
     - VIN from the corner's supply to 3.0 V in 10 us, held 50 us, back
       in 10 us (run again on commit 0f50473 with the same figures): the supply current on the return peaks at 103.8 mA with
       no load and 108.7 mA at 1 mA at tt (5.0 V), 60.6 and 62.4 mA at
       ss_cold (3.7 V), as the output recharges from 3.0 V within 4 us;
       VOUT overshoots to 3.337 V at tt. Release 1 on the same deck
       peaks at 101.1 and 107.4 mA at tt and 59.95 and 61.7 mA at
       ss_cold, so the fault was there before the repair, which adds 0.6
       to 2.7 mA to it. With the soft recovery of section 9 the same deck
       peaks at 77.5 and 82.1 mA at tt and VOUT reaches 3.305 V (ss_cold
       not run again). The gate still leaves its low rail only after the
       return, and no row bounds this current.
   * - Pull-up on fast line steps
     - low
     - XPUR, which lifts LOCK on a fast fall, could act on a fast line
       step.
     - The uvlo rows (thresholds at the four corners) hold. VIN stepping
       between 3.7 and 5.5 V in 100 ns, at 110 Ohm and with no load, at
       tt, ss_hot and ff_cold (one-off deck, extracted array, commit
       8555734): LOCK rises to 0.87 to 0.95 V through the 0.4 pF of XCL
       at the top of the rising step and is back below 0.08 V within
       0.2 us (tt); VOUT moves at most 7.1 mV up and 6.4 mV down (ss_hot,
       110 Ohm), and the supply current peaks at 49 to 55 mA at 110 Ohm.
       The 1 us steps of make curves, run again on the same commit, move
       VOUT 2.1 to 7.1 mV (datasheet, section 3.1).
   * - Memory time over corners
     - low
     - The 100 us hold spreads with the 50 nA sink.
     - Not run; REG is set again by the first stage within microseconds
       of any return to regulation.

9 Review of the application range
===============================================================================

Two changes to the error amplifier were reviewed before they were kept, from
the specification, the architecture and a description of the changes
alone, by a reviewer asked to break them with concrete cases: a
load-tracking Rz with a larger Cc, for 0.47 to 10 uF (DR33), and a soft
recovery from dropout, in which the amplifier's reference is a filtered
copy of VREF (VREFI) that a clamp holds just above FB while the gate is
below an NMOS threshold. The reviewer worked by hand and ran nothing. The
soft recovery is kept. The tracking Rz was built and run, and not kept
(doc/failures.rst, 3.4 to 3.7), so DR33 stays open. The table gives each
case with what was run. Runs without a bench name are one-off decks on the
sign-off netlist (schematic blocks with the extracted array) at tt, not kept
in the project.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 34

   * - Case
     - Severity
     - Finding
     - Run and result
   * - Rz collapses with N1 at its rail
     - high
     - With the amplifier saturated (start-up, a short, dropout) the
       tracking PMOS sees two diodes' V_SG whatever the load, Rz falls to
       0.1 to 0.4 MOhm and Cc loads N1, so N1 and the gate slew at the
       tail current over Cc.
     - Seen: the first tracking branch overshot 186 mV at tt on the
       return from dropout (recovery bench). Three patches brought it to
       9.9 mV, and the branch was then dropped for its operating points
       at ff_cold (doc/failures.rst, 3.6 and 3.7).
   * - Mid loads with 0.47 uF
     - high
     - If the tracking starts only near 10 mA, Rz stays at 2.4 MOhm at
       3 to 15 mA and the crossover reaches the Rz-C1 pole.
     - With the tracking branch, 1 and 10 mA with 0.47 uF kept at least
       67.3 degrees at tt, ss_cold, ss_hot and ff_cold. Loads of 3, 5 and
       15 mA were not run. Not kept.
   * - Shallow dropout inside the dead zone
     - medium
     - A dip that leaves VOUT 10 to 60 mV low gets no help from the
       clamp, so its return overshoots as before.
     - Seen, and open (doc/failures.rst, 6.15). VIN dipped to 3.25 to
       3.45 V and back in 10 us: at most 75.1 mV at 1 mA and 68.3 mV at
       30 mA, against 75.2 and 69.2 mV in release 1 on the same deck.
   * - Limit loop sees Cc
     - medium
     - With N1 at its rail in a short, a low Rz puts Cc on the gate.
     - With the tracking branch ungated, pm_limit kept at least 76.8
       degrees at tt, ss_cold and ff_cold. Not kept.
   * - Pull-down mirror at L 0.5
     - medium
     - DIBL and the small first diode move the 40:1 ratio, the hand-over
       and the no-load current.
     - The mirror at L 0.5 was part of the tracking attempt and was not
       kept. No DC sweep was made.
   * - Supply current in dropout, headroom at Z
     - low
     - The sense draws tens of uA in dropout, and Z may leave its mirror
       short of headroom at ss, -40 C, 3.7 V.
     - The sense was not kept. With the soft recovery alone, the supply
       current at 1 mA in dropout (VIN 3.25 V) is 1095.3 uA against
       1094.9 uA in release 1.
   * - VREF no longer a gate-only input
     - low
     - In dropout and at start-up the clamp draws from VREF through the
       filter, and the REXT buffer shares VREF.
     - The clamp's current is at most the comparator's 0.25 uA tail, 2.5
       mV across the testbenches' 10 kOhm, and only while the gate is
       below an NMOS threshold. pin_error holds in regulation (at most
       4.86 mV, ss_hot, sign-off run of this release).
       Not run with a larger source impedance.

The reviewer's cases that held were the 30 mA crossover with 0.47 uF under
the tracking branch, 10 uF with no load, an ESR of 0.5 Ohm, the filter's
arithmetic, quiescent current, the dropout row with the clamp's offset, the
pin error with DROP low, a slow VIN return, the start-up time with the
filter, DROP during a short, DROP at fast, hot, low supply, the filter's
noise at VOUT (about 38 uV rms by hand, no row bounds noise) and the
switch's injection into VREFI.

10 Review of the gate-side tracking Rz
===============================================================================

A third change for 0.47 to 10 uF (DR33) was reviewed from the
specification, the architecture and a description of the change alone, by
a reviewer asked to break it with concrete cases, who worked by hand and ran
nothing. The change moved the tracking element of section 9 between Cc and
GATE, with Cc near 135 pF and a fixed 2.4 MOhm, so that no device touches
N1 or the node between Rz and Cc. It was prototyped at the same time and
not kept (doc/failures.rst, 3.8), so DR33 stays open. The runs in the
table are loop_capacitor on the prototype's netlist (schematic blocks with
the extracted array) at the four corners, or at tt and ss_cold where the
plate capacitance was added. The prototype is not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 34

   * - Case
     - Severity
     - Finding
     - Run and result
   * - Plate capacitance on N1's side
     - high
     - With the resistors on both sides of Cc, both plates sit at about
       N1's potential above the zero, and the MIM bottom plate (about 1% of
       Cc) with the resistors' own capacitance lowers the Rz-C1 pole to
       about 0.37 MHz at 30 mA.
     - Seen. The kit's MIM model has no bottom-plate capacitance. With
       1.3 pF from either plate to VSS (12.4 aF/um2 of metal3 over 316 by
       316 um), 0.47 uF kept 24.4 degrees at 1 mA at tt and -3.6 degrees
       at 10 mA at ss_cold, against at least 68.8 without it. Not kept.
   * - Control law from V_SG
     - high
     - A triode driven by the pass V_SG sets its no-load conductance by the
       difference of NMOS and PMOS thresholds, which the skewed crossings
       move apart, and a bulk NMOS on GATE shifts with VIN.
     - The prototype used a PMOS diode fed by a 1/4000 pass sense and
       referred to a replica of the gate, not V_SG. The skewed crossings
       were not run.
   * - Weak-inversion triode in large signals
     - high
     - A triode in weak inversion carries about 0.5 uA before it
       saturates, so during a 1 to 30 mA step Rz returns to its fixed
       value for about 100 us, at 20 degrees with 0.47 uF.
     - Not run. The prototype was dropped on the plate case first.
   * - Current pushed into VOUT
     - high
     - Gating the tracking off while the pull-down conducts leaves Rz at its
       highest where the pull-down's 100 kHz pole binds.
     - The prototype lowered Rz with a copy of the pull-down current
       instead, and kept at least 47.9 degrees with current pushed in at
       the four corners with 0.47 uF, without the plate capacitance.
   * - Charge on Cc read through a low Rz
     - high
     - After dropout or a short, Cc holds a large offset that a low Rz
       turns into a gate swing, and a fixed 40 us hold is short against
       Rz times Cc.
     - The prototype added a switch that shorts Cc in dropout. Its
       recovery and short benches were not run in this review.
   * - Undershoot with a low Rz
     - medium
     - The gate moving 0.58 V through 0.3 MOhm needs 2 uA from the first
       stage, which stretches the droop of a 1 to 30 mA step.
     - Not run.
   * - Zero against the lightest crossover
     - low
     - With Cc 135 pF the zero is only 1.7 to 1.9 times under the 10 uF
       no-load crossover.
     - The prototype's Cc of about 200 pF kept 66.8 degrees with no load
       and 10 uF at the four corners, without the plate capacitance.

The reviewer's cases that held were a unique operating point (Cc blocks DC
and the triode sits at zero V_DS), 30 mA with 10 uF, 30 mA with 0.47 uF
apart from the plate case, the weak-inversion law at no load to 10 mA with
10 uF, the quiescent current of the sense, the clamp's authority over GATE,
the start from zero pass current and the limit loop, for which pm_limit
needs a new run.

11 Review of Cc shorted in dropout
===============================================================================

A change for the shallow dropout of doc/failures.rst, 6.15, was reviewed
from the specification, the architecture and a description of the change
alone, by a reviewer asked to break it with concrete cases, who worked by
hand and ran nothing. The change is an NMOS switch from CX to GATE, on
while DROP is high, so that Cc leaves dropout near its regulation voltage.
It was run and not kept (doc/failures.rst, 6.16). The runs in the table are
one-off decks on the sign-off netlist with the switch (schematic blocks
with the extracted array), not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 34

   * - Case
     - Severity
     - Finding
     - Run and result
   * - Offset while the switch is on
     - high
     - With Cc shorted, Rz carries (N1 - GATE) / Rz into GATE, and the
       pair balances it with about 20 mV of FB error, which lowers VOUT
       near the dropout bench's 2% point and raises the dropout.
     - dropout bench: 145.3 mV at ss_hot against 137.8 mV without the
       switch, 106.0 mV at tt, within the 300 mV limit.
   * - Band just above dropout
     - medium
     - In a band of VIN neither state of DROP holds, so the gate is either
       pinned by a new loop through the switch or DROP chatters.
     - Seen. DROP oscillated through a 2 ms hold at 3.3 V with 1 mA at
       tt, ss_hot and ff_cold, at 3.43 to 3.46 V with 30 mA at tt and
       ss_hot, and at both edges of a 10 ms ramp from 3.7 to 3.2 V and
       back. Not kept for this.
   * - CX below VSS after a long time at no load
     - medium
     - After a millisecond at no load a 0 to 30 mA step pulls CX below
       VSS, forward-biases the switch's junction and slows the gate.
     - Not seen. No load for 1 ms and then 0 to 30 mA in 1 us: CX stayed
       at or above 1.60 V, and the dip was 31.3 mV at ss_hot, 14.0 mV at
       ss_cold and 18.9 mV at tt, the same as without the switch.

The reviewer's cases that held were regulation over 3.7 to 5.5 V with the
switch off, the 1 to 30 mA step and its release, line steps, a short and
its release, start-up on slow and fast ramps, the deep dip and its return
(recovery bench 0.009 mV at most over the four corners), the lockout and
brown-out restart, the operating point at 5 V, leakage at 125 C, and the
corners. The proposed fix, a flag that sets near 0 V of gate and holds
until FB reaches VREFI, is not built.

12 Review of the fold-back circuit, before it is built
===============================================================================

The fold-back mode of the architecture (section 10.3 there) was described
as a circuit and reviewed, before any of it was built, from the
specification, the architecture and the description alone, by a reviewer
who worked by hand and ran nothing. The circuit puts a new pin FOLD on the
top cell. It splits P5 of the return mirror into three units, one feeding
the reference diode and two feeding the tail T of a PMOS pair. One pair
device returns its share to the reference diode with its gate on a fixed
knee voltage VK of about 0.38 V, and the other, with its gate on FB,
diverts it to VSS through a switch that FOLD closes. The table gives each
finding and the run that will cover it. None has run, because nothing is
built.

.. list-table::
   :header-rows: 1
   :widths: 22 8 36 34

   * - Case
     - Severity
     - Finding
     - Fix and run
   * - Pair in strong inversion
     - high
     - A W 4 L 4 pair at 3.5 uA a device is strongly inverted, so its
       step is a ramp about 0.8 to 1.2 V of FB wide at 20 uA. With FB at
       0 V a share of 12 to 24% stays on the reference side, and the short
       current at VOUT 0 V is 44 to 49% of the constant limit at ss_hot,
       against the bound of 45%.
     - A wide pair (W/L of 20 to 50 or more) in weak inversion. The
       fold-back short bench at ss_hot, 20 uA, and the fold-back curve at
       10 and 20 uA.
   * - Slope near the open pin
     - medium
     - With the pin open the pair's tail is 0.33 uA and the slope is
       steep enough that R_L x dI/dVOUT exceeds 1 (440 Ohm is bistable).
       The rows at 0.2 and 1.5 V sit off the slope and cannot show it.
     - State the bistable band in the datasheet or build the ramp. A
       transient at the open pin, ff_cold, 440 Ohm and 1 uF, from 0 V and
       from 3.3 V.
   * - Headroom at T
     - medium
     - With a narrow pair T sits near 2.1 V at 3.7 V, which leaves the
       cascodes of the two steered units 0.1 to 0.4 V, less with the pair's
       n-well on VIN.
     - The pair's n-well on T and a wide pair. Operating points at ss_hot
       and ss_cold, 3.7 V, 20 uA, both modes, and isc_20u against today.
   * - Unequal mirror units
     - low
     - Three units of a third of P5's width beside P4's full-width units
       add a width-offset error to the 2 to 1 ratio.
     - P4 as six units of the same width, common-centroid with P5. The
       return_mirror row and isc_10u, isc_20u before and after.
   * - Added bias currents
     - low
     - The VK leg and the pull-down's bias are new supply currents.
     - The quiescent bench with FOLD at VIN.

The reviewer's cases that held were the constant mode with FOLD low,
B's saturation, regulation with the pair's A device off, start-up into
110 Ohm at 20 uA and 220 Ohm at 10 uA, the open pin's floor against the
start keeper's 250 uA hand-over, the limit loop on the ramp at 5 to 20 uA,
a short with FOLD switched during it, matching of the one-third ratio and
the load on FB.
