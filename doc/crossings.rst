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
been written. The schematic run took 2.2 minutes and the extracted run 17.5
minutes on 8 cores, of which each run used four.

The source of section 4 is the schematic of every block (``spice/*.spice``)
with the top cell's estimated wire loads outside the pass array: 0.15 Ohm
straps to its source and drain, which also stand for the straps inside it
that a capacitance-only extraction leaves out, 2 Ohm to the blocks' supply,
0.5 pF on each strap, 0.2 pF on GATE and 50 fF on RDRAIN for the runs from
the array's edge to their blocks, and 0.1 pF on IREF. On the schematic the
pass array carries no wiring capacitance of its own.

The same target then writes build/crossings_extracted.toml, which adds the
drawn pass_array (layout/pass_array.tcl, extracted by Magic with
capacitance only) as signoff/lulldolimit.toml does, and runs on it the
benches that the array bears on: dropout, replica, loop_regulation and
loop_replica at every crossing, and limit at the crossings that gave the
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
ss_cold_low  132.66
ss_hot_low   128.12
ff_hot_high  112.62
sf_cold_3v7  121.89
sf_cold_5v5  128.65
sf_hot_3v7   118.44
sf_hot_5v5   124.3
fs_cold_3v7  123.91
fs_cold_5v5  127.22
fs_hot_3v7   119.8
fs_hot_5v5   123.36
===========  =================

Row quiescent binds at tt only, so it is printed here and gates nothing.

4.2 loop_regulation (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the loop_regulation bench at every crossing.

===========  ===================  ================  =============
Crossing     pm_regulation (deg)  pm_no_load (deg)  pm_push (deg)
===========  ===================  ================  =============
Limit        min 45               min 45            min 45
ss_cold_low  76.32                72.79             50.07
ss_hot_low   74.36                57.18             48.65
ff_hot_high  79.83                67.79             69.04
sf_cold_3v7  72.95                76.86             64.16
sf_cold_5v5  62.39                65.19             69.26
sf_hot_3v7   79.19                63.34             61.25
sf_hot_5v5   73.25                71.41             71.8
fs_cold_3v7  72.05                77.37             56.88
fs_cold_5v5  60.49                77.6              58.55
fs_hot_3v7   79.43                63.81             59.35
fs_hot_5v5   71.79                62.89             70.48
===========  ===================  ================  =============

4.3 load_burst (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the load_burst bench at every crossing.

===========  ==============
Crossing     burst_dip (mV)
===========  ==============
Limit        max 100
ss_cold_low  17.679
ss_hot_low   40.025
ff_hot_high  31.036
sf_cold_3v7  15.44
sf_cold_5v5  13.347
sf_hot_3v7   34.359
sf_hot_5v5   27.333
fs_cold_3v7  14.339
fs_cold_5v5  12.765
fs_hot_3v7   38.089
fs_hot_5v5   26.724
===========  ==============

4.4 dropout (pass_array)
-------------------------------------------------------------------------------

The next table gives each row of the dropout bench at every crossing.

===========  =====================  =================
Crossing     dropout (mV)           rdrain_error (mV)
===========  =====================  =================
Limit        max 300 (ss_hot only)  -20 to 20
ss_cold_low  94.285                 0.42416
ss_hot_low   144.74                 1.0583
ff_hot_high  135.41                 1.0285
sf_cold_3v7  94.981                 0.38204
sf_cold_5v5  94.981                 0.38204
sf_hot_3v7   145.3                  1.0267
sf_hot_5v5   145.3                  1.0267
fs_cold_3v7  87.285                 0.43619
fs_cold_5v5  87.285                 0.43619
fs_hot_3v7   134.99                 1.0614
fs_hot_5v5   134.99                 1.0614
===========  =====================  =================

Row dropout binds at ss_hot only, so it is printed here and gates nothing.

4.5 pin (limit_buffer)
-------------------------------------------------------------------------------

The next table gives each row of the pin bench at every crossing.

===========  ==============
Crossing     pin_error (mV)
===========  ==============
Limit        -15 to 15
ss_cold_low  0.29704
ss_hot_low   1.1679
ff_hot_high  1.4261
sf_cold_3v7  0.36397
sf_cold_5v5  3.1421
sf_hot_3v7   1.2635
sf_hot_5v5   4.7311
fs_cold_3v7  0.43406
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
ss_cold_low  0.95144
ss_hot_low   0.7581
ff_hot_high  0.63656
sf_cold_3v7  0.85476
sf_cold_5v5  0.84144
sf_hot_3v7   0.63652
sf_hot_5v5   0.56657
fs_cold_3v7  0.98145
fs_cold_5v5  0.95812
fs_hot_3v7   0.7881
fs_hot_5v5   0.74811
===========  ==================

4.8 loop_limit (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_limit bench at every crossing.

===========  ==============  ========================
Crossing     pm_limit (deg)  pm_limit_short_20u (deg)
===========  ==============  ========================
Limit        min 45          min 45
ss_cold_low  79.5            80.88
ss_hot_low   75.27           79.86
ff_hot_high  78.65           83.74
sf_cold_3v7  80.19           82.53
sf_cold_5v5  82.07           82.3
sf_hot_3v7   75.12           80.3
sf_hot_5v5   77.53           79.09
fs_cold_3v7  83.78           85.01
fs_cold_5v5  84.34           84.57
fs_hot_3v7   78.03           82.62
fs_hot_5v5   80.46           81.21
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
ff_hot_high  90.87             94.35
sf_cold_3v7  96.08             101.08
sf_cold_5v5  97.31             104.18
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
ss_cold_low  33.783          63.961          3.6206         33.783              63.961              48.864          0.017078
ss_hot_low   33.395          63.413          3.4294         33.395              63.413              48.389          0.026145
ff_hot_high  33.179          63.124          3.2774         33.179              63.124              48.151          0.025366
sf_cold_3v7  33.444          63.505          3.3501         33.444              63.505              48.476          0.016962
sf_cold_5v5  33.88           63.977          3.4625         33.88               63.977              48.951          0.15136
sf_hot_3v7   33.134          63.031          3.2669         33.134              63.031              48.079          0.013671
sf_hot_5v5   33.392          63.154          3.3307         33.392              63.154              48.283          0.14056
fs_cold_3v7  33.848          64.057          3.627          33.848              64.057              48.938          0.030142
fs_cold_5v5  34.312          64.505          3.751          34.312              64.505              49.428          0.15424
fs_hot_3v7   33.44           63.507          3.4344         33.44               63.507              48.456          0.030013
fs_hot_5v5   33.689          63.581          3.506          33.689              63.581              48.653          0.1356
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
ss_cold_low  92.264
ss_hot_low   92.044
ff_hot_high  92.001
sf_cold_3v7  91.863
sf_cold_5v5  97.507
sf_hot_3v7   91.717
sf_hot_5v5   95.611
fs_cold_3v7  92.637
fs_cold_5v5  98.812
fs_hot_3v7   92.287
fs_hot_5v5   96.603
===========  ==================

4.12 short_start (the whole limit path at start-up)
-------------------------------------------------------------------------------

The next table gives each row of the short_start bench at every crossing.

===========  ==================
Crossing     startup_short (mA)
===========  ==================
Limit        max 80
ss_cold_low  64.864
ss_hot_low   63.77
ff_hot_high  63.452
sf_cold_3v7  64.465
sf_cold_5v5  65.012
sf_hot_3v7   63.392
sf_hot_5v5   63.596
fs_cold_3v7  65.134
fs_cold_5v5  65.195
fs_hot_3v7   63.828
fs_hot_5v5   63.937
===========  ==================

4.13 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over the crossings at which it was
run and the crossings at which signoff judged it missed.

========================  ===============  =====================  ========  ========  =========
Row                       Bench            Limit                  Least     Greatest  Missed at
========================  ===============  =====================  ========  ========  =========
quiescent (uA)            quiescent        max 150 (tt only)      112.62    132.66    none
pm_regulation (deg)       loop_regulation  min 45                 60.49     86.34     none
pm_no_load (deg)          loop_regulation  min 45                 57.18     77.6      none
pm_push (deg)             loop_regulation  min 45                 48.65     84.53     none
burst_dip (mV)            load_burst       max 100                12.678    40.025    none
dropout (mV)              dropout          max 300 (ss_hot only)  87.285    145.3     none
rdrain_error (mV)         dropout          -20 to 20              0.38204   1.0614    none
pin_error (mV)            pin              -15 to 15              0.085894  5.3456    none
pm_buffer (deg)           loop_buffer      min 45                 61.09     86.56     none
matching_floor (V)        replica          max 1                  0.56657   0.98145   none
pm_limit (deg)            loop_limit       min 45                 75.12     93.23     none
pm_limit_short_20u (deg)  loop_limit       min 45                 79.09     85.01     none
pm_replica (deg)          loop_replica     min 45                 84.54     121.57    none
pm_replica_no_load (deg)  loop_replica     min 45                 85.59     104.32    none
isc_10u (mA)              limit            28.05 to 37.95         33.134    34.312    none
isc_20u (mA)              limit            53.55 to 72.45         63.031    64.505    none
isc_open (mA)             limit            1.5 to 8               3.2669    3.751     none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.134    34.312    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.031    64.505    none
isc_15u_spread            limit            none                   48.079    49.428    none
isc_linearity (%)         limit            none                   0.013671  0.15424   none
isc_pin_short (mA)        limit_pin        80 to 110              91.717    98.812    none
startup_short (mA)        short_start      max 80                 3.6297    65.195    none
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
ss_cold_low  94.285                 0.42416
ss_hot_low   144.74                 1.0583
ff_hot_high  135.41                 1.0285
sf_cold_3v7  94.981                 0.38204
sf_cold_5v5  94.981                 0.38204
sf_hot_3v7   145.3                  1.0267
sf_hot_5v5   145.3                  1.0267
fs_cold_3v7  87.285                 0.43619
fs_cold_5v5  87.285                 0.43619
fs_hot_3v7   134.99                 1.0614
fs_hot_5v5   134.99                 1.0614
===========  =====================  =================

Row dropout binds at ss_hot only, so it is printed here and gates nothing.

5.2 replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the replica bench at every crossing.

===========  ==================
Crossing     matching_floor (V)
===========  ==================
Limit        max 1
ss_cold_low  0.95144
ss_hot_low   0.7581
ff_hot_high  0.63656
sf_cold_3v7  0.85476
sf_cold_5v5  0.84144
sf_hot_3v7   0.63652
sf_hot_5v5   0.56657
fs_cold_3v7  0.98145
fs_cold_5v5  0.95812
fs_hot_3v7   0.7881
fs_hot_5v5   0.74811
===========  ==================

5.3 loop_regulation (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the loop_regulation bench at every crossing.

===========  ===================  ================  =============
Crossing     pm_regulation (deg)  pm_no_load (deg)  pm_push (deg)
===========  ===================  ================  =============
Limit        min 45               min 45            min 45
ss_cold_low  74.23                72.74             50.01
ss_hot_low   74.3                 57.15             48.63
ff_hot_high  78.19                67.76             68.87
sf_cold_3v7  70.36                76.82             63.97
sf_cold_5v5  58.75                64.95             68.96
sf_hot_3v7   79.12                63.32             61.23
sf_hot_5v5   70.8                 71.31             71.63
fs_cold_3v7  69.3                 77.32             56.84
fs_cold_5v5  56.77                77.55             58.36
fs_hot_3v7   79.35                63.78             59.33
fs_hot_5v5   69.23                62.86             70.4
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
sf_cold_3v7  95.59             100.73
sf_cold_5v5  96.8              103.84
sf_hot_3v7   86.34             89.55
sf_hot_5v5   86.68             91.66
fs_cold_3v7  97.54             100.93
fs_cold_5v5  98.88             103.98
fs_hot_3v7   88.01             89.67
fs_hot_5v5   88.42             91.83
===========  ================  ========================

5.5 limit (the whole limit path)
-------------------------------------------------------------------------------

The limit bench was run at sf_hot_3v7, fs_cold_5v5 only.

The next table gives each row of the limit bench at those crossings.

===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Crossing     isc_10u (mA)    isc_20u (mA)    isc_open (mA)  isc_10u_tight (mA)  isc_20u_tight (mA)  isc_15u_spread  isc_linearity (%)
===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Limit        28.05 to 37.95  53.55 to 72.45  1.5 to 8       30.36 to 35.64      57.96 to 68.04      none            none
sf_hot_3v7   33.134          63.031          3.2669         33.134              63.031              48.077          0.012837
fs_cold_5v5  34.314          64.509          3.751          34.314              64.509              49.432          0.15214
===========  ==============  ==============  =============  ==================  ==================  ==============  =================

Row isc_10u_tight is a stretch row and gates nothing. Row isc_20u_tight is a
stretch row and gates nothing. Row isc_15u_spread limits the sigma/mean over
100 mismatch samples, so one run per crossing prints the figure with no bound.
Row isc_linearity is a stretch row and gates nothing.

5.6 limit_pin (the whole limit path, pin shorted)
-------------------------------------------------------------------------------

The limit_pin bench was run at sf_hot_3v7, fs_cold_5v5 only.

The next table gives each row of the limit_pin bench at those crossings.

===========  ==================
Crossing     isc_pin_short (mA)
===========  ==================
Limit        80 to 110
sf_hot_3v7   91.717
fs_cold_5v5  98.812
===========  ==================

5.7 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over the crossings at which it was
run and the crossings at which signoff judged it missed.

========================  ===============  =====================  ========  ========  =========
Row                       Bench            Limit                  Least     Greatest  Missed at
========================  ===============  =====================  ========  ========  =========
dropout (mV)              dropout          max 300 (ss_hot only)  87.285    145.3     none
rdrain_error (mV)         dropout          -20 to 20              0.38204   1.0614    none
matching_floor (V)        replica          max 1                  0.56657   0.98145   none
pm_regulation (deg)       loop_regulation  min 45                 56.77     85.86     none
pm_no_load (deg)          loop_regulation  min 45                 57.15     77.55     none
pm_push (deg)             loop_regulation  min 45                 48.63     84.33     none
pm_replica (deg)          loop_replica     min 45                 84.13     121.52    none
pm_replica_no_load (deg)  loop_replica     min 45                 85.23     103.98    none
isc_10u (mA)              limit            28.05 to 37.95         33.134    34.314    none
isc_20u (mA)              limit            53.55 to 72.45         63.031    64.509    none
isc_open (mA)             limit            1.5 to 8               3.2669    3.751     none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.134    34.314    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.031    64.509    none
isc_15u_spread            limit            none                   48.077    49.432    none
isc_linearity (%)         limit            none                   0.012837  0.15214   none
isc_pin_short (mA)        limit_pin        80 to 110              91.717    98.812    none
========================  ===============  =====================  ========  ========  =========

No row was judged missed at any crossing.

Every bench ran at each crossing that it was planned for.
