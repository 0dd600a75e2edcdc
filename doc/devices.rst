.. ==============================================================================
.. devices.rst  cell sizes, levels and write path of the array
.. ==============================================================================

1 Cell
======

The cell is a PMOS-strong latch. Its PMOS is 4 um x 0.3 um (W/L 13.3) and
its NMOS 2 um x 0.85 um (W/L 2.35), so the PMOS has 5.7 times the W/L of the
NMOS. The strong PMOS puts both inverter trips high, and V_WL can then sit
about 55 mV above the NMOS threshold at ss and -40 C, where a cell holding 0
reads about 2.9 uA (one-cell deck at the 0.388 V that the stability bench
gives there). The NMOS area of 1.7 um2 keeps its threshold sigma near
3 mV. The same sizes are used in cell4t, in the lumped cells of array_load
and in the replicas of vwl_gen, and the layout script reads them from the
netlists.

Every figure in this document comes from the schematic. The column bench
simulates the sense column from its extraction and every other block from
its schematic. One-cell decks are those of ``make devices``
(``scripts/devices.tcl``), with the cell's bitlines at the levels that the
generators give at ss in the stability bench (0.98 V read level, 0.79 V
V_BL) and V_WL 40 mV under the cell's own read trip.

2 Budget at the worst corner
============================

The sizes were set against the budget below, and each line was checked by
the run named beside it. Read current and the write are worst at ss and
-40 C, read stability at the corner where the generators place V_WL closest
to the flip, and leakage at ff, 105 C and 1.32 V.

