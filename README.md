# lulldolimit

lulldolimit is a 3.3 V, 30 mA PMOS low-dropout regulator IP for SKY130, built
on 5 V g5v0d10v5 devices. It runs from VIN 3.7 to 5.5 V over -40 to 125 C and
is stable with 1 to 2.2 uF and 5 mOhm to 0.5 Ohm ESR on its output at the
sign-off corners (1 uF with 20 mOhm specified). One board resistor from the
REXT pin to VSS sets the short-circuit current to

    I_LIM = 3000 x (I_REXT + 1 uA),   I_REXT = 1.25 V / R_EXT

which gives 33 mA at R_EXT = 125 kOhm and 63 mA at 62.5 kOhm. The limit is
ported from the article "Internal LDO Circuit Offers External Control Of
Current Limiting" (C. Stanescu, C. Dinca, R. Iacob, O. Profirescu, ON
Semiconductor), Fig. 1 and Fig. 2.

The IP has no logic, no enable and no trim. Every block is hand-written SPICE
for ngspice on the SKY130 kit under PDK_ROOT. The design is at transistor
level. The pass array is drawn in Magic and every row is signed off on its
extraction at the four sign-off corners, and at the crossings that the array
bears on. A Python model built from block testbenches gives the limit's
error terms, its mismatch budget and the output noise. The datasheet,
doc/datasheet.rst, gives the ports, the electrical characteristics, the
typical curves, the application notes, the port from the article, the model
and the layout.

## 1 Design

A Miller two-stage error amplifier drives the gate of a 500-unit PMOS pass
device, and a res_high_po divider of about 50 uA feeds back VOUT. The divider
is also the minimum load, so the loop keeps its margin with nothing on the
pin.

The limit path follows the article. A buffer copies VREF onto the REXT pin
through an NMOS follower in deep n-well with its body on the pin, and a 1 uA
sink keeps the follower on with the pin open. A cascoded PMOS mirror returns
half the follower current as I_REF, and a reference mirror multiplies it by
23.5 onto the comparator node CMP. Two replica units at the array's centroid
carry 1/250 of the pass current. A matching loop holds the replica drain
RDRAIN at VOUT through an NMOS element into CMP, so the replica sees the pass
device's own bias down to a floor below 1 V. When the replica current reaches
the mirrored reference, a comparator turns on a clamp PMOS from VIN to the
pass gate, and a Miller capacitor across the clamp integrates the error.

Three small circuits bring the error amplifier back from its rails within a
few microseconds. With the divider as the only load, an output overshoot
would hold the pass gate at VIN for up to a millisecond. An output pull-down,
driven by a copy of the pass current, starts as the pass falls below about
30 uA and sinks up to 0.37 mA (ss, -40 C) to 0.69 mA (ff), so the pass is
never off for long. A keeper holds the clamp gate at VIN while the pass
carries under about 250 uA and VOUT is up, because the clamp's Miller
capacitor would otherwise drag the clamp on when the gate falls from VIN. A
sink boost of about 6 uA pulls the gate down while the second stage is off.

An undervoltage lockout keeps the pass device off until the limit path has
supply. A res_high_po divider of 2.0 MOhm compares VIN with VREF, and the
lockout releases at 3.30 V and locks again at 2.76 V by design (3.28 to
3.30 V and 2.75 to 2.76 V over the corners). While locked, LOCK
shorts the error amplifier's bias diode, which turns off the gate sink, its
boost and the pull-down, and pulls the clamp gate low, so the clamp holds the
pass gate at VIN. LOCK is pulled up to VIN by a stack of PMOS devices with
their gates on VSS and by 0.4 pF from VIN, so the locked state needs no bias.
Only the comparator pulls it down, and only while its bias is present and
VREF is above about 0.64 to 0.96 V. After the release a start keeper, a diode of a
tenth of the clamp, feeds the clamp gate while the pass carries under about
250 uA. The gate then leaves VIN at about 0.3 V/us and the limit loop takes
over at its operating point, so the current rises to the limit from below.

The block diagram below shows the signal paths.

