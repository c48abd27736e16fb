===============================================================================
lulldolimit design failures
===============================================================================

Each failure met during design is kept here with its cause and its fix. The
figures are from the schematic at the typical corner (tt, 5.0 V, 27 C) unless
a corner is named, and each names the bench that showed it.

1 Limit loop
===============================================================================

1.1 Limit loop oscillated during a short
----------------------------------------

The first limit loop put a 5 pF capacitor on the comparator node (CMP), a
1 uA common-source comparator and a 3 pF Miller capacitor with 1.3 MOhm across
the clamp. In the function bench the output short held only 53 mA on average
while CMP, the clamp gate and GATE relaxed at about 1 MHz. The loop_limit
bench gave a crossover of 5 to 6 MHz and a phase margin of -64 to -70 degrees
in every case.

The cause is the transimpedance of the high-impedance comparator node. The
replica's transconductance is about 0.5 mS, so even with 5 pF on CMP the path
from GATE to CMP alone has about 44 dB of gain at 100 kHz, and the comparator
and Miller stage added about 24 dB more. A crossover near 200 kHz would have
needed nanofarads on CMP or on the clamp.

The fix bounds the comparator node. A 10 kOhm resistor (XRC) returns CMP to a
diode (XNR) that copies the comparator's trip voltage, so no current flows in
it at the trip point and the limit current is unchanged. The comparator was
cut to 25 nA (gm about 0.5 uS), the CMP capacitor was removed and the Miller
capacitor raised to 5 pF with 47 kOhm in series. loop_limit then gave 88 to 90
degrees with crossovers of 90 to 245 kHz, and the short in the function bench
held 66.6 mA with no ringing.

2 REXT buffer and bias
===============================================================================

2.1 Return mirror ratio off by up to 11%
----------------------------------------

The pin bench read IREF 2.2% above (I_REXT + 1 uA)/2 at 20 uA and 11.3% above
with the pin open, against a 1% budget for the return mirror. P5's drain sat
about 3.9 V from its source while P4 sat at its own VSG of about 1.6 V, and
even at L 8 the 5 V devices change their current strongly with drain voltage.
Cascodes (XK4A, XK4B, XK5) now hold both drains at one voltage. The mirror
ratio is within 0.31% at every corner (pin bench, return_mirror figures).

2.2 Floor sink spread
---------------------

The pin bench with 30 mismatch samples gave the floor sink XN3 against its
diode a sigma of 3.6% of 1 uA, which is 0.33% of the limit at I_REXT 10 uA
against the 0.3% budgeted. Both devices went to W 8, L 8, which gave 1.76%.

2.3 Bias block outputs 7.5% high
--------------------------------

Each 1 uA output of the bias block measured 1.075 uA at tt and 1.11 uA at
ff_cold, with a 6.6% sigma, because the 4/4 PMOS outputs sat about 3 V below
their diode. Every mirrored current followed, and the open-pin limit carried
most of the error. The mirrors were lengthened to L 16. The open-pin error of
IREF in the pin bench fell from 3.6% to 1.0% at 3.7 V and from 11.2% to 4.1%
at 5.5 V.

2.4 Follower cap spread
-----------------------

With the REXT pin shorted, 30 mismatch samples of the limit bench gave
71.1 to 76.5 mA as the lowest value at each corner against the 80 mA floor.
The cap copied a 16 um2 diode in weak inversion 46 to 1, which alone gave
4% of sigma. The diode and XPC are now equal units of W 4, L 16 (1 to 23)
fed with 2 uA by larger NMOS devices, and every sample lies within 88.0 to
103.8 mA at every corner.

2.5 Well diode broke the operating point
----------------------------------------

The kit's p-well to deep n-well diode puts 900e-12 Ohm um2 over the area in
series with its anode, about 1e-11 Ohm at the drawn area. On the follower's
source node this lost 4 uA of the operating point, isc_20u fell to 51 mA,
and under signoff the operating point failed. The p-well bottom is written
as perimeter of equal leakage, which overstates its capacitance by about
half. The deep n-well to substrate diode keeps its drawn size, because its
anode is ground.

3 Regulation loop
===============================================================================

3.1 Margin without load at the slow corner
------------------------------------------

The first error amplifier gave pm_noload 50.8 degrees at ss_hot, the 0.1 mA
crossover only 3.3 times the Rz-Cc zero there, 63.8 degrees at 30 mA at
ff_cold, and a block current of 16.8 uA. XP2 was widened from 6 to 12 um to
raise the gate pole, Rz lengthened to about 1.25 MOhm to lower the zero, and
the tail cut to 7 uA to hold the block near 15 uA. loop_regulation then gave
at least 58 degrees in every case at every corner.