.. table:: Budget and the runs that checked it

   ================== ========================== ============================ ==========================================
   Quantity           Need                       Budget                       Check run
   ================== ========================== ============================ ==========================================
   Read stability     mean - 3 sigma at least    sigma of the margin 6.0 mV:  stability, ss, 50 samples, stepped read
                      20 mV                      cell trip 2.3 mV, V_WL       replica before the ota change: sigma
                                                 generator 4.9 mV, read level 6.0 mV, 22.8 mV at mean - 3 sigma.
                                                 and V_BL 2 mV each, so the   A fit of the samples puts the ota
                                                 mean must reach 38 mV        offset in most of the generator's share
   Write stability    mean - 3 sigma at least    the trips lie 117 mV apart   one-cell deck: trips 0.429 V from
                      20 mV, V_WL at least       at ss, and read stability    0.98 V and 0.312 V from 0.79 V
                      50 mV over the write trip  takes 38 mV of it
   Read current       I_C at least 2 uA at ss,   V_WL 40 mV under the read    one-cell deck: 3.00 uA at 0.389 V;
   against leakage    -40 C, 1.08 V              trip; 9.1 nA a cell in       retention deck: 9.10 nA a cell, so
                                                 retention at ff, 105 C       2.5 uA for the 272 cells
   V_BL headroom      V_BL at least V_WL +       0.389 + 0.349 + 0.050 =      one-cell deck: threshold with body
                      threshold with body        0.788 V. The write trip      effect 0.349 V at a 0.3885 V source
                      effect + 50 mV at ss       from 0.79 V must stay 50 mV  (gate at 100 nA x W/L), write trip
                                                 under V_WL                   0.312 V from 0.79 V
   Bitline fall       within 20 mV of V_BL       0.3 V on 0.6 to 1.1 pF (the  column, ss: 2.82 ns with the first
                      1 ns after WR_EN           column's data) in 1 ns asks  driver, whose follower also left the
                                                 about 0.3 mA of the follower bitline 79 mV under V_BL
   Write flip         at most 0.7 of the pulse   2.9 um2 of gate on the       stability, ss: 5.9 ns with the bitline
                                                 written node, discharged by  held at V_BL from the start, against
                                                 about 2 uA net over 0.2 V,   7.4 ns pulses (0.80); column, ss:
                                                 near 5 ns against 5.2 ns     1.06 with the slow bitline
   ================== ========================== ============================ ==========================================

Read stability is set by the generators more than by the cell, so the ota
was the lever for it (section 4). The write flip at ss misses its budget even
with an ideal bitline, because the flip time follows V_WL minus the NMOS
threshold and read stability fixes V_WL.

3 Cells tried
=============

The candidates below were compared in the one-cell decks of ``make devices``
(ss, -40 C, 1.08 V, schematic). Flip is the write of 1 with the bitline at
0.79 V from the start and a wordline pulse at V_WL. Leakage is the current
into VSSA of a cell in the retention state (bitlines at 0.6 V, VSSA at
0.30 V, ff, 105 C, 1.32 V).

.. table:: Candidate cells, make devices

   ============= ============= ======== ======== ======== ======== ======== ======== ========
   PMOS (um)     NMOS (um)     Read     Write    V_WL     V_BL     I_C      Flip     Leakage
                               trip (V) trip (V) (V)      need (V) (uA)     (ns)     (nA)
   ============= ============= ======== ======== ======== ======== ======== ======== ========
   4 x 0.3       2 x 0.85      0.429    0.312    0.389    0.789    3.00     5.88     9.10
   2 x 0.6       2 x 0.85      0.399    0.303    0.359    0.755    1.51     8.95     8.93
   6 x 0.3       2 x 0.85      0.441    0.317    0.401    0.802    3.81     6.00     9.22
   8 x 0.5       2 x 0.85      0.445    0.322    0.405    0.807    4.07     7.81     9.24
   3 x 0.2       2 x 0.85      0.420    0.304    0.380    0.779    2.49     5.85     9.13
   4 x 0.3       2.4 x 0.7     0.421    0.310    0.381    0.786    3.20     5.64     11.54
   4 x 0.3       1.6 x 1.06    0.440    0.315    0.400    0.795    2.66     6.43     6.78
   ============= ============= ======== ======== ======== ======== ======== ======== ========

V_BL need is V_WL plus the threshold with body effect (gate voltage at
100 nA x W/L with the source at V_WL) plus 50 mV. The 2 um x 0.6 um PMOS is
the first drawn cell, which the deck places 40 mV under its read trip
rather than where its generator put it.

A longer PMOS (8 um x 0.5 um) raises V_WL and I_C but slows the flip by a
third, because its gate loads the written node. A wider PMOS at 0.3 um
(6 um) raises I_C by 27% for nearly the same flip, but asks for V_BL at
0.80 V, which narrows the window between the trips. A shorter NMOS
(2.4 um x 0.7 um) writes 4% faster and reads 7% more, and leaks 27% more. A
longer one (1.6 um x 1.06 um) leaks 25% less, reads 11% less and writes 9%
slower.
No size brings the flip at ss under 0.7 of the pulse, and the 4 um x 0.3 um
PMOS over the 2 um x 0.85 um NMOS is kept for its flip time, its leakage and
its V_BL headroom.

The stability bench was also run with the 6 um x 0.3 um PMOS in the cell and
the replicas (schematic, 20 samples, V_BL raised to 0.369 VDD for its
higher V_WL). The table compares it with the landed cell.

.. table:: Stability bench, landed cell against the 6 um PMOS, 1.08 V

   ============================ ============ ============ ============= =============
   Cell                         ss, mean -   fs, mean -   ss, V_WL (V)  ss, flip (ns)
                                3 sigma (mV) 3 sigma (mV)
   ============================ ============ ============ ============= =============
   4 um x 0.3 um PMOS, landed   24.1         31.8         0.378 - 0.395 5.34 - 6.62
   6 um x 0.3 um PMOS           23.9         30.8         0.389 - 0.407 5.60 - 6.90
   ============================ ============ ============ ============= =============

The landed cell's figures are its first 20 samples of the 200-sample runs of
section 5, which use the same seeds. V_WL and flip are the ranges over the
samples. The 6 um PMOS lifts V_WL by about 11 mV at ss, which the one-cell
deck turns into 27% more read current, for the same stability and a slightly
slower flip. It was not run in the column bench and is not landed, because
its V_BL must rise to 0.80 V.

4 Wordline and write bitline levels
===================================

4.1 V_WL
--------

V_WL is placed 71% of the way from the write trip to the read trip of the
replicas in vwl_gen. The read replica is one cell PMOS over two cell NMOS,
so its trip lies under that of a cell inverter by a step that grows with
temperature: 20 mV at ss and -40 C, 51 mV at ff and 105 C (operating points
of the generators, schematic). The cell's read flip lies further under the
inverter trip at 105 C than at -40 C, and the step follows it. The write
replica is two cell inverters powered from V_BL.

The table below records each arrangement that was run (stability bench at
1.08 V, schematic, nominal, read and write stability in mV).

.. table:: V_WL arrangements, nominal read and write stability

   =================================================== ======== ======== ========= ======== ========
   Arrangement                                         tt       ss       ff        sf       fs
   =================================================== ======== ======== ========= ======== ========
   60% between inverter trips, eight write replicas    43 / 104 41 / 80  42 / 185  41 / 91  37 / 118
   69% to the stepped trip, two write replicas         52 / 84  44 / 75  55 / 129  47 / 80  51 / 85
   73.5% to the stepped trip, ota mirrors enlarged     46 / 88  38 / 80  49 / 131  42 / 84  45 / 88
   71.4% to the stepped trip, landed                   48 / 85  39 / 76  50 / 127  43 / 81  46 / 85
   =================================================== ======== ======== ========= ======== ========

The first arrangement balanced the corners only because V_BL sagged at the
hot corners (0.714 V at ff and 0.737 V at fs), with its ota overloaded by
eight write replicas of 11.5 uA each at ff and 105 C. With V_BL held, the
operating points put V_WL 13 mV higher at ff and 9 mV higher at fs, which
would leave about 28 mV of read stability there (estimate from the levels,
not a bench run). The read level also sagged 60 mV at the hot corners under
three read replicas of 26 uA each. With the single stepped replica it sits
at 0.945 V at ff against 0.920 V before.

V_WL is placed as high as read stability allows at ss, which is the corner
where the margin is lowest and where read current matters. Each millivolt of
V_WL at ss is worth about 2.2% of I_C in the one-cell deck. Raising V_WL by
3 mV at ss would bring mean - 3 sigma there to about 22 mV and give about 7%
more read current, and would miss the 4-sigma stretch row (about 0.28
against 0.25). The landed level meets both rows at every corner.

4.2 V_BL
--------

V_BL is twice 0.363 VDD, 0.789 V at 1.08 V and ss. That is V_WL plus the
cell NMOS threshold with body effect plus 50 mV (section 2). Two changes
hold it across corners: vwl_gen has two write replicas in place of eight,
and the V_BL ota runs at twice its former bias. The table gives the nominal
levels in the stability bench at 1.08 V.

.. table:: Generator levels at 1.08 V, stability bench, nominal

   ================== ========== ========== ========== ========== ==========
   Level              tt         ss         ff         sf         fs
   ================== ========== ========== ========== ========== ==========
   V_BL, first cut    0.760 V    0.779 V    0.714 V    0.771 V    0.737 V
   V_BL, landed       0.784 V    0.789 V    0.773 V    0.785 V    0.779 V
   V_WL, landed       0.376 V    0.388 V    0.366 V    0.406 V    0.338 V
   ================== ========== ========== ========== ========== ==========

The ota's input offset dominated the spread of both levels. Its NMOS
mirrors M3 to M6 and M10 now have four times the area (4 um x 2 um), which
cut the sigma at ss from 5.8 to 4.2 mV on V_WL, from 12.0 to 9.4 mV on V_BL
and from 6.0 to 4.3 mV on the stability margin (stability bench, 50 samples
each).

5 Stability at every corner
===========================

The table gives the stability row's run at each corner: 200 fixed-seed
samples at 1.08 V, schematic (``signoff sim signoff/moclatch.toml stability
--corner C --samples 200``). Read stability is the smaller of the two read
cases of a sample and write stability the smaller of the two write cases.

.. table:: Read and write stability, 200 samples, 1.08 V

   ====== ========== ========== ========== ========== ========== ==========
   Corner Read mean  Read       Write mean Write      Row figure 4-sigma
          (mV)       mean - 3   (mV)       mean - 3   (mV)       stretch
                     sigma (mV)            sigma (mV)
   ====== ========== ========== ========== ========== ========== ==========
   tt     45.9       33.4       83.0       62.1       33.4       0.161
   ss     37.7       25.3       74.7       56.2       25.2       0.235
   ff     48.8       37.2       125.2      99.0       37.1       0.135
   sf     41.3       28.7       79.1       59.0       28.7       0.198
   fs     44.7       32.9       82.9       60.9       32.9       0.159
   ====== ========== ========== ========== ========== ========== ==========

The row figure is the one that signoff prints for the stability row, and
the 4-sigma stretch is sigma / (margin - 20 mV), at most 0.25. Read
stability is the smaller margin at every corner, and it is lowest at ss.
The sigma of the margin is 3.9 to 4.2 mV. The written cell of the bench
flips in 6.0 ns at ss (mean of the samples) and in 1.38 ns at ff.
The runs were made on commit 689ba10. The later change of the V_WL
capacitors leaves the nominal figures of the bench unchanged at every
corner (nominal runs at 1.08 V).

6 Write
=======

A write lowers one bitline through a PMOS follower M13 (M14) of 16 um whose
gate sits one replica threshold under V_BL, and the 8 um switch M11 (M12)
settles it onto the rail. The replica MRP is a quarter of the follower, so
the follower still carries about 20 uA when the bitline reaches V_BL, and M11
returns it from the rail. With one eighth, as before, the follower carried
about 40 uA there and left the bitline 79 mV under V_BL at ss. WL_RW is high
for 35 and WL_W for 39 kit dlygate4sd1 cells of pulse_timer's write chain.

The table gives the column bench at each corner (``signoff sim
signoff/moclatch.toml column --corner C`` on commit 3939be8, schematic with
the extracted sense column). Fall is the time from WR_EN to the lowered bitline within
20 mV of V_BL, worst of the four columns, and undershoot is the lowest
bitline under V_BL.

.. table:: Column bench

   ====== ====== ========== ========== ========= ========= ====== ======= ========== ==========
   Corner Bit    WL_RW      WL_W       Flip of 1 Flip of 0 Flip   Fall    Undershoot V_BL
          errors pulse (ns) pulse (ns) (ns)      (ns)      ratio  (ns)    (mV)       droop (mV)
   ====== ====== ========== ========== ========= ========= ====== ======= ========== ==========
   tt     0      4.51       4.89       2.20      2.33      0.489  2.53    9.0        11.3
   ss     0      7.30       7.91       7.13      7.92      1.001  3.37    9.7        7.4
   ff     0      3.26       3.49       1.35      1.49      0.426  2.09    7.2        14.1
   sf     0      5.83       6.25       3.73      4.27      0.684  2.72    8.4        11.6
   fs     0      5.74       6.22       3.22      3.04      0.561  3.63    6.8        11.1
   ====== ====== ========== ========== ========= ========= ====== ======= ========== ==========

The unselected cells of row 14 and the reference cells hold at every corner.
At ss the write meets its bit errors with no margin: the 0 over 1 completes
as its WL_W pulse ends (flip ratio 1.001, the written node at 0.37 V against
the 0.54 V threshold when the bench reads it), and the bitline takes 3.4 ns,
not 1 ns, to come within 20 mV of V_BL. A 50 pF V_WL capacitor in place of
25 pF brought the ratio to 0.99 (V_WL sagged 11 mV under WL_W with 25 pF),
but it slowed the wake of V_WL at ss from 101 to 313 ns (wake bench), so
it is not landed. The flip is slow because the written node
falls from V_BL while the node that drives its NMOS follows it down through
the other NMOS, whose gate it is. A lower V_BL would shorten that swing.
A scratch one-cell deck (ss, -40 C, V_WL 0.3885 V) flips in 5.62 ns with
the bitline at 0.70 V and in 5.94 ns at 0.79 V, so the 50 mV of headroom of
section 2 costs write speed rather than giving it.

7 lv devices
============

The cell devices were chosen with the table below, which ``make devices``
rebuilds by running ``scripts/devices.tcl`` (ngspice on the kit's sg13_lv_nmos
and sg13_lv_pmos, W = 1 um). Threshold is the gate voltage at 100 nA x W/L with
0.1 V on the drain. Off-current and the 0.5 V drive current are per um of
width with the drain at VDD of the corner. The sigma column is not simulated:
it is the kit's threshold mismatch parameter (3.9 mV um for NMOS, 2.2 mV um for
PMOS) divided by the square root of 1.7 um2.

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 105 C).

