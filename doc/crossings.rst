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
these crossings, outside CI. The record below is on the schematic and is
remade on the final circuit.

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
through the limit bench. The benches are the sign-off decks under benches/,
unchanged. The next table gives the benches and the blocks that they cover.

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
been written. A whole run took about 3 minutes on 8 cores shared with other
work.

The source is the schematic of every block (``spice/*.spice``) with the top
cell's estimated wire loads: 0.15 Ohm straps to the pass array's source and
drain, 2 Ohm to the blocks' supply, 2 pF on each strap, 2 pF on GATE for the
drawn array's gate tree and 0.1 pF on RDRAIN and IREF. No layout is extracted yet.

.. Everything below is written by doc/crossings_tables.py.

4 Results
===============================================================================

The tables of this section are written by doc/crossings_tables.py from the
output of make crossings (each crossing's spec/table.md and log under
build/signoff/crossings). Each figure is the worst value that signoff found for
the row at that crossing, in the unit given with the row's name. A row that
signoff judged missed at a crossing is marked **MISS**, and a run that failed
is marked **FAILED**.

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
ss_cold_low  73.71                72.73             50
ss_hot_low   74.28                57.15             48.63
ff_hot_high  77.78                67.75             68.83
sf_cold_3v7  69.71                76.8              63.92
sf_cold_5v5  57.88                64.89             68.88
sf_hot_3v7   79.11                63.31             61.22
sf_hot_5v5   70.19                71.28             71.59
fs_cold_3v7  68.62                77.31             56.83
fs_cold_5v5  55.87                77.53             58.32
fs_hot_3v7   79.34                63.78             59.32
fs_hot_5v5   68.59                62.85             70.38
===========  ===================  ================  =============

4.3 load_burst (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the load_burst bench at every crossing.

===========  ==============
Crossing     burst_dip (mV)
===========  ==============
Limit        max 100
ss_cold_low  17.654
ss_hot_low   40.124
ff_hot_high  30.676
sf_cold_3v7  15.495
sf_cold_5v5  13.787
sf_hot_3v7   34.13
sf_hot_5v5   27.479
fs_cold_3v7  14.41
fs_cold_5v5  13.02
fs_hot_3v7   36.597
fs_hot_5v5   26.773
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
ss_cold_low  0.95001
ss_hot_low   0.7562
ff_hot_high  0.68819
sf_cold_3v7  0.8548
sf_cold_5v5  0.84121
sf_hot_3v7   0.65759
sf_hot_5v5   0.627
fs_cold_3v7  0.98061
fs_cold_5v5  0.96022
fs_hot_3v7   0.7868
fs_hot_5v5   0.74941
===========  ==================

4.8 loop_limit (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_limit bench at every crossing.

===========  ==============  ========================
Crossing     pm_limit (deg)  pm_limit_short_20u (deg)
===========  ==============  ========================
Limit        min 45          min 45
ss_cold_low  78.58           80.03
ss_hot_low   74.62           79.27
ff_hot_high  78.01           83.16
sf_cold_3v7  79.1            81.56
sf_cold_5v5  80.93           81.3
sf_hot_3v7   74.43           79.67
sf_hot_5v5   76.79           78.42
fs_cold_3v7  82.93           84.24
fs_cold_5v5  83.65           83.77
fs_hot_3v7   77.44           82.08
fs_hot_5v5   79.82           80.63
===========  ==============  ========================

4.9 loop_replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_replica bench at every crossing.

===========  ================  ========================
Crossing     pm_replica (deg)  pm_replica_no_load (deg)
===========  ================  ========================
Limit        min 45            min 45
ss_cold_low  91.74             94.06
ss_hot_low   84.08             85.18
ff_hot_high  90.44             94.01
sf_cold_3v7  95.52             100.68
sf_cold_5v5  96.72             103.78
sf_hot_3v7   86.28             89.5
sf_hot_5v5   86.62             91.61
fs_cold_3v7  97.49             100.88
fs_cold_5v5  98.81             103.93
fs_hot_3v7   87.96             89.62
fs_hot_5v5   88.37             91.78
===========  ================  ========================

4.10 limit (the whole limit path)
-------------------------------------------------------------------------------

The next table gives each row of the limit bench at every crossing.

===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================
Crossing     isc_10u (mA)    isc_20u (mA)    isc_open (mA)  isc_10u_tight (mA)  isc_20u_tight (mA)  isc_15u_spread  isc_linearity (%)  isc_pin_short (mA)
===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================
Limit        28.05 to 37.95  53.55 to 72.45  1.5 to 8       30.36 to 35.64      57.96 to 68.04      none            none               80 to 110
ss_cold_low  33.79           63.962          3.6206         33.79               63.962              48.868          0.014156           92.264
ss_hot_low   33.392          63.41           3.4294         33.392              63.41               48.389          0.025523           92.044
ff_hot_high  33.188          63.131          3.2774         33.188              63.131              48.15           0.016407           92.001
sf_cold_3v7  33.434          63.507          3.3501         33.434              63.507              48.465          0.016499           91.863
sf_cold_5v5  33.893          63.979          3.4625         33.893              63.979              48.958          0.15559            97.507
sf_hot_3v7   33.136          63.028          3.2669         33.136              63.028              48.073          0.012669           91.718
sf_hot_5v5   33.388          63.157          3.3306         33.388              63.157              48.289          0.13432            95.611
fs_cold_3v7  33.842          64.061          3.627          33.842              64.061              48.943          0.015427           92.637
fs_cold_5v5  34.304          64.508          3.751          34.304              64.508              49.427          0.15714            98.812
fs_hot_3v7   33.436          63.504          3.4344         33.436              63.504              48.456          0.029767           92.287
fs_hot_5v5   33.688          63.586          3.506          33.688              63.586              48.653          0.13153            96.603
===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================

Row isc_10u_tight is a stretch row and gates nothing. Row isc_20u_tight is a
stretch row and gates nothing. Row isc_15u_spread limits the sigma/mean over
100 mismatch samples, so one run per crossing prints the figure with no bound.
Row isc_linearity is a stretch row and gates nothing.

4.11 short_start (the whole limit path at start-up)
-------------------------------------------------------------------------------

The next table gives each row of the short_start bench at every crossing.

===========  ==================
Crossing     startup_short (mA)
===========  ==================
Limit        max 80
ss_cold_low  64.88
ss_hot_low   63.777
ff_hot_high  63.452
sf_cold_3v7  64.48
sf_cold_5v5  65.016
sf_hot_3v7   63.399
sf_hot_5v5   63.603
fs_cold_3v7  65.144
fs_cold_5v5  65.207
fs_hot_3v7   63.833
fs_hot_5v5   63.943
===========  ==================

4.12 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over all 11 crossings and the
crossings at which signoff judged it missed.

========================  ===============  =====================  ========  ========  =========
Row                       Bench            Limit                  Least     Greatest  Missed at
========================  ===============  =====================  ========  ========  =========
quiescent (uA)            quiescent        max 150 (tt only)      112.62    132.66    none
pm_regulation (deg)       loop_regulation  min 45                 55.87     85.75     none
pm_no_load (deg)          loop_regulation  min 45                 57.15     77.53     none
pm_push (deg)             loop_regulation  min 45                 48.63     84.29     none
burst_dip (mV)            load_burst       max 100                12.915    40.124    none
dropout (mV)              dropout          max 300 (ss_hot only)  87.285    145.3     none
rdrain_error (mV)         dropout          -20 to 20              0.38204   1.0614    none
pin_error (mV)            pin              -15 to 15              0.085738  5.3456    none
pm_buffer (deg)           loop_buffer      min 45                 61.09     86.56     none
matching_floor (V)        replica          max 1                  0.627     0.98061   none
pm_limit (deg)            loop_limit       min 45                 74.43     92.89     none
pm_limit_short_20u (deg)  loop_limit       min 45                 78.42     84.24     none
pm_replica (deg)          loop_replica     min 45                 84.08     121.53    none
pm_replica_no_load (deg)  loop_replica     min 45                 85.18     103.93    none
isc_10u (mA)              limit            28.05 to 37.95         33.136    34.304    none
isc_20u (mA)              limit            53.55 to 72.45         63.028    64.508    none
isc_open (mA)             limit            1.5 to 8               3.2669    3.751     none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.136    34.304    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.028    64.508    none
isc_15u_spread            limit            none                   48.073    49.427    none
isc_linearity (%)         limit            none                   0.012669  0.15714   none
isc_pin_short (mA)        limit            80 to 110              91.718    98.812    none
startup_short (mA)        short_start      max 80                 3.633     65.207    none
========================  ===============  =====================  ========  ========  =========

No row was judged missed at any crossing.

Every bench ran at every crossing.
