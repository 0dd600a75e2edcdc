.. ==============================================================================
.. crossings.rst  block benches at the crossings of the corner ranges
.. ==============================================================================

1 Crossings
===========

The five sign-off corners pair each process corner with one end of the
supply and temperature ranges. The crossings below pair them the other way,
and pair the kit resistors and capacitors with the opposite MOS corner.
``make crossings`` runs each block's shortest bench once at each of them
through ``records/crossings.toml``, nominal, with no mismatch samples. The
runs are not part of CI.

.. table:: Crossing corners

   ============ ======= ======= ======== ============ ============
   Corner       MOS     VDD (V) Temp (C) Resistors    Capacitors
   ============ ======= ======= ======== ============ ============
   ff_low       ff      1.08    105      bcs          bcs
   sf_hot       sf      1.08    105      typ          typ
   fs_cold      fs      1.08    -40      typ          typ
   ss_rc_fast   ss      1.08    -40      bcs          bcs
   ff_rc_slow   ff      1.32    105      wcs          wcs
   ============ ======= ======= ======== ============ ============

ss at -40 C and sf at -40 C and fs at 105 C are sign-off corners already,
and their figures are in the README.

2 Results
=========

All figures are from the schematic. The por, loop and stability benches ran
on commit 96ac313, and the column and read benches on commit eb47239, with
their first clock edge at 15 ns, after the drain of the timer chains (with
the edge at 5 ns both lost it at every hot corner). The read bench went back
to 5 ns afterwards, because at tt the later edge misreads (design failures).

.. table:: Power detector and loops

   ============ ============= ========== ============ ============
   Corner       por release   por iq     vwl_loop     vbl_loop
                (V)           (uA)       PM (deg)     PM (deg)
   ============ ============= ========== ============ ============
   ff_low       0.713..0.820  0.277      69.4         103.9
   sf_hot       0.694..0.809  0.152      73.4         104.1
   fs_cold      0.878 (1 us)  0.070      73.4         101.6
   ss_rc_fast   0.744..0.888  0.062      70.6         97.7
   ff_rc_slow   0.717..0.850  0.369      73.8         109.4
   ============ ============= ========== ============ ============

At fs_cold the 1 ms ramp of the por bench stopped with "timestep too small"
at the detector's divider node, so that ramp gave no figure there.

.. table:: Cell, column and read

   ============ ========= ======== ======== ========== ============= =============
   Corner       Stability Flip     Column   write_flip Read, -40 C   Read, 105 C
                (mV)      (ns)     errors   ratio      access (ns)   access (ns)
   ============ ========= ======== ======== ========== ============= =============
   ff_low       62.4      2.36     0        0.86       no read       6.26
   sf_hot       70.3      2.88     0        0.87       no read       no read
   fs_cold      65.2      6.59     2        1.04       no read       7.23
   ss_rc_fast   69.1      14.44    2        no flip    no read       no read
   ff_rc_slow   70.5      1.63     0        0.75       no read       6.21
   ============ ========= ======== ======== ========== ============= =============

Stability is the nominal margin of the stability bench at 1.08 V, and the
flip time is its write pulse bench. "No read" means that at least one of the
four reads of the read bench gave no output edge.

3 Findings
==========

The crossings add no new kind of failure to those already open at the
sign-off corners. Every cold read fails, whatever the MOS corner, as in the
sign-off runs, and the write fails wherever the NMOS is slow and cold (fs at
-40 C and ss with fast resistors). sf at 105 C also fails its read at its
own temperature. The one new failure is the detector bench at fs and -40 C,
which does not complete its 1 ms ramp. These stay under the open rows
read_access, sense_errors, write_flip and the pattern rows in the pending
list. The loops keep at least 69 degrees and the detector releases inside
0.6 to 1.0 V at every crossing that completed.