.. table:: Schematic runs of scripts/devices.tcl

   ===== ====== ======= ======== ============= ============== ================
   Type  Corner L (um)  Vt (mV)  Ioff (pA/um)  Id at 0.5 V    Vt sigma at
                                               (uA/um)        1.7 um2 (mV)
   ===== ====== ======= ======== ============= ============== ================
   nmos  tt     0.13    439      26.38         7.872          2.99            
   nmos  tt     0.20    353      74.15         15.612         2.99            
   nmos  tt     0.30    298      153.91        18.950         2.99            
   nmos  tt     0.50    254      242.77        17.135         2.99            
   nmos  tt     0.80    227      276.26        13.244         2.99            
   nmos  tt     1.00    218      276.07        11.371         2.99            
   nmos  tt     1.50    203      257.55        8.362          2.99            
   nmos  tt     2.00    194      235.93        6.616          2.99            
   pmos  tt     0.13    434      46.31         5.962          1.69            
   pmos  tt     0.20    406      14.03         3.701          1.69            
   pmos  tt     0.30    386      8.04          2.914          1.69            
   pmos  tt     0.50    368      5.15          2.114          1.69            
   pmos  tt     0.80    357      3.75          1.480          1.69            
   pmos  tt     1.00    354      3.27          1.227          1.69            
   pmos  tt     1.50    349      2.60          0.854          1.69            
   pmos  tt     2.00    347      2.24          0.653          1.69            
   nmos  ss     0.13    542      0.10          0.878          2.99            
   nmos  ss     0.20    464      0.12          3.742          2.99            
   nmos  ss     0.30    409      0.21          6.696          2.99            
   nmos  ss     0.50    364      0.38          7.978          2.99            
   nmos  ss     0.80    335      0.55          7.211          2.99            
   nmos  ss     1.00    324      0.62          6.546          2.99            
   nmos  ss     1.50    307      0.71          5.224          2.99            
   nmos  ss     2.00    296      0.74          4.333          2.99            
   pmos  ss     0.13    557      0.13          0.582          1.69            
   pmos  ss     0.20    503      0.12          0.804          1.69            
   pmos  ss     0.30    476      0.12          0.838          1.69            
   pmos  ss     0.50    455      0.12          0.712          1.69            
   pmos  ss     0.80    445      0.12          0.536          1.69            
   pmos  ss     1.00    441      0.12          0.454          1.69            
   pmos  ss     1.50    436      0.11          0.325          1.69            
   pmos  ss     2.00    434      0.11          0.251          1.69            
   nmos  ff     0.13    318      3741.74       26.035         2.99            
   nmos  ff     0.20    227      10935.10      35.513         2.99            
   nmos  ff     0.30    171      19684.60      34.322         2.99            
   nmos  ff     0.50    129      25402.35      26.210         2.99            
   nmos  ff     0.80    105      24350.66      18.442         2.99            
   nmos  ff     1.00    97       22556.17      15.324         2.99            
   nmos  ff     1.50    85       18479.80      10.751         2.99            
   nmos  ff     2.00    78       15519.85      8.282          2.99            
   pmos  ff     0.13    291      8158.55       19.801         1.69            
   pmos  ff     0.20    285      2099.36       9.932          1.69            
   pmos  ff     0.30    270      1174.58       6.974          1.69            
   pmos  ff     0.50    255      735.87        4.643          1.69            
   pmos  ff     0.80    245      510.93        3.104          1.69            
   pmos  ff     1.00    242      431.16        2.537          1.69            
   pmos  ff     1.50    237      316.84        1.734          1.69            
   pmos  ff     2.00    235      255.16        1.314          1.69            
   ===== ====== ======= ======== ============= ============== ================