3.2 Loop sweep started too high
-------------------------------

With no load both the output pole and the amplifier's own pole lie below
10 Hz, so the loop gain was beyond 90 degrees at the first point of a sweep
from 10 Hz and loopgain.py refused it. The regulation sweep now starts at
1 mHz.

3.3 C1 read negative
--------------------

C1 measured as the plain admittance at the first-stage output came out
negative below about 1 MHz, because the Rz branch, driven through the second
stage's gain, swamps it. loop_regulation now removes the Cc branch current and
reads C1 at 3 MHz, where the result is flat from 1 to 30 MHz.

3.4 Margin with the capacitors that boards carry
------------------------------------------------

The amplifier (Cc 51 pF, Rz 1.6 MOhm) keeps 27.1 degrees at 30 mA with
0.47 uF and 5 mOhm at tt, where the crossover reaches 1.05 MHz against the
Rz-C1 pole at 1.24 MHz, and 30.6 degrees with no load and 10 uF, where the
crossover falls to 1.13 kHz under the 1.95 kHz zero (loop_regulation with
the capacitor changed, schematic blocks with the extracted array). The
crossover spans about 900 times over the loads and capacitors, while a
fixed Rz and Cc place the zero and the Rz-C1 pole 635 times apart.

A load-tracking Rz was built and run, and not kept. A triode PMOS in series
with 0.3 MOhm shunted a fixed 2.4 MOhm, its gate set by two diodes fed from
a 1/4000 sense of the pass current, and Cc rose to 135 pF. With 0.47 uF
and 10 uF at 5 mOhm every load case kept at least 55 degrees at tt, ss_hot
and ss_cold except current pushed in at ss_cold with 0.47 uF (3.5), 0.47 uF
kept 56.8 degrees at ff_cold, and the 1 uF rows held at tt, ss_hot and
ss_cold. It failed in three ways. At
ff_cold most of loop_regulation's ops, and ops of the pin, load_step and
replica benches, no longer solved without ngspice's transient fallback
(3.7), the loop gain at 1 uF could not be read there, and the sign-off run
took 31.8 minutes. Its large-signal behaviour needed three patches (3.6).
The return from a shallow dropout at 30 mA overshot by up to 111.6 mV,
against 69.2 mV with the plain amplifier (6.15). The amplifier stays as it
was, and the rows at 0.47 and 10 uF are pending with its figures. The
netlist of the attempt is not kept in the project.

3.5 Pull-down pole with 0.47 uF
-------------------------------

Where the pull-down takes over from the pass (5 to 50 uA pushed), the
pull-down's first mirror diode carries a few nA, and its node with the
80 um2 gate of the 40:1 mirror makes a pole near 100 kHz. With 0.47 uF and
the tracking Rz the push crossover rose to 50 to 130 kHz, and the margin
fell to 40 degrees at tt and 28 degrees at ss_cold. Six variants of the
chain were run at tt, ss_cold, ss_hot and ff_cold. The same 40:1 mirror at
L 0.5 with a quarter of the gate (W 0.5 and W 20) gave the best, 43.5
degrees at ss_cold with 20 uA pushed. Unit copies at W 0.5 raised the
chain's gain and fell to 5.8 degrees, a 10:1 and 400:1 split fell to 12
degrees at ss_cold and below zero at ff_cold, a comparator at twice the
current with a 20:1 mirror gave 36.4 degrees, the L 1 mirror at W 0.5 and
W 20 left the pull-down short of 250 uA at ff_cold, and a sense of the
pull-down current fed into the tracking branch made a local loop that
turned the margin negative at 25 uA pushed.

3.6 Tracking Rz closed on Cc after dropout
------------------------------------------

The first tracking branch sensed the pass gate alone. On the return from
dropout the pass is far on, so Rz fell to about 0.2 MOhm while the gate had
to swing about 4 V, and the swing slowed to the tail's 7 uA over Cc. VOUT
overshot by 186 mV at tt with 1 mA (recovery bench). With a 0.3 MOhm
resistor in series with the tracking PMOS, its sense capped at 20 uA, its
current passed only while XP2 conducts and a 40 us hold after the dropout
flag, the overshoot was 9.9 mV at tt.

3.7 Operating points with the tracking branch
---------------------------------------------

