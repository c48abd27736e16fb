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
none of the four sign-off corners holds. Three kinds are run:

1. Slow transistors at -40 C with low passives. Slow devices are weakest cold,
   and low resistors and capacitors move the loop poles and the divider
   current the other way from ss_cold.
2. Fast transistors at 125 C and 3.7 V with high passives. This is fast and
   hot at the lowest supply, against ff_cold at 5.5 V with low passives.
3. The skewed corners sf and fs, where NMOS and PMOS move apart. The mirrors,
   the REXT follower, the comparator trip point and the matching loop each
   pair one device type against the other. Both are run at each end of the
   temperature and supply ranges, with typical passives.

The next table lists the ten crossings. Every crossing also sets VREF to
1.25 V and IBIAS to 1 uA, as the sign-off corners do.

=============  =======  ======  =======  ========
Crossing       Process  Temp    VIN      Passives
=============  =======  ======  =======  ========
ss_cold_low    ss       -40 C   3.7 V    low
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
===============  ====================

3 Method
===============================================================================

The figures were made by the following command from the project's root.

::

    make crossings

scripts/crossings.py writes the configuration build/crossings.toml from
signoff/lulldolimit.toml and the locked signoff/lulldolimit.limits.toml it
includes, so no row or limit is typed twice. The configuration holds the ten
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
been written. A whole run took 6 to 8 minutes on 8 cores shared with other
work.