```
 VIN ─────┬──────────────────────────┬───────────────────────────┐
          │                          │                           │
   ┌──────┴──────┐   GATE   ┌────────┴────────┐  VOUT            │
   │  error_amp  ├────┬────►│   pass_array    ├──────┬─────► VOUT pin
   └──▲───────▲──┘    │     │ 500 pass units  │      │
      │FB     │VREF   │     │ 2 replica units ├─┐    │
   ┌──┴───────┴─┐     │     └─────────────────┘ │    │
   │  divider   │◄────┼─────────────────────────┼────┘
   └────────────┘     │               RDRAIN    │
                      │     ┌───────────────────▼──────────────┐
                      └─────┤ limit_sense: matching loop,      │
                    clamp   │ reference mirror 4:94, CMP,      │
                            │ comparator, clamp to GATE        │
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
```

The next table lists the blocks, one subcircuit each under spice/, with the
top cell spice/lulldolimit.spice holding the estimated wire loads outside
the drawn array (0.2 pF on GATE and 50 fF on RDRAIN for the runs to their
blocks) and the strap resistances inside the array that a capacitance-only
extraction leaves out, computed from the drawing (28 mOhm for VIN, 36 mOhm
for VOUT and 11.3 Ohm on the replica drain track). The quiescent bench measures 77.0 uA for all blocks together at
tt and 50.7 uA in the pass path, 128.7 uA in all with IBIAS (extracted
array, run uvlo_tt_x of section 5).

| Block        | Function | Current |
|--------------|----------|---------|
| bias         | four 1 uA outputs mirrored from IBIAS | 1 uA and its outputs |
| error_amp    | NMOS pair, PMOS second stage with a 12 uA sink, Cc 51 pF with Rz 1.6 MOhm, reference filter with its dropout clamp, sink boost, output pull-down | 7 uA tail, 12 uA second stage, about 4 uA recovery |
| divider      | 37 res_high_po units, 3.3 V to 1.25 V, end dummies | 50 uA |
| pass_array   | 500 pass units and 2 replica units of W 8 um, L 1 um, 98 dummies, drawn (datasheet section 8) | none |
| limit_buffer | REXT buffer, pin sink, follower current cap from equal units, cascoded return mirror, follower well diodes | 21 uA pin, 10.5 uA return, 3 uA |
| limit_sense  | matching OTA and element, reference mirror, comparator, clamp, its keeper and start keeper, lock pull-down | 8 uA |
| uvlo         | 42 res_high_po units of VIN against VREF, comparator with hysteresis switch, LOCK pull-up and release stack | 2.5 uA divider, 1 uA comparator, about 1 uA pull-up at 5 V |

## 2 Results

Every bench of signoff/lulldolimit.toml simulates the extracted pass array
with the other blocks on their schematics (the uvlo and return_mirror
benches hold no pass array and are schematic). The tt and worst-corner
columns of the rows above recovery_overshoot come from the `signoff run
signoff/lulldolimit.toml` of `.ci/run` on a fresh clone of commit bb81e71
with an empty HOME (2026-12-25), before the soft recovery, which ended
SIGNOFF PASS (36 of 36 rows, both goals and both planted faults). The rows
from recovery_overshoot down come from the same run of `.ci/run` on a fresh
clone of commit 764232f with an empty HOME (2026-12-25), with the soft
recovery, which ends SIGNOFF OPEN: 39 of 43 rows met, the four pending ones
not, both goals and both planted faults. The CI runs of commits 2e0dd2d and
b742f8d, on the same circuit, ended the same way. The datasheet (doc/datasheet.rst,
section 3) gives that run's figures for every row. The tt column is the typical corner (tt, 5.0 V, 27 C), and the
worst-corner column gives the value nearest the limit over tt, ss_hot,
ss_cold and ff_cold. Mismatch rows use 30 fixed-seed samples (100 for the
spread), at tt unless the row lists its corners. The crossing column gives
the worst value over the eleven crossings of doc/crossings.rst from `make
crossings` on commit 816d995, with the soft recovery. Its source is the extraction for the benches that the
array bears on and the schematic for the others, as the source column says.