8 Retention level
=================

In standby each cell has one NMOS off with its gate on VSSA, the same rail as
its source, so VSSA gives that device body bias and a smaller drain voltage
but no negative gate drive. The table below is the second part of the
output of ``make devices`` (sg13_lv_nmos, ff, 105 C, gate on source, drain
at 1.32 V or at 0.70 V, currents in pA per um of width).

.. table:: Schematic runs of scripts/devices.tcl, cell NMOS off-current

   ======= ======= ======= ======= ======= ======= ======= =======
   Drain   L (um)  VSSA    VSSA    VSSA    VSSA    VSSA    VSSA
   (V)             0.0 V   0.1 V   0.2 V   0.3 V   0.4 V   0.5 V
   ======= ======= ======= ======= ======= ======= ======= =======
   1.32    0.50    25402   16968   11493   7859    5407    3731
   1.32    0.85    23918   16040   10903   7483    5170    3586
   1.32    1.00    22556   15141   10303   7078    4896    3401
   1.32    1.50    18480   12431   8476    5836    4048    2821
   0.70    0.50    18538   11780   7500    4759    2984    1835
   0.70    0.85    18121   11632   7491    4821    3079    1940
   0.70    1.00    17275   11119   7183    4641    2978    1889
   0.70    1.50    14519   9402    6117    3987    2587    1664
   ======= ======= ======= ======= ======= ======= ======= =======