With the pass off (current pushed into VOUT) the tracking branch's node Z
carried no current, and at ff_cold ngspice's gmin and source stepping
failed at several loads; the fallback transient op, 10 us long by default,
stopped with VOUT between 2 mV and 1.3 V. A 50 nA sink on Z, a nodeset of
3.3 V on VOUT and a 5 ms fallback made every op regulate, but one op in two
at ff_cold then came from the fallback. One-off operating points at
ff_cold showed that the branch's PMOS between CX and N1 is what stops the
ladder: without it, or without the whole branch, every op solved. The
sign-off configuration now gives ngspice's fallback 2 ms in every bench
(optran), so that a failed ladder ends with the output charged rather
than at 10 us.

3.8 Tracking Rz on the gate side of Cc
--------------------------------------

The third attempt moved the variable part of Rz away from N1. The branch
ran N1, 0.6 MOhm, Cc of about 200 pF (MIM, 316 by 316 um), then 2.8 MOhm
shunted by a triode PMOS to GATE. The triode's V_SG came from a diode fed
by a 1/4000 sense of the pass current and referred to a replica of the
gate, and a copy of the pull-down current lowered Rz once the pull-down
conducted. With the kit's MIM model all six rows at 0.47 and 10 uF were met
at the four corners (loop_capacitor on the sign-off netlist, at least
47.9 degrees, with current pushed in at ss_cold and 0.47 uF).
Its later form, with Cc shorted in dropout and a 20 us filter on the
triode's gate, kept at least 49.2 degrees over the six rows at the four
corners, but missed rdrain_error at ss_hot (-539.6 mV against 20 mV)
because shorting Cc on the dropout bench's slow ramp made the loop
chatter, and it raised the dropout to 246.6 mV there.

The kit's MIM model carries no capacitance from the bottom plate to the
substrate. Metal3 over field is 12.4 aF/um2 in the kit's Magic technology
file, so this plate carries about 1.3 pF, and in this branch both plates sit
between resistors. With 1.3 pF from the bottom plate to VSS the margin at
0.47 uF fell to 24.4 degrees at 1 mA at tt and to -3.6 degrees at 10 mA at
ss_cold, and the top plate gave the same (-3.4 degrees). The present
amplifier keeps its bottom plate on GATE, where its 0.3 pF adds to the
pass gate's 11 pF (by hand, not run). The attempt was not kept, and the rows at 0.47 and 10 uF stay
pending with the present amplifier's figures. A tracking element beside N1
with Cc's bottom plate on GATE, which the review proposed, is the form of
3.4 whose operating points failed.

4 Matching loop
===============================================================================

4.1 RDRAIN far below VOUT in regulation
---------------------------------------

The first matching amplifier was an NMOS pair with a mirror load and a 10 pF
integrator with a series resistor at its output NG. In loop_replica RDRAIN
sat 0.94 V below VOUT at 30 mA and 1.49 V below it with no load. In
regulation the reference mirror is in triode and holds CMP near VSS, so XNM
needs NG near 1 V, while the output of a plain pair cannot fall below its own
tail node, about 1 V under VOUT. The amplifier is now a symmetrical OTA whose
output mirrors swing from about 0.2 V to VIN - 0.2 V. RDRAIN is within
0.6 mV of VOUT at 30 mA in loop_replica and dropout at tt.

4.2 Matching loop margin of 27 to 37 degrees
--------------------------------------------

The same loop crossed over at 20 to 68 MHz with 27 to 37 degrees. RDRAIN is a
high-impedance node at every load, so it integrates too, and above the
integrator's zero the loop gain was gm(OTA) times the series resistor times
gm(XNM) over the RDRAIN capacitance, which moves about 15 times with the
replica current. The integrator was replaced by a 2.3 pF Miller capacitor
with 40 kOhm from NG to RDRAIN, which sets the crossover at gm(OTA) / Cc
whatever the replica current. loop_replica gives 91 to 113 degrees at 0.6 to
0.87 MHz at tt and at least 89 degrees at every corner.

4.3 Loop gain negative at DC in limit
-------------------------------------

With the probe in the wire from RDRAIN to the OTA input, loopgain.py refused
both limit cases, because the loop gain was -3260 at DC. A second path closes
through the OTA's other input. A change of RDRAIN moves the pass gate through
the limit loop, the pass current through the VOUT strap, and so VOUT at the
OTA, with the same sign. Opened at that probe, the remaining circuit has a
right-half-plane pole, and the margin there is not the loop's own. The probe
now sits at the OTA output, which every path of the loop passes.

