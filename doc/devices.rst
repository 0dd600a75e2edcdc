.. ==============================================================================
.. devices.rst  lv device table that sets the cell
.. ==============================================================================

1 Device table
==============

The cell devices were chosen from the table below, which ``make devices``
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

2 Choice of the cell
====================

Longer NMOS channels give a lower threshold in this kit (reverse short-channel
effect), so a long cell NMOS reads and writes faster at ss and -40 C but leaks
more at ff and 105 C. The cell NMOS is 2 um x 0.85 um: W x L of 1.7 um2 gives
3 mV of threshold sigma, and its threshold at ss and -40 C is near 0.33 V.
Its 48 nA of off-current at ff and 105 C is taken by the array footer, which
lifts VSSA in standby. The cell PMOS is 2 um x 0.6 um. A stronger PMOS spreads
the two replica trip points that bound V_WL, which sets both stabilities, and
the 0.6 um channel keeps its leakage near 1.4 nA a cell at ff and 105 C.

The stability bench measures what this choice gives in the macro's own
read and write conditions; its figures are in the README.

3 Retention level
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
