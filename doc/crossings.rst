===============================================================================
lulldolimit corner crossings
===============================================================================

The regulator is signed off at four corners: tt (5.0 V, 27 C), ss_hot and
ss_cold (3.7 V, 125 C and -40 C, high resistors and capacitors) and ff_cold
(5.5 V, -40 C, low resistors and capacitors). Each of them moves the
transistors, the passives, the supply and the temperature together in the
direction that is usually worst. The specification's ranges allow other
combinations, and a block can depend on one of them in a way that the four
corners never show. Each block's shortest testbench is therefore run once at
these crossings, outside CI. Section 4 gives every bench on the schematic,
and section 5 the benches that the pass array bears on, run again on its
extraction.

1 Crossings
===============================================================================

A crossing is a corner that takes one process, one temperature, one supply
and one passive corner from the specification's ranges in a combination that
none of the four sign-off corners holds. Four kinds are run:

1. Slow transistors at -40 C with low passives. Slow devices are weakest cold,
   and low resistors and capacitors move the loop poles and the divider
   current the other way from ss_cold.
2. Slow transistors at 125 C with low passives. Low resistors and
   capacitors raise the error amplifier's Rz-Cc zero while the no-load
   crossover stays low, which makes this the regulation loop's worst
   no-load case.
3. Fast transistors at 125 C and 3.7 V with high passives. This is fast and
   hot at the lowest supply, against ff_cold at 5.5 V with low passives.
4. The skewed corners sf and fs, where NMOS and PMOS move apart. The mirrors,
   the REXT follower, the comparator trip point and the matching loop each
   pair one device type against the other. Both are run at each end of the
   temperature and supply ranges, with typical passives.

The next table lists the eleven crossings. Every crossing also sets VREF to
1.25 V and IBIAS to 1 uA, as the sign-off corners do.

=============  =======  ======  =======  ========
Crossing       Process  Temp    VIN      Passives
=============  =======  ======  =======  ========
ss_cold_low    ss       -40 C   3.7 V    low
ss_hot_low     ss       125 C   3.7 V    low
ff_hot_high    ff       125 C   3.7 V    high
sf_cold_3v7    sf       -40 C   3.7 V    typical
sf_cold_5v5    sf       -40 C   5.5 V    typical
sf_hot_3v7     sf       125 C   3.7 V    typical
sf_hot_5v5     sf       125 C   5.5 V    typical
fs_cold_3v7    fs       -40 C   3.7 V    typical
fs_cold_5v5    fs       -40 C   5.5 V    typical
fs_hot_3v7     fs       125 C   3.7 V    typical
fs_hot_5v5     fs       125 C   5.5 V    typical
=============  =======  ======  =======  ========

2 Benches
===============================================================================

Each block is run through its shortest testbench, and the whole limit path
through the limit and limit_pin benches. The benches are the sign-off decks
under benches/, unchanged. The next table gives the benches and the blocks that
they cover.

===============  ====================
Bench            Block
===============  ====================
quiescent        bias
loop_regulation  error_amp, divider
load_burst       error_amp, divider
dropout          pass_array
pin              limit_buffer
loop_buffer      limit_buffer
replica          limit_sense
loop_limit       limit_sense
loop_replica     limit_sense
limit            whole limit path
limit_pin        whole limit path, pin shorted
short_start      whole limit path at start-up
uvlo             uvlo
restart          uvlo and limit_sense, release with the output charged
===============  ====================

3 Method
===============================================================================

The figures were made by the following command from the project's root.

::

    make crossings

scripts/crossings.py writes the configuration build/crossings.toml from
signoff/lulldolimit.toml and the locked signoff/lulldolimit.limits.toml it
includes, so no row or limit is typed twice. The configuration holds the eleven
crossings in place of the sign-off corners, and every row of the
specification and every own row whose figure comes from one of the benches
above, with its limits. Four changes are made to the rows:

1. An ``at`` of vdd is dropped, because each crossing has its own supply.
2. Mismatch samples are dropped. A mismatch row that then equals a plain row
   (isc_10u_mismatch and isc_10u, for example) is left out.
