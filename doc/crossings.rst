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
loop_capacitor   error_amp, divider, with 0.47 and 10 uF
load_burst       error_amp, divider
recovery         error_amp, return from dropout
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
been written. The schematic run took 9.2 minutes and the extracted run 45.4
minutes on 8 cores, of which each run used four while other simulations
held three, on the circuit of commit 816d995 with the soft recovery from
dropout.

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
loop_replica, restart, recovery (which drives the array into dropout) and
loop_capacitor at every crossing, and limit and limit_pin at the crossings that gave the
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
ss_cold_low  138.16
ss_hot_low   133.18
ff_hot_high  117.31
sf_cold_3v7  127.12
sf_cold_5v5  135.88
sf_hot_3v7   123.24
sf_hot_5v5   130.58
fs_cold_3v7  129.13
fs_cold_5v5  134.44
fs_hot_3v7   124.58
fs_hot_5v5   129.63
===========  =================

Row quiescent binds at tt only, so it is printed here and gates nothing.

4.2 loop_regulation (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the loop_regulation bench at every crossing.

===========  ===================  ================  =============
Crossing     pm_regulation (deg)  pm_no_load (deg)  pm_push (deg)
===========  ===================  ================  =============
Limit        min 45               min 45            min 45
ss_cold_low  75.68                72.73             50.07
ss_hot_low   74.3                 57.11             48.59
ff_hot_high  79.66                67.72             69.05
sf_cold_3v7  71.9                 76.82             64.21
sf_cold_5v5  60.85                65.24             69.3
sf_hot_3v7   79.16                63.28             61.19
sf_hot_5v5   72.86                71.4              71.8
fs_cold_3v7  70.94                77.33             56.67
fs_cold_5v5  58.87                77.56             58.59
fs_hot_3v7   79.39                63.75             59.29
fs_hot_5v5   71.34                62.84             70.46
===========  ===================  ================  =============

4.3 load_burst (error_amp and divider)
-------------------------------------------------------------------------------

The next table gives each row of the load_burst bench at every crossing.

===========  ==============
Crossing     burst_dip (mV)
===========  ==============
Limit        max 100
ss_cold_low  17.486
ss_hot_low   39.663
ff_hot_high  30.962
sf_cold_3v7  15.212
sf_cold_5v5  13.252
sf_hot_3v7   33.77
sf_hot_5v5   27.117
fs_cold_3v7  14.193
fs_cold_5v5  12.718
fs_hot_3v7   36.595
fs_hot_5v5   26.508
===========  ==============

4.4 dropout (pass_array)
-------------------------------------------------------------------------------

The next table gives each row of the dropout bench at every crossing.

===========  =====================  =================
Crossing     dropout (mV)           rdrain_error (mV)
===========  =====================  =================
Limit        max 300 (ss_hot only)  -20 to 20
ss_cold_low  87.41                  0.4242
ss_hot_low   137.91                 1.0584
ff_hot_high  128.56                 1.0285
sf_cold_3v7  88.102                 0.38207
sf_cold_5v5  88.102                 0.38207
sf_hot_3v7   138.47                 1.5582
sf_hot_5v5   138.47                 1.5582
fs_cold_3v7  80.388                 0.43623
fs_cold_5v5  80.388                 0.43623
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
fs_cold_5v5  84.28           84.49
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
ss_cold_low  33.794          63.975          3.6207         33.794              63.975              48.876          0.013126
ss_hot_low   33.396          63.424          3.4293         33.396              63.424              48.396          0.027749
ff_hot_high  33.192          63.145          3.2773         33.192              63.145              48.158          0.018723
sf_cold_3v7  33.438          63.52           3.3502         33.438              63.52               48.473          0.015415
sf_cold_5v5  33.907          64.02           3.4627         33.907              64.02               48.984          0.15026
sf_hot_3v7   33.14           63.041          3.2669         33.14               63.041              48.081          0.01506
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
sf_hot_3v7   91.747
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
ss_cold_low  65.318              4.5915
ss_hot_low   63.981              3.7636
ff_hot_high  63.659              3.5953
sf_cold_3v7  64.643              4.4713
sf_cold_5v5  65.082              4.5533
sf_hot_3v7   63.551              3.6501
sf_hot_5v5   63.636              3.7444
fs_cold_3v7  64.787              4.4407
fs_cold_5v5  65.37               4.5502
fs_hot_3v7   64.09               3.7021
fs_hot_5v5   64.068              3.8582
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
ss_cold_low  59.672
ss_hot_low   46.144
ff_hot_high  42.768
sf_cold_3v7  59.153
sf_cold_5v5  63.636
sf_hot_3v7   45.601
sf_hot_5v5   57.598
fs_cold_3v7  55.356
fs_cold_5v5  63.639
fs_hot_3v7   43.265
fs_hot_5v5   54.319
===========  =================

4.15 recovery (error_amp, return from dropout)
-------------------------------------------------------------------------------

The next table gives each row of the recovery bench at every crossing.

===========  =======================
Crossing     recovery_overshoot (mV)
===========  =======================
Limit        max 33
ss_cold_low  2.738
ss_hot_low   13.139
ff_hot_high  1.886
sf_cold_3v7  1.29
sf_cold_5v5  1.102
sf_hot_3v7   5.528
sf_hot_5v5   4.676
fs_cold_3v7  1.068
fs_cold_5v5  0.896
fs_hot_3v7   4.075
fs_hot_5v5   3.32
===========  =======================

4.16 loop_capacitor (error_amp and divider, 0.47 and 10 uF)
-------------------------------------------------------------------------------

The next table gives each row of the loop_capacitor bench at every crossing.

===========  ==================  =====================  ==================  =================  ====================  =================
Crossing     pm_047u_load (deg)  pm_047u_no_load (deg)  pm_047u_push (deg)  pm_10u_load (deg)  pm_10u_no_load (deg)  pm_10u_push (deg)
===========  ==================  =====================  ==================  =================  ====================  =================
Limit        min 45              min 45                 min 45              min 45             min 45                min 45
ss_cold_low  50.32               80.78                  **MISS** 44.47      47.17              **MISS** 31.51        **MISS** 24.85
ss_hot_low   74.24               70.77                  54.02               **MISS** 33.35     **MISS** 21.31        **MISS** 17.7
ff_hot_high  62                  77.98                  55.31               47.7               **MISS** 28.1         49.6
sf_cold_3v7  **MISS** 31.52      82.94                  48.47               55.4               **MISS** 36.19        **MISS** 31.49
sf_cold_5v5  **MISS** 12.53      49.73                  53.98               55.9               65.86                 68.9
sf_hot_3v7   69.97               75.29                  55.11               **MISS** 40.24     **MISS** 24.45        **MISS** 23.27
sf_hot_5v5   46.17               64.48                  60.81               **MISS** 40.82     45.26                 54.63
fs_cold_3v7  **MISS** 26.43      83.21                  **MISS** 42.68      56.35              **MISS** 36.96        **MISS** 31.76
fs_cold_5v5  **MISS** 11.65      83.23                  **MISS** 42.93      56.97              **MISS** 37.75        **MISS** 35.28
fs_hot_3v7   69.02               75.59                  55.43               **MISS** 40.79     **MISS** 25.03        **MISS** 22.58
fs_hot_5v5   **MISS** 44.39      72.06                  60.19               **MISS** 41.72     **MISS** 27.5         **MISS** 40.78
===========  ==================  =====================  ==================  =================  ====================  =================

4.17 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over the crossings at which it was
run and the crossings at which signoff judged it missed.

========================  ===============  =====================  ========  ========  ===============================================================================================================
Row                       Bench            Limit                  Least     Greatest  Missed at
========================  ===============  =====================  ========  ========  ===============================================================================================================
quiescent (uA)            quiescent        max 150 (tt only)      117.31    138.16    none
pm_regulation (deg)       loop_regulation  min 45                 58.87     86.34     none
pm_no_load (deg)          loop_regulation  min 45                 57.11     77.56     none
pm_push (deg)             loop_regulation  min 45                 48.59     84.53     none
burst_dip (mV)            load_burst       max 100                12.525    39.663    none
dropout (mV)              dropout          max 300 (ss_hot only)  80.388    138.47    none
rdrain_error (mV)         dropout          -20 to 20              0.38207   1.5582    none
pin_error (mV)            pin              -15 to 15              0.085878  5.3456    none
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
isc_linearity (%)         limit            none                   0.013126  0.15169   none
isc_pin_short (mA)        limit_pin        80 to 110              91.747    98.894    none
startup_short (mA)        short_start      max 80                 3.5668    65.37     none
startup_short_open (mA)   short_start      max 8                  3.5668    4.5915    none
uvlo_rise (V)             uvlo             2.9 to 3.6             3.2855    3.2956    none
uvlo_fall (V)             uvlo             2.45 to 3.15           2.7569    2.7599    none
uvlo_hysteresis (V)       uvlo             min 0.45               0.52761   0.53563   none
restart_peak (mA)         restart          max 80                 42.768    63.639    none
recovery_overshoot (mV)   recovery         max 33                 0.896     13.139    none
pm_047u_load (deg)        loop_capacitor   min 45                 11.65     86.4      sf_cold_3v7, sf_cold_5v5, fs_cold_3v7, fs_cold_5v5, fs_hot_5v5
pm_047u_no_load (deg)     loop_capacitor   min 45                 49.73     83.23     none
pm_047u_push (deg)        loop_capacitor   min 45                 42.68     84.33     ss_cold_low, fs_cold_3v7, fs_cold_5v5
pm_10u_load (deg)         loop_capacitor   min 45                 33.35     87.83     ss_hot_low, sf_hot_3v7, sf_hot_5v5, fs_hot_3v7, fs_hot_5v5
pm_10u_no_load (deg)      loop_capacitor   min 45                 21.31     65.86     ss_cold_low, ss_hot_low, ff_hot_high, sf_cold_3v7, sf_hot_3v7, fs_cold_3v7, fs_cold_5v5, fs_hot_3v7, fs_hot_5v5
pm_10u_push (deg)         loop_capacitor   min 45                 17.7      74.03     ss_cold_low, ss_hot_low, sf_cold_3v7, sf_hot_3v7, fs_cold_3v7, fs_cold_5v5, fs_hot_3v7, fs_hot_5v5
========================  ===============  =====================  ========  ========  ===============================================================================================================

The misses below are each a row that signoff judged missed at one crossing.

==============  ===========  ==============  ======  =========  ==============
Bench           Crossing     Row             Limit   Worst      Values
==============  ===========  ==============  ======  =========  ==============
loop_capacitor  ss_cold_low  pm_047u_push    min 45  44.47 deg  44.47 to 83.32
loop_capacitor  ss_cold_low  pm_10u_no_load  min 45  31.51 deg  31.51 to 31.51
loop_capacitor  ss_cold_low  pm_10u_push     min 45  24.85 deg  24.85 to 60.81
loop_capacitor  ss_hot_low   pm_10u_load     min 45  33.35 deg  33.35 to 83.29
loop_capacitor  ss_hot_low   pm_10u_no_load  min 45  21.31 deg  21.31 to 21.31
loop_capacitor  ss_hot_low   pm_10u_push     min 45  17.7 deg   17.7 to 54.16
loop_capacitor  ff_hot_high  pm_10u_no_load  min 45  28.1 deg   28.1 to 28.1
loop_capacitor  sf_cold_3v7  pm_047u_load    min 45  31.52 deg  31.52 to 85.53
loop_capacitor  sf_cold_3v7  pm_10u_no_load  min 45  36.19 deg  36.19 to 36.19
loop_capacitor  sf_cold_3v7  pm_10u_push     min 45  31.49 deg  31.49 to 70.27
loop_capacitor  sf_cold_5v5  pm_047u_load    min 45  12.53 deg  12.53 to 85.24
loop_capacitor  sf_hot_3v7   pm_10u_load     min 45  40.24 deg  40.24 to 86.32
loop_capacitor  sf_hot_3v7   pm_10u_no_load  min 45  24.45 deg  24.45 to 24.45
loop_capacitor  sf_hot_3v7   pm_10u_push     min 45  23.27 deg  23.27 to 64.44
loop_capacitor  sf_hot_5v5   pm_10u_load     min 45  40.82 deg  40.82 to 85.92
loop_capacitor  fs_cold_3v7  pm_047u_load    min 45  26.43 deg  26.43 to 86.4
loop_capacitor  fs_cold_3v7  pm_047u_push    min 45  42.68 deg  42.68 to 84.33
loop_capacitor  fs_cold_3v7  pm_10u_no_load  min 45  36.96 deg  36.96 to 36.96
loop_capacitor  fs_cold_3v7  pm_10u_push     min 45  31.76 deg  31.76 to 69.43
loop_capacitor  fs_cold_5v5  pm_047u_load    min 45  11.65 deg  11.65 to 86.19
loop_capacitor  fs_cold_5v5  pm_047u_push    min 45  42.93 deg  42.93 to 82.92
loop_capacitor  fs_cold_5v5  pm_10u_no_load  min 45  37.75 deg  37.75 to 37.75
loop_capacitor  fs_cold_5v5  pm_10u_push     min 45  35.28 deg  35.28 to 73.35
loop_capacitor  fs_hot_3v7   pm_10u_load     min 45  40.79 deg  40.79 to 86.45
loop_capacitor  fs_hot_3v7   pm_10u_no_load  min 45  25.03 deg  25.03 to 25.03
loop_capacitor  fs_hot_3v7   pm_10u_push     min 45  22.58 deg  22.58 to 62.96
loop_capacitor  fs_hot_5v5   pm_047u_load    min 45  44.39 deg  44.39 to 83.75
loop_capacitor  fs_hot_5v5   pm_10u_load     min 45  41.72 deg  41.72 to 85.92
loop_capacitor  fs_hot_5v5   pm_10u_no_load  min 45  27.5 deg   27.5 to 27.5
loop_capacitor  fs_hot_5v5   pm_10u_push     min 45  40.78 deg  40.78 to 66.87
==============  ===========  ==============  ======  =========  ==============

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
ss_cold_low  87.41                  0.4242
ss_hot_low   137.91                 1.0584
ff_hot_high  128.56                 1.0285
sf_cold_3v7  88.102                 0.38207
sf_cold_5v5  88.102                 0.38207
sf_hot_3v7   138.47                 1.0268
sf_hot_5v5   138.47                 1.0268
fs_cold_3v7  80.388                 0.43623
fs_cold_5v5  80.388                 0.43623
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
ss_cold_low  73.49                72.68             50.01
ss_hot_low   74.24                57.08             48.57
ff_hot_high  77.99                67.69             68.88
sf_cold_3v7  69.16                76.77             64.02
sf_cold_5v5  57.09                65                69
sf_hot_3v7   79.08                63.25             61.16
sf_hot_5v5   70.36                71.3              71.63
fs_cold_3v7  68.03                77.28             56.62
fs_cold_5v5  55.07                77.5              58.4
fs_hot_3v7   79.32                63.72             59.26
fs_hot_5v5   68.73                62.81             70.38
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
ss_cold_low  59.993
ss_hot_low   46.16
ff_hot_high  42.787
sf_cold_3v7  59.128
sf_cold_5v5  63.676
sf_hot_3v7   45.608
sf_hot_5v5   57.602
fs_cold_3v7  55.58
fs_cold_5v5  63.642
fs_hot_3v7   43.294
fs_hot_5v5   54.326
===========  =================

5.6 recovery (error_amp, return from dropout)
-------------------------------------------------------------------------------

The next table gives each row of the recovery bench at every crossing.

===========  =======================
Crossing     recovery_overshoot (mV)
===========  =======================
Limit        max 33
ss_cold_low  2.743
ss_hot_low   12.906
ff_hot_high  1.884
sf_cold_3v7  1.291
sf_cold_5v5  1.098
sf_hot_3v7   5.429
sf_hot_5v5   4.678
fs_cold_3v7  1.072
fs_cold_5v5  0.897
fs_hot_3v7   4.064
fs_hot_5v5   3.296
===========  =======================

5.7 loop_capacitor (error_amp and divider, 0.47 and 10 uF)
-------------------------------------------------------------------------------

The next table gives each row of the loop_capacitor bench at every crossing.

===========  ==================  =====================  ==================  =================  ====================  =================
Crossing     pm_047u_load (deg)  pm_047u_no_load (deg)  pm_047u_push (deg)  pm_10u_load (deg)  pm_10u_no_load (deg)  pm_10u_push (deg)
===========  ==================  =====================  ==================  =================  ====================  =================
Limit        min 45              min 45                 min 45              min 45             min 45                min 45
ss_cold_low  46.98               80.67                  **MISS** 44.36      47.15              **MISS** 31.5         **MISS** 24.85
ss_hot_low   72.05               70.72                  53.81               **MISS** 33.34     **MISS** 21.3         **MISS** 17.69
ff_hot_high  58.39               77.92                  54.98               47.69              **MISS** 28.1         49.58
sf_cold_3v7  **MISS** 28.74      82.84                  48.11               55.38              **MISS** 36.18        **MISS** 31.48
sf_cold_5v5  **MISS** 11.33      49.29                  53.39               55.88              65.83                 68.87
sf_hot_3v7   67.22               75.24                  54.87               **MISS** 40.23     **MISS** 24.45        **MISS** 23.27
sf_hot_5v5   **MISS** 42.78      64.28                  60.41               **MISS** 40.81     45.25                 54.61
fs_cold_3v7  **MISS** 24.1       83.11                  **MISS** 42.34      56.33              **MISS** 36.95        **MISS** 31.76
fs_cold_5v5  **MISS** 10.43      83.11                  **MISS** 42.61      56.95              **MISS** 37.74        **MISS** 35.27
fs_hot_3v7   66.14               75.54                  55.22               **MISS** 40.78     **MISS** 25.02        **MISS** 22.57
fs_hot_5v5   **MISS** 41.14      71.99                  59.8                **MISS** 41.7      **MISS** 27.49        **MISS** 40.77
===========  ==================  =====================  ==================  =================  ====================  =================

5.8 limit (the whole limit path)
-------------------------------------------------------------------------------

The limit bench was run at sf_hot_3v7, fs_cold_5v5 only.

The next table gives each row of the limit bench at those crossings.

===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Crossing     isc_10u (mA)    isc_20u (mA)    isc_open (mA)  isc_10u_tight (mA)  isc_20u_tight (mA)  isc_15u_spread  isc_linearity (%)
===========  ==============  ==============  =============  ==================  ==================  ==============  =================
Limit        28.05 to 37.95  53.55 to 72.45  1.5 to 8       30.36 to 35.64      57.96 to 68.04      none            none
sf_hot_3v7   33.14           63.041          3.2669         33.14               63.041              48.081          0.01506
fs_cold_5v5  34.319          64.551          3.7513         34.319              64.551              49.454          0.15169
===========  ==============  ==============  =============  ==================  ==================  ==============  =================

Row isc_10u_tight is a stretch row and gates nothing. Row isc_20u_tight is a
stretch row and gates nothing. Row isc_15u_spread limits the sigma/mean over
100 mismatch samples, so one run per crossing prints the figure with no bound.
Row isc_linearity is a stretch row and gates nothing.

5.9 limit_pin (the whole limit path, pin shorted)
-------------------------------------------------------------------------------

The limit_pin bench was run at sf_hot_3v7, fs_cold_5v5 only.

The next table gives each row of the limit_pin bench at those crossings.

===========  ==================
Crossing     isc_pin_short (mA)
===========  ==================
Limit        80 to 110
sf_hot_3v7   91.747
fs_cold_5v5  98.894
===========  ==================

5.10 Summary
-------------------------------------------------------------------------------

The next table gives the range of each row over the crossings at which it was
run and the crossings at which signoff judged it missed.

========================  ===============  =====================  =======  ========  ===============================================================================================================
Row                       Bench            Limit                  Least    Greatest  Missed at
========================  ===============  =====================  =======  ========  ===============================================================================================================
dropout (mV)              dropout          max 300 (ss_hot only)  80.388   138.47    none
rdrain_error (mV)         dropout          -20 to 20              0.38207  1.0615    none
matching_floor (V)        replica          max 1                  0.63652  0.98811   none
pm_regulation (deg)       loop_regulation  min 45                 55.07    85.85     none
pm_no_load (deg)          loop_regulation  min 45                 57.08    77.5      none
pm_push (deg)             loop_regulation  min 45                 48.57    84.32     none
pm_replica (deg)          loop_replica     min 45                 84.13    121.51    none
pm_replica_no_load (deg)  loop_replica     min 45                 85.23    103.98    none
restart_peak (mA)         restart          max 80                 42.787   63.676    none
recovery_overshoot (mV)   recovery         max 33                 0.897    12.906    none
pm_047u_load (deg)        loop_capacitor   min 45                 10.43    86.14     sf_cold_3v7, sf_cold_5v5, sf_hot_5v5, fs_cold_3v7, fs_cold_5v5, fs_hot_5v5
pm_047u_no_load (deg)     loop_capacitor   min 45                 49.29    83.11     none
pm_047u_push (deg)        loop_capacitor   min 45                 42.34    84.11     ss_cold_low, fs_cold_3v7, fs_cold_5v5
pm_10u_load (deg)         loop_capacitor   min 45                 33.34    87.68     ss_hot_low, sf_hot_3v7, sf_hot_5v5, fs_hot_3v7, fs_hot_5v5
pm_10u_no_load (deg)      loop_capacitor   min 45                 21.3     65.83     ss_cold_low, ss_hot_low, ff_hot_high, sf_cold_3v7, sf_hot_3v7, fs_cold_3v7, fs_cold_5v5, fs_hot_3v7, fs_hot_5v5
pm_10u_push (deg)         loop_capacitor   min 45                 17.69    73.99     ss_cold_low, ss_hot_low, sf_cold_3v7, sf_hot_3v7, fs_cold_3v7, fs_cold_5v5, fs_hot_3v7, fs_hot_5v5
isc_10u (mA)              limit            28.05 to 37.95         33.14    34.319    none
isc_20u (mA)              limit            53.55 to 72.45         63.041   64.551    none
isc_open (mA)             limit            1.5 to 8               3.2669   3.7513    none
isc_10u_tight (mA)        limit            30.36 to 35.64         33.14    34.319    none
isc_20u_tight (mA)        limit            57.96 to 68.04         63.041   64.551    none
isc_15u_spread            limit            none                   48.081   49.454    none
isc_linearity (%)         limit            none                   0.01506  0.15169   none
isc_pin_short (mA)        limit_pin        80 to 110              91.747   98.894    none
========================  ===============  =====================  =======  ========  ===============================================================================================================

The misses below are each a row that signoff judged missed at one crossing.

==============  ===========  ==============  ======  =========  ==============
Bench           Crossing     Row             Limit   Worst      Values
==============  ===========  ==============  ======  =========  ==============
loop_capacitor  ss_cold_low  pm_047u_push    min 45  44.36 deg  44.36 to 83.06
loop_capacitor  ss_cold_low  pm_10u_no_load  min 45  31.5 deg   31.5 to 31.5
loop_capacitor  ss_cold_low  pm_10u_push     min 45  24.85 deg  24.85 to 60.78
loop_capacitor  ss_hot_low   pm_10u_load     min 45  33.34 deg  33.34 to 83.19
loop_capacitor  ss_hot_low   pm_10u_no_load  min 45  21.3 deg   21.3 to 21.3
loop_capacitor  ss_hot_low   pm_10u_push     min 45  17.69 deg  17.69 to 54.13
loop_capacitor  ff_hot_high  pm_10u_no_load  min 45  28.1 deg   28.1 to 28.1
loop_capacitor  sf_cold_3v7  pm_047u_load    min 45  28.74 deg  28.74 to 85.26
loop_capacitor  sf_cold_3v7  pm_10u_no_load  min 45  36.18 deg  36.18 to 36.18
loop_capacitor  sf_cold_3v7  pm_10u_push     min 45  31.48 deg  31.48 to 70.24
loop_capacitor  sf_cold_5v5  pm_047u_load    min 45  11.33 deg  11.33 to 84.95
loop_capacitor  sf_hot_3v7   pm_10u_load     min 45  40.23 deg  40.23 to 86.21
loop_capacitor  sf_hot_3v7   pm_10u_no_load  min 45  24.45 deg  24.45 to 24.45
loop_capacitor  sf_hot_3v7   pm_10u_push     min 45  23.27 deg  23.27 to 64.41
loop_capacitor  sf_hot_5v5   pm_047u_load    min 45  42.78 deg  42.78 to 83.57
loop_capacitor  sf_hot_5v5   pm_10u_load     min 45  40.81 deg  40.81 to 85.66
loop_capacitor  fs_cold_3v7  pm_047u_load    min 45  24.1 deg   24.1 to 86.14
loop_capacitor  fs_cold_3v7  pm_047u_push    min 45  42.34 deg  42.34 to 84.11
loop_capacitor  fs_cold_3v7  pm_10u_no_load  min 45  36.95 deg  36.95 to 36.95
loop_capacitor  fs_cold_3v7  pm_10u_push     min 45  31.76 deg  31.76 to 69.4
loop_capacitor  fs_cold_5v5  pm_047u_load    min 45  10.43 deg  10.43 to 85.89
loop_capacitor  fs_cold_5v5  pm_047u_push    min 45  42.61 deg  42.61 to 82.52
loop_capacitor  fs_cold_5v5  pm_10u_no_load  min 45  37.74 deg  37.74 to 37.74
loop_capacitor  fs_cold_5v5  pm_10u_push     min 45  35.27 deg  35.27 to 73.31
loop_capacitor  fs_hot_3v7   pm_10u_load     min 45  40.78 deg  40.78 to 86.33
loop_capacitor  fs_hot_3v7   pm_10u_no_load  min 45  25.02 deg  25.02 to 25.02
loop_capacitor  fs_hot_3v7   pm_10u_push     min 45  22.57 deg  22.57 to 62.93
loop_capacitor  fs_hot_5v5   pm_047u_load    min 45  41.14 deg  41.14 to 83.58
loop_capacitor  fs_hot_5v5   pm_10u_load     min 45  41.7 deg   41.7 to 85.63
loop_capacitor  fs_hot_5v5   pm_10u_no_load  min 45  27.49 deg  27.49 to 27.49
loop_capacitor  fs_hot_5v5   pm_10u_push     min 45  40.77 deg  40.77 to 66.83
==============  ===========  ==============  ======  =========  ==============

Every bench ran at each crossing that it was planned for.