5 Corners
===============================================================================

5.1 Limit 25% high at ss_cold and 5.5 V
---------------------------------------

The first whole run at every corner gave 41.3 mA at 10 uA and 77.1 mA at
20 uA at ss_cold and 5.5 V, against 35.5 and 66.7 mA at 3.7 V. The slow
PMOS model's L 2 bin gives the return mirror cascode XK5 about 20% extra drain
current from impact ionization with 4 V across it at -40 C, and all of it
reaches IREF. L 1 and L 4 devices give under 0.2% there. The pin bench had
not seen it, because it read P5's channel current, which leaves the
substrate current out. It now reads IREF through a probe at the port.

A second cascode below XK5, with its gate at 0.4 of VIN, was tried first.
Its body effect raised its VSG to 1.78 V, so it still had 3 V across it and
11% error, and it left too little headroom with the pin shorted, where the
limit fell to 0.5 mA. The fix taken is XK4A, XK4B and XK5 at W 8 and L 1.
The limit at ss_cold and 5.5 V is then 34.3 mA and 64.5 mA, and the return
mirror is within 0.2% in the pin bench.

5.2 Pin-short limit just under 80 mA
------------------------------------

With the own row isc_pin_short bounded from below at 80 mA, as planned, the
limit with the pin shorted was 79.8 mA at ff_cold and 3.7 V. XPC was widened
from 180 to 184 um, which gives 81.6 mA there and at most 91.0 mA at any
corner.

6 Recovery from the rails
===============================================================================

6.1 Brown-out on a load after start-up or a release
---------------------------------------------------

A 30 mA load applied 1 ms after VIN came up with no load pulled VOUT 812 mV
below its settled value at tt, and 673 mV when it followed a release by
300 us (load_burst bench, schematic, tt). The 1 to 30 mA load step never
showed it, because at 1 mA the pass stays on. After an overshoot the
divider's 50 uA bleeds the 1 uF slowly, and the error amplifier holds the
pass gate at VIN for up to a millisecond.

The waveforms showed two causes. The larger one was the limit loop's Miller
capacitor XCM, which dragged the clamp gate CLG down with the falling pass
gate. CLG is held up only by the comparator's 25 nA load, so after a 1.1 V
fall of the gate the clamp turned on and held the gate, which then fell at
about 8 mV/us while 25 nA recharged XCM. The smaller one was the error
amplifier's own Cc, which stored the gate's swing to VIN while the first
stage sat at its low rail. Once the gate was back, the first stage had to
drive that charge out through Rz, which left a tail of 50 to 100 mV for
100 to 200 us.

The fix has three parts. A keeper (XPK) holds CLG at VIN while the pass
carries under about 250 uA and VOUT is up. A bounded sink boost pulls the
gate down while the second stage is off. An output pull-down, driven by a
copy of the pass current, starts as the pass falls below about 30 uA, so
the gate never sits at VIN for long and an overshoot is removed at up to
0.37 mA. The dips are now 18.8 and 19.0 mV at tt and at most 31.6 mV at
the corners (ss_hot) and 40.1 mV at the crossings (load_burst, schematic).
The own row burst_dip holds them to 100 mV.

The next table gives the dips after start-up and after a release at each
corner, before the fix (the first circuit with the same bench) and after it
(`signoff run`, schematic).

=========  ===================  ===================
Corner     Before (mV)          After (mV)
=========  ===================  ===================
tt         811.5 and 672.7      19.0 and 18.8
ss_hot     1059.8 and 1016.5    31.6 and 30.7
ss_cold    723.4 and 219.6      14.1 and 13.8
ff_cold    544.6 and 155.8      14.8 and 14.7
=========  ===================  ===================

The 1 to 30 mA load step's undershoot went from 18.9 to 14.3 mV at tt and
from 30.6 to 24.2 mV at ss_hot, and start-up from 188.4 to 187.9 us at tt
and from 241.0 to 239.0 us at ss_hot (load_step and function benches).

6.2 Switched sink boost oscillated
----------------------------------

The first sink boost switched 6 uA onto the gate through an inverter once
the second stage's current fell below a third of its bias. During the
recovery tail the second stage sat near that threshold, and the gate and N1
oscillated at about 1 MHz. The boost is now proportional: 12 times the part
of a 0.5 uA reference that a copy of the second stage no longer carries.

6.3 First keeper and first pull-down failed their review
--------------------------------------------------------