The source is the schematic of every block (``spice/*.spice``) with the top
cell's estimated wire loads: 0.15 Ohm straps to the pass array's source and
drain, 2 Ohm to the blocks' supply, 2 pF on each strap, 1 pF on GATE and
0.1 pF on RDRAIN and IREF. No layout is extracted yet.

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
ss_cold_low  134.66
ss_hot_low   129.85
ff_hot_high  114.42
sf_cold_3v7  123.56
sf_cold_5v5  127.1
sf_hot_3v7   119.96
sf_hot_5v5   123.43
fs_cold_3v7  126.22
fs_cold_5v5  130.39
fs_hot_3v7   121.78
fs_hot_5v5   125.91
===========  =================

Row quiescent binds at tt only, so it is printed here and gates nothing.

4.2 loop_regulation (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the loop_regulation bench at every crossing.

===========  ===================  ================  =============
Crossing     pm_regulation (deg)  pm_no_load (deg)  pm_sink (deg)
===========  ===================  ================  =============
Limit        min 45               min 45            min 45
ss_cold_low  66.02                76.84             76.25
ss_hot_low   77.16                63.36             69.29
ff_hot_high  70.71                73.64             79.78
sf_cold_3v7  61.45                80.04             80.15
sf_cold_5v5  50.32                80.17             80.59
sf_hot_3v7   74.59                69.01             74.52
sf_hot_5v5   62.14                69.26             75.44
fs_cold_3v7  60.21                80.42             81.14
fs_cold_5v5  48.98                80.57             80.32
fs_hot_3v7   74.07                69.41             76.14
fs_hot_5v5   60.54                69.75             76.76
===========  ===================  ================  =============

4.3 load_burst (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the load_burst bench at every crossing.

===========  ==============
Crossing     burst_dip (mV)
===========  ==============
Limit        max 100
ss_cold_low  24.972
ss_hot_low   59.022
ff_hot_high  39.714
sf_cold_3v7  17.756
sf_cold_5v5  14.308
sf_hot_3v7   53.07
sf_hot_5v5   44.433
fs_cold_3v7  15.342
fs_cold_5v5  12.791
fs_hot_3v7   44.931
fs_hot_5v5   39.193
===========  ==============

4.4 dropout (pass_array)
-------------------------------------------------------------------------------

The next table gives each row of the dropout bench at every crossing.

===========  =====================  =================
Crossing     dropout (mV)           rdrain_error (mV)
===========  =====================  =================
Limit        max 300 (ss_hot only)  -20 to 20
ss_cold_low  94.285                 0.42413
ss_hot_low   144.74                 1.0583
ff_hot_high  135.41                 1.0284
sf_cold_3v7  94.981                 0.38199
sf_cold_5v5  94.981                 0.38199
sf_hot_3v7   145.3                  1.0267
sf_hot_5v5   145.3                  1.0267
fs_cold_3v7  87.285                 0.43618
fs_cold_5v5  87.285                 0.43618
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
ss_cold_low  0.29438
ss_hot_low   1.1668
ff_hot_high  1.4483
sf_cold_3v7  0.38165
sf_cold_5v5  3.2122
sf_hot_3v7   1.2923
sf_hot_5v5   4.8067
fs_cold_3v7  0.42391
fs_cold_5v5  3.5969
fs_hot_3v7   1.3263
fs_hot_5v5   5.3192
===========  ==============

4.6 loop_buffer (limit_buffer)
-------------------------------------------------------------------------------

The next table gives each row of the loop_buffer bench at every crossing.

===========  ===============
Crossing     pm_buffer (deg)
===========  ===============
Limit        min 45
ss_cold_low  61.88
ss_hot_low   61.16
ff_hot_high  65.2
sf_cold_3v7  63.24
sf_cold_5v5  62.71
sf_hot_3v7   62.87
sf_hot_5v5   62.5
fs_cold_3v7  64.62
fs_cold_5v5  64.01
fs_hot_3v7   63.73
fs_hot_5v5   63.3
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
ss_cold_low  79.33           80.69
ss_hot_low   75.11           79.69
ff_hot_high  78.42           83.52
sf_cold_3v7  79.47           81.88
sf_cold_5v5  81.23           81.56
sf_hot_3v7   74.72           79.92
sf_hot_5v5   77.05           78.65
fs_cold_3v7  83.66           84.88
fs_cold_5v5  84.16           84.39
fs_hot_3v7   77.9            82.48
fs_hot_5v5   80.29           81.04
===========  ==============  ========================

4.9 loop_replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_replica bench at every crossing.

===========  ================  ========================
Crossing     pm_replica (deg)  pm_replica_no_load (deg)
===========  ================  ========================
Limit        min 45            min 45
ss_cold_low  91.86             94.06
ss_hot_low   84.17             85.18
ff_hot_high  90.52             94.01
sf_cold_3v7  95.61             100.68
sf_cold_5v5  96.81             103.66
sf_hot_3v7   86.36             89.5
sf_hot_5v5   86.7              91.52
fs_cold_3v7  97.6              100.88
fs_cold_5v5  98.94             103.93
fs_hot_3v7   88.04             89.62
fs_hot_5v5   88.46             91.77
===========  ================  ========================

4.10 limit (the whole limit path)
-------------------------------------------------------------------------------

The next table gives each row of the limit bench at every crossing.

===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================
Crossing     isc_10u (mA)    isc_20u (mA)    isc_open (mA)  isc_10u_tight (mA)  isc_20u_tight (mA)  isc_15u_spread  isc_linearity (%)  isc_pin_short (mA)
===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================
Limit        28.05 to 37.95  53.55 to 72.45  1.5 to 8       30.36 to 35.64      57.96 to 68.04      none            none               80 to 110
ss_cold_low  33.792          63.967          3.6226         33.792              63.967              48.871          0.014011           82.282
ss_hot_low   33.396          63.417          3.433          33.396              63.417              48.393          0.026309           84.073
ff_hot_high  33.193          63.139          3.2803         33.193              63.139              48.156          0.017403           83.092
sf_cold_3v7  33.437          63.516          3.3523         33.437              63.516              48.47           0.016069           80.815
sf_cold_5v5  33.906          64.01           3.4654         33.906              64.01               48.978          0.15231            88.706
sf_hot_3v7   33.141          63.036          3.2707         33.141              63.036              48.079          0.01387            82.697
sf_hot_5v5   33.401          63.179          3.3353         33.401              63.179              48.307          0.13365            89.357
fs_cold_3v7  33.844          64.064          3.6286         33.844              64.064              48.945          0.015436           82.967
fs_cold_5v5  34.309          64.519          3.7534         34.309              64.519              49.435          0.1561             91.7
fs_hot_3v7   33.44           63.51           3.4385         33.44               63.51               48.461          0.030701           84.432
fs_hot_5v5   33.697          63.599          3.5113         33.697              63.599              48.663          0.13038            91.919
===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================

Row isc_10u_tight is a stretch row and gates nothing. Row isc_20u_tight is a
stretch row and gates nothing. Row isc_15u_spread limits the sigma/mean over
100 mismatch samples, so one run per crossing prints the figure with no bound.
Row isc_linearity is a stretch row and gates nothing.

4.11 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over all ten crossings and the
crossings at which signoff judged it missed.

========================  ===============  =====================  ========  ========  =========
Row                       Bench            Limit                  Least     Greatest  Missed at
========================  ===============  =====================  ========  ========  =========
quiescent (uA)            quiescent        max 150 (tt only)      114.42    134.66    none
pm_regulation (deg)       loop_regulation  min 45                 48.98     85.34     none
pm_no_load (deg)          loop_regulation  min 45                 63.36     80.57     none
pm_sink (deg)             loop_regulation  min 45                 69.29     81.14     none
burst_dip (mV)            load_burst       max 100                12.525    59.022    none
dropout (mV)              dropout          max 300 (ss_hot only)  87.285    145.3     none
rdrain_error (mV)         dropout          -20 to 20              0.38199   1.0614    none
pin_error (mV)            pin              -15 to 15              0.084664  5.3192    none
pm_buffer (deg)           loop_buffer      min 45                 61.16     86.66     none
matching_floor (V)        replica          max 1                  0.627     0.98061   none
pm_limit (deg)            loop_limit       min 45                 74.72     92.93     none
pm_limit_short_20u (deg)  loop_limit       min 45                 78.65     84.88     none
pm_replica (deg)          loop_replica     min 45                 84.17     121.53    none
pm_replica_no_load (deg)  loop_replica     min 45                 85.18     103.93    none
isc_10u (mA)              limit            28.05 to 37.95         33.141    34.309    none
isc_20u (mA)              limit            53.55 to 72.45         63.036    64.519    none
isc_open (mA)             limit            1.5 to 8               3.2707    3.7534    none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.141    34.309    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.036    64.519    none
isc_15u_spread            limit            none                   48.079    49.435    none
isc_linearity (%)         limit            none                   0.01387   0.1561    none
isc_pin_short (mA)        limit            80 to 110              80.815    92.093    none
========================  ===============  =====================  ========  ========  =========

No row was judged missed at any crossing.

Every bench ran at every crossing.
