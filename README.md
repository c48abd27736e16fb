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
bears on. The Python model is not built yet, and a slow supply ramp into a
short is not yet limited (section 7).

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
                                │ 30 uA cap, P4:P5 2:1 │
                                └──────────────────────┘
```

The next table lists the blocks, one subcircuit each under spice/, with the
top cell spice/lulldolimit.spice holding the estimated wire loads outside
the drawn array (0.2 pF on GATE and 50 fF on RDRAIN for the runs to their
blocks, and 0.15 Ohm in each strap, which a capacitance-only extraction
leaves out). The quiescent bench measures 72 uA
for all blocks together at tt and 50.2 uA in the pass path, 123.2 uA in all
with IBIAS.

| Block        | Function | Current |
|--------------|----------|---------|
| bias         | three 1 uA outputs mirrored from IBIAS | 1 uA and its outputs |
| error_amp    | NMOS pair, PMOS second stage with a 12 uA sink, Cc 51 pF with Rz 1.6 MOhm, sink boost, output pull-down | 7 uA tail, 12 uA second stage, about 3 uA recovery |
| divider      | 37 res_high_po units, 3.3 V to 1.25 V, end dummies | 50 uA |
| pass_array   | 500 pass units and 2 replica units of W 8 um, L 1 um, 98 dummies, drawn (section 4) | none |
| limit_buffer | REXT buffer, pin sink, follower current cap from equal units, cascoded return mirror, follower well diodes | 21 uA pin, 10.5 uA return, 3 uA |
| limit_sense  | matching OTA and element, reference mirror, comparator, clamp and its keeper | 8 uA |

## 2 Ports

The top cell (lulldolimit) has the following ports.

| Port  | Type   | Range              | Description |
|-------|--------|--------------------|-------------|
| VIN   | supply | 3.7 to 5.5 V       | input and pass-device source |
| VSS   | ground | 0 V                | ground |
| VOUT  | output | 3.3 V, 0 to 30 mA  | regulated output, 1 to 2.2 uF with 5 mOhm to 0.5 Ohm ESR to VSS |
| REXT  | analog | 1.25 V             | limit-setting resistor to VSS, open to 62.5 kOhm, at most 40 pF on the pin (220 pF with R_EXT at most 250 kOhm) |
| VREF  | input  | 1.25 V             | reference from the chip |
| IBIAS | input  | 1 uA into the pin  | bias current from the chip |

## 3 Port from the article

The article's regulator is a 0.5 um, 16 V CMOS design for 0.3 A. Four things
changed on SKY130.

1. The input range is 3.7 to 5.5 V, the range of the 5 V g5v0d10v5 devices,
   and every headroom case was worked at 3.7 V and -40 C.
2. The current scale is 30 mA with a limit of 3000 x (I_REXT + 1 uA), from
   N = 250 (500 pass units to 2 replica units) and a reference gain of about
   12. The gain was re-centred to 11.75 from the replica bench, which finds
   the replica 2.0% below pass / 250 at VOUT 0 V.
3. The follower N6 sits in deep n-well with its body on its source, as in
   the article, so its VGS has no body effect at 1.25 V.
4. The replica's drain is held at VOUT by an amplifier and an NMOS element
   instead of the article's PMOS cascode, whose floor would be 1.7 to 2.6 V.
   The floor is 0.80 V at tt and at most 0.94 V at any corner.

## 4 Layout

The pass array is drawn by layout/pass_array.tcl, a Magic script that places
the kit's pfet_g5v0d10v5 generator cell (W 8 um, L 1 um) from a map of 20 by
30 sites. The 18 by 28 core holds the 500 pass units, the two replica units
diagonally across the centre, so that their centroid is the pass device's,
and two dummies on the other diagonal. One full ring of dummies surrounds
the core, every dummy with all terminals on VIN, and one n-well under the
whole array is tied to VIN by a tap ring and two tap columns. Every unit
keeps the same orientation, source on the left.

Each row carries a VIN strap and a VOUT strap on metal2, VIN and VOUT
alternate on metal3 stripes over the columns, and VOUT and VIN leave on a
metal4 and a metal5 plate over the core. The widths follow the kit's tech
LEF current densities, scaled from 90 C to 125 C by Black's equation (a
factor of 0.28), so the 110 mA of a short crosses the metal5 plate at
1.4 mA/um and the metal4 plate at 1.75 mA/um against 2.85 and 1.9 mA/um.
The gate runs as a grid of metal2 lines between the rows, taking both gate
contacts of every unit, joined by metal3 spines at both sides. RDRAIN leaves
on its own metal3 track between the two centre columns. `make layout` writes
build/pass_array.gds and the picture below, which is made by
layout/picture.py from that GDS.

![Pass array, 87 by 197 um](doc/pass_array_layout.png)

The next table gives the drawn array's own sign-off, from `signoff run
signoff/pass_array.toml` (2026-12-24), which ends SIGNOFF PASS. The replica
ratio is simulated on the extraction at the four corners of the array's
locked file, with both drains at 0 V and 0.4 V under VIN and VSG 1.3 and
2.0 V.

| Check | Result |
|-------|--------|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic against spice/pass_array.spice | match |
| Extraction, capacitance only | 600 transistors, 0.87 pF GATE to VIN, 0.56 pF GATE to VOUT |
| replica_ratio, replica x 250 over pass less one | within 1e-7 %, limit 0.5 % |
| Area | 17255 um2 |
| Layout fault, replica drains on the VOUT strap | caught by LVS |

## 5 Results

Every bench of signoff/lulldolimit.toml simulates the extracted pass array
with the other blocks on their schematics, so the tt and corner columns
below come from the extraction, in `signoff run signoff/lulldolimit.toml`
in the work tree (2026-12-24), before the limit_pin bench stepped R_EXT in a
transient, the replica ramp was shortened and load_step and load_burst took
0.5 us steps; those rows are still to be read again from the CI run. The tt column
is the typical corner (tt, 5.0 V, 27 C), where a row is judged at 3.7 V and
5.5 V both ends are given, and the corner column gives the worst value over
tt, ss_hot, ss_cold and ff_cold. The crossing column gives the worst value
over the eleven crossings of doc/crossings.rst, from `make crossings`
without mismatch samples. Its source is the extraction for the benches that
the array bears on (dropout, replica, loop_regulation, loop_replica, and
limit and limit_pin at their worst crossings) and the schematic for the
others, as the source column says. Mismatch rows use 30 fixed-seed samples
(100 for the spread), at tt unless the row lists its corners.

| Row | Bench | Limit | tt | Worst corner | Worst crossing | Source of crossing |
|-----|-------|-------|----|--------------|----------------|--------------------|
| regulation_tt, output error at 30 mA | function | within 2% | 0.105 to 0.114% | | | |
| regulation | function | within 3% | 0.105 to 0.114% | 0.140% (ss_hot) | | |
| startup | function | at most 500 us | 187.9 us | 239.0 us (ss_hot) | | |
| isc_10u | limit | 28.05 to 37.95 mA | 33.5 to 33.8 mA | 34.3 mA (ss_cold, 5.5 V) | 33.1 to 34.3 mA | extracted |
| isc_20u | limit | 53.55 to 72.45 mA | 63.6 to 63.8 mA | 64.5 mA (ss_cold, 5.5 V) | 63.0 to 64.5 mA | extracted |
| isc_open | limit | 1.5 to 8 mA | 3.4 to 3.5 mA | 3.40 to 3.71 mA | 3.27 to 3.75 mA | extracted |
| isc_10u_mismatch | limit | 28.05 to 37.95 mA | 32.3 to 35.0 mA | | | |
| isc_20u_mismatch | limit | 53.55 to 72.45 mA | 61.9 to 65.5 mA | | | |
| isc_15u_spread (stretch) | limit | none | sigma over mean 1.25% | | | |
| isc_linearity (stretch) | limit | none | 0.079% | 0.143% | 0.152% | extracted |
| pin_error | pin | within 15 mV | 0.43 to 4.02 mV | 4.86 mV (ss_hot, 5.5 V) | 5.35 mV | schematic |
| pin_error_mismatch | pin | within 15 mV | -2.33 to 6.37 mV | | | |
| dropout | dropout | at most 300 mV | 112 mV (not judged) | 144.7 mV (ss_hot, judged there) | 145.3 mV | extracted |
| quiescent | quiescent | at most 150 uA | 123.2 uA | judged at tt | 132.7 uA | schematic |
| pm_regulation | loop_regulation | at least 45 deg | 67.2 to 85.7 deg | 63.7 deg (ss_cold) | 56.8 deg | extracted |
| pm_limit | loop_limit | at least 45 deg | 80.2 to 90.8 deg | 76.6 deg (ff_cold) | 75.1 deg | schematic |
| pm_buffer | loop_buffer | at least 45 deg | 63.0 to 85.7 deg | 59.6 deg (ff_cold) | 61.1 deg | schematic |
| pm_replica | loop_replica | at least 45 deg | 91.9 to 113.3 deg | 89.9 deg (ss_hot) | 84.1 deg | extracted |
| undershoot (stretch) | load_step | at most 60 mV | 14.7 mV | 24.2 mV (ss_hot) | | |
| isc_pin_short (own) | limit_pin | 80 to 110 mA, 30 samples | 87.4 to 99.8 mA | 86.5 to 101.7 mA | 91.7 to 98.8 mA | extracted |
| rdrain_error (own) | dropout | within 20 mV | 0.62 mV | 1.06 mV (ss_hot) | 1.06 mV | extracted |
| matching_floor (own) | replica | at most 1.0 V, 30 samples | 0.81 to 0.83 V | 0.963 V (ss_cold) | 0.981 V | extracted |
| pm_no_load (own) | loop_regulation | at least 45 deg | 71.6 deg | 67.3 deg (ss_hot) | 57.2 deg | extracted |
| pm_limit_short_20u (own) | loop_limit | at least 45 deg | 80.6 deg | 76.9 deg (ff_cold) | 79.1 deg | schematic |
| pm_replica_no_load (own) | loop_replica | at least 45 deg | 96.2 deg | 92.3 deg (ss_hot) | 85.2 deg | extracted |
| pass_draw (own) | pass_draw | sigma at most 0.5 mV | 0.21 mV | judged at tt | | |
| burst_dip (own) | load_burst | at most 100 mV | 18.7 to 19.1 mV | 31.5 mV (ss_hot) | 40.0 mV | schematic |
| pm_push (own) | loop_regulation | at least 45 deg | 63.5 to 83.8 deg | 52.6 deg (ss_cold) | 48.6 deg | extracted |
| startup_short (own) | short_start | at most 80 mA | 6.5 to 64.1 mA | 65.2 mA (ff_cold) | 65.2 mA | schematic |
| model_agreement | model | within 5% | not built | | | |

The own rows come from the design review (doc/design_review.rst). Every loop
is measured by Tian's double injection at a probe inside the IP, with the
DC path closed, and benches/loopgain.py turns the two runs into a margin.
A 10 ms supply ramp into a shorted output is not yet limited (section 7).

The ranges of the board parts in section 2 come from `make application`
(doc/application.rst, 2026-12-24), which runs the four loop testbenches with
the output capacitor, its ESR or the REXT pin capacitance changed, at the four
sign-off corners. The ranges were found on the schematic, and their ends were
run again with the extracted array. On the extracted array the least margin
at an end is 46.8 deg for 2.2 uF with 5 mOhm (regulation loop with current
pushed into VOUT, ss_hot) and 46.3 deg for 40 pF with the pin open (ff_cold).
Above 1 uF the range holds at the sign-off corners only. At the ss_hot_low
crossing the regulation loop keeps 48.6 deg with 1 uF and 20 mOhm but falls
to 41.2 deg with 1.5 uF and 100 mOhm and to 34.8 deg with 2.2 uF and 5 mOhm,
on the schematic.

The plots below were made by `make plots` from the tt runs of the function,
limit and load_burst benches, with the extracted pass array. The first shows start-up
into 110 Ohm and 1 uF, a 200 us short to VSS and recovery, the second the
limit against I_REXT with the pin open and at 5 to 20 uA, and the third
30 mA applied 1 ms after start-up, released, and applied again 300 us
later.

![Start-up, short and recovery at tt](doc/function_tt.png)

![Short-circuit current against I_REXT at tt](doc/limit_tt.png)

![30 mA bursts after start-up and after a release at tt](doc/load_burst_tt.png)

## 6 Use

The project needs ngspice 45, Magic 8.3, the SKY130 kit (sky130A) under
PDK_ROOT, Python 3 with numpy, scipy, pytest and matplotlib (and the klayout
module for the layout picture), GNU make, and the
sign-off command `signoff`, which judges every row. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. Until the items in
signoff/pending are done, the run ends in SIGNOFF OPEN.

The main job simulates the whole regulator at typical and prints the key
figures of the function, limit, quiescent and loop benches.

    make typical

The tests are what CI runs: the post-script unit tests, the pass array's
GDS from layout/pass_array.tcl, `signoff run` on each configuration in
signoff/ (the regulator, and the drawn array alone), and the pending list.
The regulator's sign-off took 27 minutes on this machine's 8 cores before
the last bench speed-ups, nearly all of it in the mismatch samples on the
extracted array. The time of the whole CI run after them is not measured
yet.

    make test

Outside CI, `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, on the schematic and then with
the extracted array, and rewrites doc/crossings.rst (about 20 minutes).
`make application` rewrites doc/application.rst from the loop testbenches
with other board capacitors (2 hours 4 minutes, most of it in the extracted
runs, which run one at a time). `make plots` remakes the plots of section 5,
and `make layout` the layout and its picture.

    make crossings
    make application
    make layout

`.ci/run` installs the Python packages (and make, if missing) and then runs
`make test`. Design failures met so far, with their causes and fixes, are in
doc/failures.rst.

## 7 Open items

The following parts are not built yet, and are listed in signoff/pending.

1. The Python model of the limit error, its mismatch budget and output
   noise, with its model bench (rows model_agreement and model_sigma).
2. The second circuit fault, which must move a figure of the model. The
   first circuit fault (swapped matching-amplifier inputs) is caught by
   rdrain_error, and the layout fault (replica drains on the VOUT strap)
   by LVS.
3. An undervoltage lockout. While VIN ramps slowly (10 ms) into a shorted
   output the supply current peaks at 114 to 152 mA, because below about
   2.3 V the comparator cannot act while the error amplifier already pulls
   the gate down. With a 100 us ramp and the pin open the peak is 10.5 mA
   at ss_cold.