The first keeper was released by the comparator node. While VIN ramped up
the comparator node stayed low, so the keeper held the clamp off, and a
start-up into a short drew 151 mA at ss_cold. The first pull-down was
driven by the second-stage copy above four times its regulation current.
That copy read up to 3.5 times high cold at 5.5 V, because at L 1 its drain
sat at a diode while XP2's drain sits at the gate, so with no load it drew
up to 68 uA at tt before its threshold was raised and up to 40 uA under
mismatch after. Between the pass turning off and that threshold neither
device acted, and with 50 uA pushed into VOUT the margin was 11.7 degrees
at tt. Both were replaced (doc/design_review.rst, RV1 to RV4): the keeper
now follows the pass current and VOUT, and the pull-down follows the pass
current.

6.4 Pull-down mirrors in other width bins
-----------------------------------------

The pull-down's mirrors of W 80 and W 200 against diodes of W 2 read about
half their ratio, so the chain sinks at most 0.37 mA at ss_cold instead of
1 mA, and with 500 uA pushed into VOUT the loop lost regulation there.
Built from unit copies the chain sank the full 1 mA, but its higher gain
where it takes over from the pass cut that margin to 46.9 degrees at tt. The
wide devices were kept, the push cases stop at 250 uA, and the sink
capability is stated as measured. The boost mirror had the same error
(W 24 against W 1, twice its ratio, 24 to 27 uA of gate sink in limit) and
is now 12 unit copies (19.0 to 21.0 uA in limit).

6.5 Stacked Cc slowed the pull-down
-----------------------------------

Doubling Cc with a second MIM layer over the first raised the no-load
margin at ss, 125 C with low passives from 47.0 to 60.8 degrees, but the
first stage then moved its output so slowly that the first pull-down hardly
acted. At ss_hot the start-up overshoot took about 900 us to bleed, and the
30 mA value at the end of a 300 us burst had not settled (load_burst). The
fix of 6.6 was taken instead.

6.6 No-load margin at 125 C with low passives
---------------------------------------------

pm_no_load was 47.0 degrees at ss, 125 C and 3.7 V with low resistors and
capacitors (loop_regulation), because the Rz-Cc zero rose to 3.2 kHz while
the no-load crossover stayed near 3.5 kHz. The gate wiring estimate was
raised from 1 to 2 pF for the drawn array's gate tree, and Rz was first
raised from 1.25 to 1.9 MOhm. The higher flat gain moved the 30 mA crossover
from 342 to 534 kHz at tt and cut its margin to 47.4 degrees at ff_cold, so
the second-stage current was doubled to 12 uA, which raises the gate pole.
The crossings then still gave 49.0 degrees at 30 mA at fs, -40 C and 5.5 V.
Rz was settled at 1.6 MOhm, which puts the zero at 1.9 kHz at tt and
2.5 kHz at the low-passive crossing. The no-load margin is now 57.2 degrees
there, pm_regulation is at least 55.9 degrees over the crossings and at
least 62.9 degrees at the four corners.

6.7 Start-up limit with a slow supply ramp
------------------------------------------

A 10 ms VIN ramp into a shorted output peaked at 113.6 mA (tt), 151.8 mA
(ss_cold) and 144.3 mA (ff_cold) at I_REXT 20 uA, and at 76 to 110 mA with
the pin open, and with the pin open a 100 us ramp peaked at 10.5 mA at
ss_cold against the 8 mA top of isc_open (schematic, review findings RW2
and RW3). Between VIN 2.0 and 2.3 V the error amplifier already pulled the
pass gate to its lower rail, because the output was low and FB below VREF,
while the REXT buffer, the matching loop and the comparator had too little
supply to act. The doubled gate sink of 6.6 made the short ramp worse.

The fix is the undervoltage lockout (spice/uvlo.spice). Until VIN passes
3.30 V it shorts the error amplifier's bias diode, which turns off the gate
sink and its boost, and holds the limit clamp on, so the pass gate sits at
VIN. At the release the clamp is near its operating point and the pass
current rises to the limit from below. The 10 ms ramp now peaks at 64.2 mA
at tt and at most 65.1 mA over the corners at 20 uA, and at 3.6 to 4.5 mA
with the pin open (short_start, extracted). The own rows startup_short and
startup_short_open hold both ramps to 80 and 8 mA.

6.8 Lock output lagged a fast VIN ramp
--------------------------------------