| Row | Bench | Limit | tt | Worst corner | Worst crossing | Source of crossing |
|-----|-------|-------|----|--------------|----------------|--------------------|
| regulation_tt, output error at 30 mA | function | within 2% | 0.1053 to 0.1175 % | 0.1175 % (tt) |  |  |
| regulation | function | within 3% | 0.1053 to 0.1175 % | 0.1618 % (ss_hot) |  |  |
| startup | function | at most 500 us | 214.3 us | 290.9 us (ss_hot) |  |  |
| isc_10u | limit | 28.05 to 37.95 mA | 33.49 to 33.85 mA | 34.32 mA (ss_cold vdd=5.5) | 33.1 to 34.3 mA | extracted |
| isc_20u | limit | 53.55 to 72.45 mA | 63.59 to 63.88 mA | 64.54 mA (ss_cold vdd=5.5) | 63.0 to 64.6 mA | extracted |
| isc_open | limit | 1.5 to 8 mA | 3.419 to 3.513 mA | 3.4 mA (ff_cold vdd=3.7) | 3.27 to 3.75 mA | extracted |
| isc_10u_mismatch | limit | 28.05 to 37.95 mA | 32.75 to 34.61 mA | 34.61 mA (tt vdd=5.5 sample 29) |  |  |
| isc_20u_mismatch | limit | 53.55 to 72.45 mA | 62.52 to 64.94 mA | 64.94 mA (tt vdd=5.5 sample 29) |  |  |
| isc_15u_spread (stretch) | limit | none | sigma over mean 1.22% |  |  |  |
| isc_linearity (stretch) | limit | none | 0.06611 % | 0.01331 to 0.1343 % | 0.152% | extracted |
| pin_error | pin | within 15 mV | 0.4328 to 4.018 mV | 4.86 mV (ss_hot vdd=5.5) | 5.35 mV | schematic |
| pin_error_mismatch | pin | within 15 mV | -3.814 to 6.921 mV | 6.921 mV (tt vdd=5.5 sample 3) |  |  |
| dropout | dropout | at most 300 mV | 105.3 mV (not judged) | 137.8 mV (ss_hot) | 138.5 mV | extracted |
| quiescent | quiescent | at most 150 uA | 128.7 uA | judged at tt | 138.2 uA | schematic |
| pm_regulation | loop_regulation | at least 45 deg | 66.3 to 85.65 deg | 61.85 deg (ss_cold) | 55.1 deg | extracted |
| pm_limit | loop_limit | at least 45 deg | 80.02 to 90.76 deg | 76.42 deg (ff_cold) | 75.0 deg | schematic |
| pm_buffer | loop_buffer | at least 45 deg | 62.98 to 85.74 deg | 59.59 deg (ff_cold) | 61.1 deg | schematic |
| pm_replica | loop_replica | at least 45 deg | 91.94 to 113.3 deg | 89.88 deg (ss_hot) | 84.1 deg | extracted |
| undershoot (stretch) | load_step | at most 60 mV | 14.62 mV | 11.33 to 23.86 mV |  |  |
| isc_pin_short (own) | limit_pin | 80 to 110 mA, 30 samples | 88.67 to 100.6 mA | 102.5 mA (ff_cold vdd=5.5 sample 3) | 91.8 to 98.9 mA | extracted |
| rdrain_error (own) | dropout | within 20 mV | 0.6233 mV | 1.058 mV (ss_hot) | 1.06 mV | extracted |
| matching_floor (own) | replica | at most 1.0 V, 30 samples | 0.8114 to 0.8381 V | 0.9715 V (ss_cold sample 14) | 0.988 V | extracted |
| pm_no_load (own) | loop_regulation | at least 45 deg | 71.61 deg | 67.26 deg (ss_hot) | 57.1 deg | extracted |
| pm_limit_short_20u (own) | loop_limit | at least 45 deg | 80.44 deg | 76.8 deg (ff_cold) | 79.0 deg | schematic |
| pm_replica_no_load (own) | loop_replica | at least 45 deg | 96.16 deg | 92.29 deg (ss_hot) | 85.2 deg | extracted |
| pass_draw (own) | pass_draw | sigma at most 0.5 mV | 0.1599 mV | judged at tt |  |  |
| burst_dip (own) | load_burst | at most 100 mV | 18.62 to 18.9 mV | 31.61 mV (ss_hot) | 39.7 mV | schematic |
| pm_push (own) | loop_regulation | at least 45 deg | 63.53 to 83.76 deg | 52.56 deg (ss_cold) | 48.6 deg | extracted |
| startup_short (own) | short_start | at most 80 mA | 3.995 to 64.43 mA | 65.3 mA (ff_cold) | 65.4 mA | schematic |
| startup_short_open (own) | short_start | at most 8 mA | 3.995 to 4.137 mA | 4.689 mA (ff_cold) | 4.59 mA | schematic |
| uvlo_rise (own) | uvlo | 2.9 to 3.6 V | 3.293 V | 3.297 V (ss_cold) | 3.285 to 3.296 V | schematic |
| uvlo_fall (own) | uvlo | 2.45 to 3.15 V | 2.76 V | 2.758 V (ss_hot) | 2.757 to 2.760 V | schematic |
| uvlo_hysteresis (own) | uvlo | at least 0.45 V | 0.5336 V | 0.5318 V (ss_hot) | 0.5276 V | schematic |
| uvlo_rise_mismatch (own) | uvlo | 2.9 to 3.6 V, 30 samples | 3.276 to 3.315 V | 3.319 V (ss_cold sample 24) |  |  |
| uvlo_fall_mismatch (own) | uvlo | 2.45 to 3.15 V, 30 samples | 2.744 to 2.776 V | 2.742 V (ss_hot sample 8) |  |  |
| uvlo_hysteresis_mismatch (own) | uvlo | at least 0.45 V, 30 samples | 0.5308 to 0.5396 V | 0.5276 V (ss_hot sample 25) |  |  |
| restart_peak (own) | restart | at most 80 mA | 62.93 mA | 63.92 mA (ff_cold) | 63.7 mA | extracted |
| recovery_overshoot (own) | recovery | at most 33 mV | 2.173 mV | 2.693 mV (ss_hot) | 12.9 mV | extracted |
| pm_047u_load (own, pending) | loop_capacitor, 0.47 uF, 5 mOhm | at least 45 deg | 27.14 deg | 17.4 deg (ss_cold) | 10.4 deg | extracted |
| pm_047u_no_load (own) | loop_capacitor, 0.47 uF, 5 mOhm | at least 45 deg | 80.19 deg | 77.76 deg (ss_hot) | 49.3 deg | extracted |
| pm_047u_push (own, pending) | loop_capacitor, 0.47 uF, 5 mOhm | at least 45 deg | 48.96 deg | 39.64 deg (ss_cold) | 42.3 deg | extracted |
| pm_10u_load (own) | loop_capacitor, 10 uF, 5 mOhm | at least 45 deg | 48.42 deg | 45.73 deg (ss_hot) | 33.3 deg (miss) | extracted |
| pm_10u_no_load (own, pending) | loop_capacitor, 10 uF, 5 mOhm | at least 45 deg | 30.56 deg | 27.29 deg (ss_hot) | 21.3 deg | extracted |
| pm_10u_push (own, pending) | loop_capacitor, 10 uF, 5 mOhm | at least 45 deg | 28.87 deg | 25.09 deg (ss_hot) | 17.7 deg | extracted |
| model_sigma (stretch) | model | none | 1.20% predicted | | | |
| model_sigma_ratio (goal) | model, limit | 0.75 to 1.25 | 0.978 | | | |
| return_mirror (own) | return_mirror | within 1% | 0.0328 % | 0.08136 % (ff_cold) | | |
| model_agreement | model | within 5% | 0.07761 % | 0.1107 % (ff_cold) |  |  |