The 272 cells of the array (256 and the reference row) with the 2 um x
0.85 um NMOS follow from it. With the bitlines at VDD and VSSA at VSS they
leak 13.0 uA. The footer's 0.3 V cuts that to 4.1 uA, and a bitline level
of 0.70 V with VSSA at 0.3 V gives 2.6 uA. The most favourable pair in the
table, 0.70 V on the bitlines over 0.5 V on VSSA, still gives 1.06 uA, above
the cells' 0.6 uA share of the standby budget. A longer channel lowers the
current by at most a quarter, and a channel near 0.13 um, which leaks far
less, has a threshold near 0.54 V at ss and -40 C, where the write already
fails with 0.33 V. These figures hold the cells alone, before the PMOS
leakage (about 1.4 nA a cell) and the bitline switches. The standby row at
3 uA therefore needs both a retention level well below VDD on the bitlines
and VSSA, and the logic and the bias blocks held to about 2 uA together.

The retention level also has a floor. A cell splits its nodes by less than
half of its supply below its hold limit, which is highest with a fast NMOS
and a slow PMOS at 105 C, and rises as VSSA falls and as VDD rises, because
the PMOS body is on VDD. VPC therefore sits one PMOS diode (4 um x 0.5 um)
below VDD in standby. The table gives the budget at fs and 105 C against the
hold limit of a lone cell (scratch decks, 1 ms ramp of both bitlines,
schematic, mean of 200 and 100 mismatch samples) and the retention bench
(commit 764e583, schematic with the extracted sense columns).

.. table:: Retention budget at fs and 105 C

   ==================================== ============ ============
   Quantity                             1.08 V       1.32 V
   ==================================== ============ ============
   VSSA in standby                      0.296 V      0.314 V
   Hold limit, mean                     0.203 V      0.233 V
   Hold limit, sigma                    2.7 mV       2.7 mV
   Budget, twice the hold limit         0.406 V      0.466 V
   Retention supply, bitlines over VSSA 0.420 V      0.632 V
   Cells lost of 272                    0            0
   ==================================== ============ ============