The first lockout pulled LOCK up with only the stack of four long PMOS
devices. On the 100 us ramp of short_start at ff_cold, LOCK stayed below
0.5 V until VIN reached 1.3 V, because the stack carries nanoamps there,
and for a few microseconds the bias block reached the gate sink (the error
amplifier's bias node rose to 0.75 V). The current stayed at 11 uA at that
corner, but the lock was not held. A 0.4 pF MIM capacitor from VIN to LOCK
now keeps LOCK near 0.85 x VIN on fast ramps, and the bias node stays at
0 V until the release (short_start, schematic, ff_cold).

6.9 Lockout comparator released below 1 V of VIN
------------------------------------------------

The first comparator took its output from the DIV side of the pair into a
PMOS second stage. Below about 0.9 V of VIN its mirror could not conduct,
so that node sat low and the second stage drove RUN to VIN, and at ss_hot
the first bias current then opened the release stack. LOCK fell to 0.01 V
between VIN 0.6 and 0.9 V on the sweep from 0 V (lockout_up, schematic),
which the runs read as a release at 0.39 V. Nothing could conduct at that
supply and the locked current stayed under 0.2 uA, but the lock was not
held. The output now comes from the VREF side of the pair and drives XNR
directly, so a mirror without headroom leaves RUN at the tail, and the
second stage is gone. LOCK now follows VIN from 0.9 V at every corner, and
the lockout releases at 3.28 to 3.30 V on the sweep.

6.10 Restart with a charged output
----------------------------------

VIN at the corner's supply dipped below the lockout's falling threshold for
100 us at 1 mA (3.3 kOhm and 1 uF) and returned in 10 us. The output kept
most of its charge, so at the release the clamp keeper, enabled by VOUT
above one NMOS threshold, held the clamp gate at VIN while the error
amplifier pulled the pass gate down, and the supply current overshot the
limit until the clamp's integrator caught it: 83.0 mA at ss_cold after a dip
to 2.6 V and 81.1 mA after a dip to 2.0 V, against a limit of 63.6 mA there
(restart, schematic, before the fix). A start from an empty output stayed at
or below the limit.

The keeper is now also held off by a regulation flag (REG, from error_amp)
from every release until FB first reaches VREF. REG is a memory of about
100 us on 1.8 pF, charged at 0.5 uA while the error amplifier's first stage
regulates and drained at 50 nA, and cleared by the lockout; while it is low
a 0.5 uA pull-up (XPKR) holds the keeper's gate at VIN. The VOUT term is
unchanged, so the keeper still drops within a fraction of a microsecond of
a hard short from no load, and the start keeper's hand-over at about 250 uA
is unchanged, so after every release the current rises to the limit from
below whatever the output's charge. The restart bench (own row restart_peak,
at most 80 mA; the highest of dips to 2.6, 2.0, 1.0 and 0 V) gives 62.9 mA
at tt, 57.2 mA at ss_cold, 40.5 mA at ss_hot and 63.9 mA at ff_cold
(schematic blocks with the extracted array, run all4 of the design review,
section 7). Sections 6.12 and 6.13 give the two forms of the flag that came
before.

6.11 Lock lost on a fast fall to 1 V
------------------------------------

The restart bench's dip to 1.0 V drew 86.0 mA at ss_cold and 59.7 mA at tt
while VIN came back, before the lockout's release. LOCK had been at VSS
in regulation, and on the 10 us fall the 0.4 pF from VIN to LOCK of 6.8
dragged it to -0.37 V faster than the pull-up stack could raise it once
the comparator tripped at 2.75 V. The lock never asserted, the error
amplifier kept the gate at 0 V, and the pass conducted fully as soon as VIN
rose above VOUT. A short PMOS from VIN to LOCK with its gate on RUN (XPUR)
now lifts LOCK with VIN once the comparator trips and is off while
released. LOCK follows VIN down to 1.0 V and the pass stays off on the
return, and the largest current after the dip is the restart's own 38.5 mA
(ss_cold, schematic).

6.12 Regulation flag as a latch
-------------------------------

The first REG was a latch set by the error amplifier's first stage and
reset by the lockout, in series with the keeper's sink. With the latch
reset, the keeper is off and the clamp free, and with the latch set the
loop regulates; both are consistent with every load in DC, so an operating
point could land in either, and ops of the regulation loop bench came out
with the pass off. REG is now
a memory on a capacitor: in DC it follows the first stage alone, so each
operating point has one solution, and a load step that takes FB below VREF
for less than about 100 us leaves it high.

6.13 Operating point ladder with a hard pull-up
-----------------------------------------------