The own rows come from the design review (doc/design_review.rst). Every loop
is measured by Tian's double injection at a probe inside the IP, with the
DC path closed, and benches/loopgain.py turns the two runs into a margin.
The lockout's own cases (a late reference or bias, sweeps into a short, a
source impedance and a brown-out) are in doc/lockout.rst, from `make
lockout`.

## 3 Use

The project needs ngspice 45, Magic 8.3, the SKY130 kit (sky130A) under
PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib (and the klayout
module for the layout picture), GNU make, and the
sign-off command `signoff`, which judges every row. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. The drawn array's
configuration ends there; the regulator's ends SIGNOFF OPEN while the rows
of section 4 are pending.

The main job draws the pass array, simulates the whole regulator at
typical in one `signoff sim` call that runs the function, limit, quiescent,
loop, restart, recovery and model benches side by side on the cores, and prints each
bench's figures and each row's verdict. It exits non-zero when a bench
fails. On a fresh clone of commit b742f8d with an empty HOME it took 165 s
on this machine's 8 cores and exited 0 with 19 rows met and 2 stretch rows
measured (2026-12-25).

    make typical

The tests are what CI runs: the post-script unit tests, the pass array's
GDS from layout/pass_array.tcl, `signoff run` on each configuration in
signoff/ (the regulator, and the drawn array alone), and the pending list.
The whole of `.ci/run` on a fresh clone of commit b742f8d with an empty
HOME was green in 1660 s (27.7 minutes) on this machine's 8 cores, with one
other simulation running beside it for its first 10 minutes (2026-12-25),
within the 30 minutes that CI aims at. The same circuit at commit 764232f
took 1198 s with nothing else running, and at commit 2e0dd2d 2567 s with
three other simulations beside it. The longest runs are loop_regulation on
the extracted array, short_start with its two 10 ms ramps and the 100
mismatch samples of the limit and replica benches.

    make test

