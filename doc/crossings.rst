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
ss_cold_low  120.3
ff_hot_high  100.7
sf_cold_3v7  110.11
sf_cold_5v5  111.87
sf_hot_3v7   106.93
sf_hot_5v5   108.57
fs_cold_3v7  111.18
fs_cold_5v5  113.23
fs_hot_3v7   107.48
fs_hot_5v5   109.51
===========  =================

Row quiescent binds at tt only, so it is printed here and gates nothing.

4.2 loop_regulation (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the loop_regulation bench at every crossing.

===========  ===================  ================
Crossing     pm_regulation (deg)  pm_no_load (deg)
===========  ===================  ================
Limit        min 45               min 45
ss_cold_low  74.82                64.24
ff_hot_high  77.91                59.38
sf_cold_3v7  71.64                69.73
sf_cold_5v5  62.86                70.08
sf_hot_3v7   73.16                53.28
sf_hot_5v5   70.9                 53.73
fs_cold_3v7  71.02                70.46
fs_cold_5v5  61.42                70.88
fs_hot_3v7   73.56                53.84
fs_hot_5v5   69.51                54.47
===========  ===================  ================

4.3 load_burst (error_amp and divider)
-------------------------------------------------------------------------------

No row judges the load_burst bench. The next table gives the figures that it
printed at each crossing, for reference.

===========  ====================  ====================  ==========================  ==========================
Crossing     burst_dip_startup_mv  burst_dip_release_mv  idle_above_30ma_startup_mv  idle_above_30ma_release_mv
===========  ====================  ====================  ==========================  ==========================
ss_cold_low  647.75                584.6                 2.231                       2.267
ff_hot_high  1031                  967.23                11.909                      19.459
sf_cold_3v7  686.31                426.33                0.394                       2.699
sf_cold_5v5  613.15                43.11                 -2.299                      0.678
sf_hot_3v7   982.99                931.37                21.481                      24.148
sf_hot_5v5   943.96                796.74                19.451                      14.367
fs_cold_3v7  700.31                540.69                -6.315                      1.609
fs_cold_5v5  507.95                38.515                -7.995                      -0.13
fs_hot_3v7   1031                  982.2                 13.049                      22.271
fs_hot_5v5   927.57                832.32                11.228                      13.628
===========  ====================  ====================  ==========================  ==========================

4.4 dropout (pass_array)
-------------------------------------------------------------------------------

The next table gives each row of the dropout bench at every crossing.

===========  =====================  =================
Crossing     dropout (mV)           rdrain_error (mV)
===========  =====================  =================
Limit        max 300 (ss_hot only)  -20 to 20
ss_cold_low  94.288                 0.42407
ff_hot_high  135.4                  1.0281
sf_cold_3v7  94.977                 0.38195
sf_cold_5v5  94.977                 0.38195
sf_hot_3v7   145.3                  1.0264
sf_hot_5v5   145.3                  1.0264
fs_cold_3v7  87.281                 0.43612
fs_cold_5v5  87.281                 0.43612
fs_hot_3v7   134.98                 1.0611
fs_hot_5v5   134.98                 1.0611
===========  =====================  =================

Row dropout binds at ss_hot only, so it is printed here and gates nothing.

4.5 pin (limit_buffer)
-------------------------------------------------------------------------------

The next table gives each row of the pin bench at every crossing.

===========  ==============
Crossing     pin_error (mV)
===========  ==============
Limit        -15 to 15
ss_cold_low  0.29442
ff_hot_high  1.4483
sf_cold_3v7  0.38169
sf_cold_5v5  3.2123
sf_hot_3v7   1.2923
sf_hot_5v5   4.8068
fs_cold_3v7  0.42396
fs_cold_5v5  3.597
fs_hot_3v7   1.3263
fs_hot_5v5   5.3193
===========  ==============

4.6 loop_buffer (limit_buffer)
-------------------------------------------------------------------------------

The next table gives each row of the loop_buffer bench at every crossing.

===========  ===============
Crossing     pm_buffer (deg)
===========  ===============
Limit        min 45
ss_cold_low  61.88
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

===========  ==================  ==============
Crossing     matching_floor (V)  pass_draw (mV)
===========  ==================  ==============
Limit        max 1               none (tt only)
ss_cold_low  0.94311             1687.5
ff_hot_high  0.68309             1465.3
sf_cold_3v7  0.8431              1728.1
sf_cold_5v5  0.82311             1728.1
sf_hot_3v7   0.64309             1611.5
sf_hot_5v5   0.6231              1611.5
fs_cold_3v7  0.96311             1543
fs_cold_5v5  0.94312             1543
fs_hot_3v7   0.7831              1427.1
fs_hot_5v5   0.74311             1427.1
===========  ==================  ==============

Row pass_draw binds at tt only, so it is printed here and gates nothing. Row
pass_draw limits the sigma over 30 mismatch samples, so one run per crossing
prints the figure with no bound.

4.8 loop_limit (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_limit bench at every crossing.

===========  ==============  ========================
Crossing     pm_limit (deg)  pm_limit_short_20u (deg)
===========  ==============  ========================
Limit        min 45          min 45
ss_cold_low  72.81           74.95
ff_hot_high  72.61           78.52
sf_cold_3v7  71.77           75.1
sf_cold_5v5  73.2            74.52
sf_hot_3v7   68.83           74.8
sf_hot_5v5   70.67           73.12
fs_cold_3v7  77.46           79.49
fs_cold_5v5  78.68           78.68
fs_hot_3v7   72.85           78.16
fs_hot_5v5   74.76           76.25
===========  ==============  ========================

4.9 loop_replica (limit_sense)
-------------------------------------------------------------------------------

The next table gives each row of the loop_replica bench at every crossing.

===========  ================  ========================
Crossing     pm_replica (deg)  pm_replica_no_load (deg)
===========  ================  ========================
Limit        min 45            min 45
ss_cold_low  91.21             94.06
ff_hot_high  89.79             94.01
sf_cold_3v7  94.66             100.68
sf_cold_5v5  95.79             103.66
sf_hot_3v7   85.63             89.5
sf_hot_5v5   85.88             91.52
fs_cold_3v7  96.93             100.88
fs_cold_5v5  98.19             103.93
fs_hot_3v7   87.5              89.62
fs_hot_5v5   87.83             91.77
===========  ================  ========================

4.10 limit (the whole limit path)
-------------------------------------------------------------------------------

The next table gives each row of the limit bench at every crossing.

===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================
Crossing     isc_10u (mA)    isc_20u (mA)    isc_open (mA)  isc_10u_tight (mA)  isc_20u_tight (mA)  isc_15u_spread  isc_linearity (%)  isc_pin_short (mA)
===========  ==============  ==============  =============  ==================  ==================  ==============  =================  ==================
Limit        28.05 to 37.95  53.55 to 72.45  1.5 to 8       30.36 to 35.64      57.96 to 68.04      none            none               80 to 110
ss_cold_low  33.789          63.963          3.6196         33.789              63.963              48.867          0.014015           82.278
ff_hot_high  33.19           63.136          3.2779         33.19               63.136              48.153          0.017309           83.088
sf_cold_3v7  33.435          63.514          3.3503         33.435              63.514              48.467          0.016098           80.813
sf_cold_5v5  33.901          64.005          3.4613         33.901              64.005              48.974          0.15228            88.701
sf_hot_3v7   33.138          63.033          3.2683         33.138              63.033              48.076          0.013846           82.693
sf_hot_5v5   33.393          63.17           3.3287         33.393              63.17               48.298          0.13368            89.347
fs_cold_3v7  33.841          64.06           3.626          33.841              64.06               48.942          0.015458           82.964
fs_cold_5v5  34.303          64.512          3.7474         34.303              64.512              49.428          0.15612            91.694
fs_hot_3v7   33.436          63.506          3.4354         33.436              63.506              48.456          0.030706           84.427
fs_hot_5v5   33.686          63.587          3.502          33.686              63.587              48.652          0.13038            91.906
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
quiescent (uA)            quiescent        max 150 (tt only)      100.7     120.3     none
pm_regulation (deg)       loop_regulation  min 45                 61.42     85        none
pm_no_load (deg)          loop_regulation  min 45                 53.28     70.88     none
dropout (mV)              dropout          max 300 (ss_hot only)  87.281    145.3     none
rdrain_error (mV)         dropout          -20 to 20              0.38195   1.0611    none
pin_error (mV)            pin              -15 to 15              0.084706  5.3193    none
pm_buffer (deg)           loop_buffer      min 45                 61.88     86.66     none
matching_floor (V)        replica          max 1                  0.6231    0.96311   none
pass_draw (mV)            replica          none (tt only)         1427.1    1728.1    none
pm_limit (deg)            loop_limit       min 45                 68.83     90.46     none
pm_limit_short_20u (deg)  loop_limit       min 45                 73.12     79.49     none
pm_replica (deg)          loop_replica     min 45                 85.63     121.53    none
pm_replica_no_load (deg)  loop_replica     min 45                 89.5      103.93    none
isc_10u (mA)              limit            28.05 to 37.95         33.138    34.303    none
isc_20u (mA)              limit            53.55 to 72.45         63.033    64.512    none
isc_open (mA)             limit            1.5 to 8               3.2683    3.7474    none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.138    34.303    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.033    64.512    none
isc_15u_spread            limit            none                   48.076    49.428    none
isc_linearity (%)         limit            none                   0.013846  0.15612   none
isc_pin_short (mA)        limit            80 to 110              80.813    92.08     none
========================  ===============  =====================  ========  ========  =========

No row was judged missed at any crossing.

Every bench ran at every crossing.