With the memory in place, a switch in series with the keeper's sink (XNKR)
still gave ops with the pass off at 1 and 10 mA at tt. A plain PMOS from VIN
to the keeper's gate (w 1, l 1) instead failed ngspice's whole ladder
(gmin and source stepping) at 100 uA at ss_cold, fs_cold_3v7 and
fs_cold_5v5 and at 1 mA at sf_cold_5v5, where the keeper is half on; the
fallback transient op stopped after 10 us with VOUT at 2 mV, and the loop
gain post found no crossover. A transient from that state went straight
into regulation, so it was not a second solution. Bench options (rshunt
1e14, more gmin or source steps, nodesets on REG and VOUT) did not cure
every case. The pull-up is now limited to 0.5 uA, twice the keeper's sink,
and all 75 ops of the bench (five loads at the four corners and eleven
crossings) solve without the fallback; the full bench set at the four
corners (run all4) has no transient op in any log.

6.14 Overshoot on the return from dropout
-----------------------------------------

VIN dipped from the corner's supply to 3.0 V, held 200 us and brought back
in 10 us overshot VOUT by 46 to 76 mV at the four corners at 1 and 30 mA.
In dropout the first stage saturates and the gate sits at 0 V. When VIN
returns the pass is far on, VOUT follows VIN with about 77 mA into the
output, and the loop reacts only once FB crosses VREF. A gate floor at VIN
less 1.9 to 2.2 V (a one-off deck) only brought it to 37 to 56 mV. The
amplifier's reference is now VREF filtered to VREFI, and while the gate is
below an NMOS threshold a clamp holds VREFI 45 to 65 mV above FB, so the
loop catches VOUT below 3.3 V and VOUT then follows VREFI's 50 us recovery.
The overshoot is now 0.68 to 2.69 mV at the four corners (recovery bench).

6.15 Return from a shallow dropout
----------------------------------

The soft recovery acts only once FB is about 25 mV below VREFI, so a dip
that leaves VOUT within about 60 mV of 3.3 V returns as before, and one a
little deeper gets only part of the help. VIN dipped from 5.0 V to a
bottom between 3.25 and 3.45 V for 200 us and brought back in 10 us
(one-off deck at tt, schematic blocks with the extracted array) gave the
overshoots of the next table, beside release 1 on the same deck.

======  ================  ===========  ===========  =================  ===========  ===========
Bottom  VOUT low, 1 mA    1 mA         Release 1    VOUT low, 30 mA    30 mA        Release 1
(V)     (mV)              (mV)         (mV)         (mV)               (mV)         (mV)
======  ================  ===========  ===========  =================  ===========  ===========
3.25    57.6              75.1         75.2         158.9              30.0         68.9
3.30    11.3              24.8         24.6         109.0              67.1         69.2
3.35    1.1               3.3          1.9          59.2               68.3         68.6
3.40    0.6               2.0          0.7          17.1               40.1         41.5
3.45    0.5               1.8          0.5          9.4                22.4         21.8
======  ================  ===========  ===========  =================  ===========  ===========

A clamp cannot hold VREFI below FB in dropout without letting the
amplifier leave saturation, so a cure must shorten the catch itself, and
it is open. The tracking Rz of 3.4 made these returns worse at 30 mA (up
to 111.6 mV at 3.30 V).

6.16 Cc shorted in dropout
--------------------------

The overshoot of 6.15 comes from Cc. In dropout the gate sits at 0 V and
N1 near VIN, so Cc holds about -3 V against a few hundred mV in
regulation. After the return the excess drives about 2 uA through Rz into
N1, the pair needs about 30 mV of FB error to carry it, and that error
decays with Rz and Cc (82 us). An NMOS switch (W 1, L 1) from CX to GATE,
on while DROP is high, was tried. With it the dips of 6.15 returned with at
most 24.8 mV at tt (200 us) and 29.4 mV (2 ms), the recovery bench gave
0.009 mV at most over the four corners, and every row of the loop_regulation,
loop_limit, restart, function, load_step, load_burst and short_start
benches held at the four corners. The dropout row rose from 137.8 to
145.3 mV at ss_hot. These are one-off runs on the sign-off netlist, not kept
in the project.