Outside CI, `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, on the schematic and then with
the extracted array, and rewrites doc/crossings.rst (55 minutes on commit
816d995, with four of the 8 cores).
`make curves` runs the benches of the typical curves and redraws them
(datasheet section 4, about 35 minutes on this machine, 12 of them for the
loop gain at three capacitors). `make lockout` runs the lockout's cases of
the design review (benches lockout_*.sp) at the four corners on the
schematic and rewrites doc/lockout.rst (about 3 minutes). `make application` runs every loop at the ends of the stated REXT
pin capacitance and output capacitor ranges at the four corners and rewrites
doc/application.rst (34 minutes with JOBS=4, two thirds of it on the
extracted array), and
`make layout` redraws the layout and its picture.

    make crossings
    make curves
    make lockout
    make application
    make layout

`.ci/run` installs the Python packages (and make, if missing) and then runs
`make test`. Design failures met so far, with their causes and fixes, are in
doc/failures.rst.

## 4 Open items

Every row of the specification is met on the extracted array. Four own
rows at 0.47 and 10 uF are not, after three recorded attempts, and
signoff/pending prints them unmet with their best figures, so `signoff run`
on the regulator ends SIGNOFF OPEN:

- With 0.47 uF the regulation loop keeps 17.4 to 61.6 degrees at 30 mA
  over the corners, and with 10 uF 27.3 to 40.1 degrees with no load. Two
  load-tracking Rz met these ends and were not kept: the first because the
  regulator's operating points at ff_cold no longer solved without
  ngspice's transient fallback, the second because the MIM bottom plate's
  capacitance, which the kit's model leaves out, took the margin at
  0.47 uF to -3.6 degrees at ss_cold (doc/failures.rst, 3.4 to 3.8). The
  stated output range stays 1 to 2.2 uF (datasheet section 5.4).
- Over the crossings (`make crossings` on commit 816d995, extracted array)
  the rows at 0.47 and 10 uF fall to 10.4 degrees at 30 mA with 0.47 uF
  (fs_cold_5v5) and 17.7 degrees with 5 to 10 uA pushed in and 10 uF
  (ss_hot_low). pm_10u_load, met at the four corners, misses at five
  crossings (33.3 degrees at ss_hot_low). Every other row holds at every
  crossing.
- A dip of VIN that leaves VOUT within about 170 mV of 3.3 V gets little or
  no help from the soft recovery, and its return overshoots by up to 75 mV
  at tt, as in release 1 (doc/failures.rst, 6.15). Shorting Cc in dropout
  cut this to 29.4 mV and was not kept, because the dropout flag then
  oscillated with VIN held just above dropout (doc/failures.rst, 6.16).
- A hard short from no-load regulation peaks at up to 155.5 mA (ss_cold)
  for the limit loop's first microseconds before it settles at the limit
  (doc/design_review.rst, section 8), as in release 1.
- A fold-back limit driven by the feedback voltage and the drawing of the
  other blocks.