3. A row that the specification binds at one corner (quiescent and pass_draw
   at tt, dropout at ss_hot) is printed as a stretch row, which gates
   nothing, because its limit binds only at that corner.
4. A row whose limit is on a statistic over samples (pass_draw,
   isc_15u_spread) is printed with no bound, because one run gives the figure
   itself and not its spread.

Each crossing is then run by ``signoff sim build/crossings.toml BENCHES
--corner CROSSING -j 2``, two crossings at a time, so that no more than four
simulations run at once. The sign-off command judges every row at that
crossing, writes its spec/table.md under build/signoff/crossings/CROSSING,
and prints the figures of every bench, load_burst among them, into
CROSSING.log beside it.
The target fails when a row is missed or a run fails, after the record has
been written. The schematic run took 4.6 minutes and the extracted run 18.2
minutes on 8 cores, of which each run used four, on commit 99914aa with
the undervoltage lockout and the restart repair.

The source of section 4 is the schematic of every block (``spice/*.spice``)
with the top cell's wire loads outside the pass array: the resistances of
the straps inside it that a capacitance-only extraction leaves out, computed
from the drawing (28 mOhm on VIN, 36 mOhm between the pass drains and the
VOUT pin, 11.3 Ohm on the replica drain track and none on the sense tap;
datasheet, section 8.2), 2 Ohm to the blocks' supply,
0.5 pF on each strap, 0.2 pF on GATE and 50 fF on RDRAIN for the runs from
the array's edge to their blocks, and 0.1 pF on IREF. On the schematic the
pass array carries no wiring capacitance of its own.

The same target then writes build/crossings_extracted.toml, which adds the
drawn pass_array (layout/pass_array.tcl, extracted by Magic with
capacitance only) as signoff/lulldolimit.toml does, and runs on it the
benches that the array bears on: dropout, replica, loop_regulation,
loop_replica and restart at every crossing, and limit and limit_pin at the crossings that gave the
lowest and the highest figure of each bounded limit row in section 4. The
extracted array has 600 transistors, each with its own mismatch draw, and
about 0.9 pF from GATE to VIN and 0.6 pF from GATE to VOUT in its wiring.

.. Everything below is written by doc/crossings_tables.py.

4 Results on the schematic
===============================================================================

The tables of this section are written by doc/crossings_tables.py from the
output of make crossings (each crossing's spec/table.md and log under
build/signoff/crossings). The source is the schematic of every block with the
top cell's estimated wire loads. Each figure is the worst value that signoff
found for the row at that crossing, in the unit given with the row's name. A
row that signoff judged missed at a crossing is marked **MISS**, and a run that
failed is marked **FAILED**.

4.1 quiescent (bias)
-------------------------------------------------------------------------------

The next table gives each row of the quiescent bench at every crossing.

===========  =================
Crossing     quiescent (uA)
===========  =================
Limit        max 150 (tt only)
ss_cold_low  137.5
ss_hot_low   132.54
ff_hot_high  116.55
sf_cold_3v7  126.38
sf_cold_5v5  135.02
sf_hot_3v7   122.54
sf_hot_5v5   129.8
fs_cold_3v7  128.48
fs_cold_5v5  133.7
fs_hot_3v7   123.95
fs_hot_5v5   128.92
===========  =================

Row quiescent binds at tt only, so it is printed here and gates nothing.

4.2 loop_regulation (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the loop_regulation bench at every crossing.

===========  ===================  ================  =============
Crossing     pm_regulation (deg)  pm_no_load (deg)  pm_push (deg)
===========  ===================  ================  =============
Limit        min 45               min 45            min 45
ss_cold_low  75.59                72.79             50.09
ss_hot_low   74.36                57.18             48.65
ff_hot_high  79.61                67.78             69.04
sf_cold_3v7  71.82                76.86             64.19
sf_cold_5v5  60.78                65.21             69.28
sf_hot_3v7   79.19                63.34             61.25
sf_hot_5v5   72.79                71.41             71.79
fs_cold_3v7  70.85                77.37             56.73
fs_cold_5v5  58.81                77.6              58.56
fs_hot_3v7   79.42                63.81             59.35
fs_hot_5v5   71.27                62.9              70.48
===========  ===================  ================  =============

4.3 load_burst (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the load_burst bench at every crossing.

===========  ==============
Crossing     burst_dip (mV)
===========  ==============
Limit        max 100
ss_cold_low  17.437
ss_hot_low   39.937
ff_hot_high  30.461
sf_cold_3v7  15.231
sf_cold_5v5  13.433
sf_hot_3v7   33.73
sf_hot_5v5   27.167
fs_cold_3v7  14.211
fs_cold_5v5  12.688
fs_hot_3v7   37.191
fs_hot_5v5   26.386
===========  ==============

4.4 dropout (pass_array)
-------------------------------------------------------------------------------

The next table gives each row of the dropout bench at every crossing.

===========  =====================  =================
Crossing     dropout (mV)           rdrain_error (mV)
===========  =====================  =================
Limit        max 300 (ss_hot only)  -20 to 20
ss_cold_low  87.403                 0.4242
ss_hot_low   137.91                 1.0584
ff_hot_high  128.57                 1.0285
sf_cold_3v7  88.104                 0.38207
sf_cold_5v5  88.104                 0.38207
sf_hot_3v7   138.47                 1.0268
sf_hot_5v5   138.47                 1.0268
fs_cold_3v7  80.39                  0.43623
fs_cold_5v5  80.39                  0.43623
fs_hot_3v7   128.14                 1.0615
fs_hot_5v5   128.14                 1.0615
===========  =====================  =================

Row dropout binds at ss_hot only, so it is printed here and gates nothing.

4.5 pin (limit_buffer)
-------------------------------------------------------------------------------

The next table gives each row of the pin bench at every crossing.

===========  ==============
Crossing     pin_error (mV)
===========  ==============
Limit        -15 to 15
ss_cold_low  0.29703
ss_hot_low   1.1679
ff_hot_high  1.4261
sf_cold_3v7  0.36395
sf_cold_5v5  3.1421
sf_hot_3v7   1.2635
sf_hot_5v5   4.7311
fs_cold_3v7  0.43405
fs_cold_5v5  3.6381
fs_hot_3v7   1.336
fs_hot_5v5   5.3456
===========  ==============

4.6 loop_buffer (limit_buffer)
-------------------------------------------------------------------------------

The next table gives each row of the loop_buffer bench at every crossing.

===========  ===============
Crossing     pm_buffer (deg)
===========  ===============
Limit        min 45
ss_cold_low  61.99
ss_hot_low   61.09
ff_hot_high  64.55
sf_cold_3v7  62.04
sf_cold_5v5  61.5
sf_hot_3v7   61.95
sf_hot_5v5   61.61
fs_cold_3v7  65.14
fs_cold_5v5  64.53
fs_hot_3v7   63.9
fs_hot_5v5   63.48
===========  ===============

4.7 replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the replica bench at every crossing.

===========  ==================
Crossing     matching_floor (V)
===========  ==================
Limit        max 1
ss_cold_low  0.95811
ss_hot_low   0.76477
ff_hot_high  0.63656
sf_cold_3v7  0.86477
sf_cold_5v5  0.84811
sf_hot_3v7   0.63652
sf_hot_5v5   0.63658
fs_cold_3v7  0.98811
fs_cold_5v5  0.96479
fs_hot_3v7   0.79477
fs_hot_5v5   0.75478
===========  ==================

4.8 loop_limit (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_limit bench at every crossing.

===========  ==============  ========================
Crossing     pm_limit (deg)  pm_limit_short_20u (deg)
===========  ==============  ========================
Limit        min 45          min 45
ss_cold_low  79.33           80.72
ss_hot_low   75.14           79.73
ff_hot_high  78.57           83.66
sf_cold_3v7  80.06           82.43
sf_cold_5v5  81.92           82.23
sf_hot_3v7   75.01           80.18
sf_hot_5v5   77.4            78.98
fs_cold_3v7  83.67           84.91
fs_cold_5v5  84.28           84.5
fs_hot_3v7   77.93           82.51
fs_hot_5v5   80.34           81.11
===========  ==============  ========================

4.9 loop_replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_replica bench at every crossing.

===========  ================  ========================
Crossing     pm_replica (deg)  pm_replica_no_load (deg)
===========  ================  ========================
Limit        min 45            min 45
ss_cold_low  92.25             94.48
ss_hot_low   84.54             85.59
ff_hot_high  90.88             94.35
sf_cold_3v7  96.09             101.08
sf_cold_5v5  97.32             104.18
sf_hot_3v7   86.77             89.88
sf_hot_5v5   87.13             91.98
fs_cold_3v7  97.96             101.27
fs_cold_5v5  99.32             104.32
fs_hot_3v7   88.38             89.99
fs_hot_5v5   88.82             92.14
===========  ================  ========================

4.10 limit (the whole limit path)
-------------------------------------------------------------------------------

The next table gives each row of the limit bench at every crossing.

===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Crossing     isc_10u (mA)    isc_20u (mA)    isc_open (mA)  isc_10u_tight (mA)  isc_20u_tight (mA)  isc_15u_spread  isc_linearity (%)
===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Limit        28.05 to 37.95  53.55 to 72.45  1.5 to 8       30.36 to 35.64      57.96 to 68.04      none            none
ss_cold_low  33.794          63.975          3.6207         33.794              63.975              48.876          0.013125
ss_hot_low   33.396          63.424          3.4293         33.396              63.424              48.396          0.027749
ff_hot_high  33.192          63.145          3.2773         33.192              63.145              48.158          0.018716
sf_cold_3v7  33.438          63.52           3.3502         33.438              63.52               48.473          0.015415
sf_cold_5v5  33.907          64.02           3.4627         33.907              64.02               48.984          0.15026
sf_hot_3v7   33.14           63.041          3.2669         33.14               63.041              48.081          0.015053
sf_hot_5v5   33.399          63.185          3.3307         33.399              63.185              48.308          0.13117
fs_cold_3v7  33.846          64.074          3.627          33.846              64.074              48.951          0.014488
fs_cold_5v5  34.319          64.551          3.7513         34.319              64.551              49.454          0.15169
fs_hot_3v7   33.44           63.518          3.4343         33.44               63.518              48.464          0.031978
fs_hot_5v5   33.699          63.615          3.506          33.699              63.615              48.672          0.1283
===========  ==============  ==============  =============  ==================  ==================  ==============  =================

Row isc_10u_tight is a stretch row and gates nothing. Row isc_20u_tight is a
stretch row and gates nothing. Row isc_15u_spread limits the sigma/mean over
100 mismatch samples, so one run per crossing prints the figure with no bound.
Row isc_linearity is a stretch row and gates nothing.

4.11 limit_pin (the whole limit path, pin shorted)
-------------------------------------------------------------------------------

The next table gives each row of the limit_pin bench at every crossing.

===========  ==================
Crossing     isc_pin_short (mA)
===========  ==================
Limit        80 to 110
ss_cold_low  92.29
ss_hot_low   92.072
ff_hot_high  92.031
sf_cold_3v7  91.89
sf_cold_5v5  97.586
sf_hot_3v7   91.746
sf_hot_5v5   95.662
fs_cold_3v7  92.663
fs_cold_5v5  98.894
fs_hot_3v7   92.315
fs_hot_5v5   96.656
===========  ==================

4.12 short_start (the whole limit path at start-up)
-------------------------------------------------------------------------------

The next table gives each row of the short_start bench at every crossing.

===========  ==================  =======================
Crossing     startup_short (mA)  startup_short_open (mA)
===========  ==================  =======================
Limit        max 80              max 8
ss_cold_low  64.932              4.5913
ss_hot_low   63.983              3.7595
ff_hot_high  63.657              3.5945
sf_cold_3v7  64.511              4.4699
sf_cold_5v5  65.081              4.5527
sf_hot_3v7   63.551              3.6494
sf_hot_5v5   63.635              3.7437
fs_cold_3v7  65.41               4.4401
fs_cold_5v5  65.269              4.5492
fs_hot_3v7   64.084              3.6991
fs_hot_5v5   64.067              3.8575
===========  ==================  =======================

4.13 uvlo (uvlo)
-------------------------------------------------------------------------------

The next table gives each row of the uvlo bench at every crossing.

===========  =============  =============  ===================
Crossing     uvlo_rise (V)  uvlo_fall (V)  uvlo_hysteresis (V)
===========  =============  =============  ===================
Limit        2.9 to 3.6     2.45 to 3.15   min 0.45
ss_cold_low  3.2955         2.7599         0.53559
ss_hot_low   3.2855         2.7579         0.52761
ff_hot_high  3.2894         2.7569         0.53253
sf_cold_3v7  3.2955         2.7599         0.53563
sf_cold_5v5  3.2955         2.7599         0.53563
sf_hot_3v7   3.2874         2.7579         0.5295
sf_hot_5v5   3.2874         2.7579         0.5295
fs_cold_3v7  3.2956         2.7599         0.53563
fs_cold_5v5  3.2956         2.7599         0.53563
fs_hot_3v7   3.2875         2.7579         0.5296
fs_hot_5v5   3.2875         2.7579         0.5296
===========  =============  =============  ===================

4.14 restart (uvlo and limit_sense, release with the output charged)
-------------------------------------------------------------------------------

The next table gives each row of the restart bench at every crossing.

===========  =================
Crossing     restart_peak (mA)
===========  =================
Limit        max 80
ss_cold_low  60.121
ss_hot_low   46.141
ff_hot_high  42.766
sf_cold_3v7  59.141
sf_cold_5v5  63.674
sf_hot_3v7   45.598
sf_hot_5v5   57.579
fs_cold_3v7  55.493
fs_cold_5v5  63.647
fs_hot_3v7   43.263
fs_hot_5v5   54.31
===========  =================

4.15 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over the crossings at which it was
run and the crossings at which signoff judged it missed.

========================  ===============  =====================  ========  ========  =========
Row                       Bench            Limit                  Least     Greatest  Missed at
========================  ===============  =====================  ========  ========  =========
quiescent (uA)            quiescent        max 150 (tt only)      116.55    137.5     none
pm_regulation (deg)       loop_regulation  min 45                 58.81     86.33     none
pm_no_load (deg)          loop_regulation  min 45                 57.18     77.6      none
pm_push (deg)             loop_regulation  min 45                 48.65     84.53     none
burst_dip (mV)            load_burst       max 100                12.447    39.937    none
dropout (mV)              dropout          max 300 (ss_hot only)  80.39     138.47    none
rdrain_error (mV)         dropout          -20 to 20              0.38207   1.0615    none
pin_error (mV)            pin              -15 to 15              0.085881  5.3456    none
pm_buffer (deg)           loop_buffer      min 45                 61.09     86.56     none
matching_floor (V)        replica          max 1                  0.63652   0.98811   none
pm_limit (deg)            loop_limit       min 45                 75.01     93.27     none
pm_limit_short_20u (deg)  loop_limit       min 45                 78.98     84.91     none
pm_replica (deg)          loop_replica     min 45                 84.54     121.56    none
pm_replica_no_load (deg)  loop_replica     min 45                 85.59     104.32    none
isc_10u (mA)              limit            28.05 to 37.95         33.14     34.319    none
isc_20u (mA)              limit            53.55 to 72.45         63.041    64.551    none
isc_open (mA)             limit            1.5 to 8               3.2669    3.7513    none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.14     34.319    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.041    64.551    none
isc_15u_spread            limit            none                   48.081    49.454    none
isc_linearity (%)         limit            none                   0.013125  0.15169   none
isc_pin_short (mA)        limit_pin        80 to 110              91.746    98.894    none
startup_short (mA)        short_start      max 80                 3.5719    65.41     none
startup_short_open (mA)   short_start      max 8                  3.5719    4.5913    none
uvlo_rise (V)             uvlo             2.9 to 3.6             3.2855    3.2956    none
uvlo_fall (V)             uvlo             2.45 to 3.15           2.7569    2.7599    none
uvlo_hysteresis (V)       uvlo             min 0.45               0.52761   0.53563   none
restart_peak (mA)         restart          max 80                 42.766    63.674    none
========================  ===============  =====================  ========  ========  =========

No row was judged missed at any crossing.

Every bench ran at each crossing that it was planned for.

5 Results on the extracted array
===============================================================================

The tables of this section are written by doc/crossings_tables.py from the
output of make crossings (each crossing's spec/table.md and log under
build/signoff/crossings_extracted). The source is the extracted pass array
(Magic, capacitance only) with the schematic of every other block and the top
cell's estimated wire loads outside the array. Each figure is the worst value
that signoff found for the row at that crossing, in the unit given with the
row's name. A row that signoff judged missed at a crossing is marked **MISS**,
and a run that failed is marked **FAILED**.

5.1 dropout (pass_array)
-------------------------------------------------------------------------------

The next table gives each row of the dropout bench at every crossing.

===========  =====================  =================
Crossing     dropout (mV)           rdrain_error (mV)
===========  =====================  =================
Limit        max 300 (ss_hot only)  -20 to 20
ss_cold_low  87.403                 0.4242
ss_hot_low   137.91                 1.0584
ff_hot_high  128.57                 1.0285
sf_cold_3v7  88.104                 0.38207
sf_cold_5v5  88.104                 0.38207
sf_hot_3v7   138.47                 1.0268
sf_hot_5v5   138.47                 1.0268
fs_cold_3v7  80.39                  0.43623
fs_cold_5v5  80.39                  0.43623
fs_hot_3v7   128.14                 1.0615
fs_hot_5v5   128.14                 1.0615
===========  =====================  =================

Row dropout binds at ss_hot only, so it is printed here and gates nothing.

5.2 replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the replica bench at every crossing.

===========  ==================
Crossing     matching_floor (V)
===========  ==================
Limit        max 1
ss_cold_low  0.95811
ss_hot_low   0.76477
ff_hot_high  0.63656
sf_cold_3v7  0.86477
sf_cold_5v5  0.84811
sf_hot_3v7   0.63652
sf_hot_5v5   0.63658
fs_cold_3v7  0.98811
fs_cold_5v5  0.96479
fs_hot_3v7   0.79477
fs_hot_5v5   0.75478
===========  ==================

5.3 loop_regulation (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the loop_regulation bench at every crossing.

===========  ===================  ================  =============
Crossing     pm_regulation (deg)  pm_no_load (deg)  pm_push (deg)
===========  ===================  ================  =============
Limit        min 45               min 45            min 45
ss_cold_low  73.41                72.74             50.03
ss_hot_low   74.29                57.15             48.63
ff_hot_high  77.94                67.75             68.87
sf_cold_3v7  69.08                76.82             63.99
sf_cold_5v5  57.02                64.97             68.97
sf_hot_3v7   79.12                63.31             61.23
sf_hot_5v5   70.29                71.31             71.63
fs_cold_3v7  67.94                77.32             56.68
fs_cold_5v5  55.01                77.55             58.37
fs_hot_3v7   79.35                63.78             59.33
fs_hot_5v5   68.66                62.86             70.4
===========  ===================  ================  =============

5.4 loop_replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_replica bench at every crossing.

===========  ================  ========================
Crossing     pm_replica (deg)  pm_replica_no_load (deg)
===========  ================  ========================
Limit        min 45            min 45
ss_cold_low  91.81             94.11
ss_hot_low   84.13             85.23
ff_hot_high  90.49             94.06
sf_cold_3v7  95.6              100.73
sf_cold_5v5  96.8              103.84
sf_hot_3v7   86.34             89.55
sf_hot_5v5   86.68             91.66
fs_cold_3v7  97.55             100.93
fs_cold_5v5  98.88             103.98
fs_hot_3v7   88.01             89.67
fs_hot_5v5   88.42             91.83
===========  ================  ========================

5.5 restart (uvlo and limit_sense, release with the output charged)
-------------------------------------------------------------------------------

The next table gives each row of the restart bench at every crossing.

===========  =================
Crossing     restart_peak (mA)
===========  =================
Limit        max 80
ss_cold_low  60.285
ss_hot_low   46.158
ff_hot_high  42.786
sf_cold_3v7  59.304
sf_cold_5v5  63.669
sf_hot_3v7   45.606
sf_hot_5v5   57.575
fs_cold_3v7  55.627
fs_cold_5v5  63.655
fs_hot_3v7   43.292
fs_hot_5v5   54.334
===========  =================

5.6 limit (the whole limit path)
-------------------------------------------------------------------------------

The limit bench was run at sf_hot_3v7, fs_cold_5v5 only.

The next table gives each row of the limit bench at those crossings.

===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Crossing     isc_10u (mA)    isc_20u (mA)    isc_open (mA)  isc_10u_tight (mA)  isc_20u_tight (mA)  isc_15u_spread  isc_linearity (%)
===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Limit        28.05 to 37.95  53.55 to 72.45  1.5 to 8       30.36 to 35.64      57.96 to 68.04      none            none
sf_hot_3v7   33.14           63.041          3.2669         33.14               63.041              48.081          0.015053
fs_cold_5v5  34.319          64.551          3.7513         34.319              64.551              49.454          0.15169
===========  ==============  ==============  =============  ==================  ==================  ==============  =================

Row isc_10u_tight is a stretch row and gates nothing. Row isc_20u_tight is a
stretch row and gates nothing. Row isc_15u_spread limits the sigma/mean over
100 mismatch samples, so one run per crossing prints the figure with no bound.
Row isc_linearity is a stretch row and gates nothing.

5.7 limit_pin (the whole limit path, pin shorted)
-------------------------------------------------------------------------------

The limit_pin bench was run at sf_hot_3v7, fs_cold_5v5 only.

The next table gives each row of the limit_pin bench at those crossings.

===========  ==================
Crossing     isc_pin_short (mA)
===========  ==================
Limit        80 to 110
sf_hot_3v7   91.746
fs_cold_5v5  98.894
===========  ==================

5.8 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over the crossings at which it was
run and the crossings at which signoff judged it missed.

========================  ===============  =====================  ========  ========  =========
Row                       Bench            Limit                  Least     Greatest  Missed at
========================  ===============  =====================  ========  ========  =========
dropout (mV)              dropout          max 300 (ss_hot only)  80.39     138.47    none
rdrain_error (mV)         dropout          -20 to 20              0.38207   1.0615    none
matching_floor (V)        replica          max 1                  0.63652   0.98811   none
pm_regulation (deg)       loop_regulation  min 45                 55.01     85.84     none
pm_no_load (deg)          loop_regulation  min 45                 57.15     77.55     none
pm_push (deg)             loop_regulation  min 45                 48.63     84.33     none
pm_replica (deg)          loop_replica     min 45                 84.13     121.51    none
pm_replica_no_load (deg)  loop_replica     min 45                 85.23     103.98    none
restart_peak (mA)         restart          max 80                 42.786    63.669    none
isc_10u (mA)              limit            28.05 to 37.95         33.14     34.319    none
isc_20u (mA)              limit            53.55 to 72.45         63.041    64.551    none
isc_open (mA)             limit            1.5 to 8               3.2669    3.7513    none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.14     34.319    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.041    64.551    none
isc_15u_spread            limit            none                   48.081    49.454    none
isc_linearity (%)         limit            none                   0.015053  0.15169   none
isc_pin_short (mA)        limit_pin        80 to 110              91.746    98.894    none
========================  ===============  =====================  ========  ========  =========

No row was judged missed at any crossing.

Every bench ran at each crossing that it was planned for.