It was not kept, for the review's case of a supply held just above
dropout (doc/design_review.rst, section 11). With the switch on, Rz carries
current from N1 into GATE, which the pair must balance with an offset that
lowers VOUT and so asks for a lower gate. In a band of VIN neither state of
DROP holds, and DROP oscillated (between 0.8 and 1.9 V at ss_hot) for as
long as VIN stayed at 3.3 V with 1 mA (2 ms, at tt, ss_hot and ff_cold) or
at 3.43 to 3.46 V with 30 mA (tt and ss_hot), and at both edges of a 10 ms
ramp from 3.7 to 3.2 V and back with 1 and 30 mA at the same three
corners. The return after the hold at 3.3 V overshot by 36.7 mV at
ss_hot. A 1.6 MOhm resistor in series with the
switch, which halves the offset, left half of Cc's excess and 42.2 mV at
3.20 V with 1 mA at tt. ngspice's ladder also needed its transient
fallback for three ops of loop_regulation at ff_cold with the switch, and
for none without it. A cure needs a flag that cannot chatter, for example one
that sets near 0 V of gate and holds until FB reaches VREFI, and is open.

7 Benches
===============================================================================

7.1 VOUT below ground during the short
--------------------------------------

The function bench put VOUT at -155 mV 0.4 us into the output short, with
only resistors and capacitors on VOUT. The short resistor's time expression
gives the step control no breakpoint, and the trapezoidal rule rang against
the 70 ns output time constant. The bench now integrates with Gear, and
VOUT stays at or above 9.2 mV over the short's edge at tt (printed as
vout_short_edge_mv).

7.2 Ramp too fast for the dropout bench
---------------------------------------

The first transient ramp of VIN in the dropout bench, 20 ms over 2.5 V,
gave a dropout 0.48 mV low and a clamp drive of 57 mV instead of about
20 uV, because the 1 uF output drew current through the pass as VOUT fell.
A 40 ms ramp still moved both figures. The ramp now takes 200 s in 1000
steps, and every figure is unchanged when it is slowed to 400 s.

7.3 Phase margin taken at a false operating point
-------------------------------------------------

At ss, -40 C, 3.7 V with low passives (schematic), the loop_replica op at
100 uA failed ngspice's gmin and source stepping, and the fallback
transient op stopped with VOUT at 2.5 mV and the replica drain 352 mV
above it. A transient from that state reached regulation within 1 ms, so
it was not a second solution; but the bench measured the matching loop's
margin there (89.9 degrees) and the crossing passed. The extracted array,
whose DC netlist is the same, solved the op directly (91.8 degrees). The
loop_regulation and loop_replica benches now fail when an op meant to
regulate finds VOUT more than 0.1 V from 3.3 V, or below 3.2 V with
current pushed in, and loop_replica gives VOUT a first guess of 3.3 V,
with which the op at that crossing solves without the fallback.

8 Pass array layout
===============================================================================

8.1 Latch-up rule failed across the array
-----------------------------------------

The first drawing tied the n-well to VIN through a tap ring around the array
only. The kit's DRC failed 760 places on LU.3, which asks for an n-tap within
15 um of every p-diffusion, because the array is 87 um wide and its centre
lies 40 um from the ring. Two n-tap columns now run in the gaps between unit
columns 9 and 10 and 19 and 20, placed symmetrically about the centre, so no
unit lies more than 14 um from a tap. They fit the existing 1.22 um gap with
0.31 um to the diffusion on each side, so the pitch did not change.

8.2 VOUT via across three columns
---------------------------------

The script narrows the VOUT via of the centre column where a replica's drain
island comes near. Its first test took any island in the same row, so in
column 16 the via's right edge was set left of its left edge and Magic drew
one via from column 14 to column 16, over the gap between the metal3 stripes.
Magic's DRC found it as a metal3 enclosure error. The test now takes only an
island that lies to the right of the via and within reach of it.

8.3 Sign-off time on the extracted array
----------------------------------------

With the pass device as 500 extracted units the operating point of the
whole regulator took about 2.5 s with gmin stepping, and each op of the
limit, pin and loop benches started from scratch. A sign-off run would
have taken about 45 minutes on 8 cores. The limit and pin benches now step
R_EXT as a conductance in one transient, which gives the op's figures
within 0.1% in half the time, the shorted and 10 kOhm pin cases have their
own bench (limit_pin, which also steps R_EXT), the replica bench ramps
VOUT slowly only across the floor, the load_step and load_burst benches
take steps of up to 0.5 us instead of 0.2 us (undershoot 0.5 mV higher and
burst dips 0.2 mV higher at tt), and every bench uses KLU, which solves the
extracted matrix in about two thirds of Sparse's time. The first
sign-off run on the extraction took 27 minutes.
