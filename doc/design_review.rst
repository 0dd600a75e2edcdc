.. ==============================================================================
.. design_review.rst  findings against the plan and what covers them
.. ==============================================================================

1 Review table
==============

The table lists every finding raised against the plan, with the failing case,
its severity, the fix taken or the reason for none, and the test or run that
covers it. R1 to R11 came from the first review of the plan, C1 to C3 from the
second, and N1 to N5 from simulation of the first cut. Where the covering run
is not built yet, the item stands in signoff/pending.

.. table:: Findings

   ==== ================================================ ========= ================================================ ================================================
   ID   Failing case                                     Severity  Fix                                              Test or run
   ==== ================================================ ========= ================================================ ================================================
   R1   V_WL centred on replicas at VDD and V_BL reads   serious   Upper replica powered from the read level        stability bench (bitlines at the read level);
        with about -10 mV of read stability at 1.08 V              (VRD, 8.3% below VDD); V_BL 0.65 VDD             macro and read benches check reference cells
   R2   Floating unselected bitline sags in a write of   serious   write_driver holds the other bitline at VDD      column bench, 1 over 1 at every corner;
        1, and the written 1 falls back                            through a 10 um PMOS                             macro bench inverse pattern
   R3   Timed discharge lands at a data-dependent level  serious   Lowering stops near V_BL by itself (PMOS         column bench: 0 into zeros, 0 into ones,
        and writes the reference cell                              follower M13, M14) and the rail holds it         lone 1 among zeros; vbl_droop_mv
   R4   REF on the T1 tap in writes writes every         minor     REF is a read-chain pulse only                   pulse_timer structure; the logic bench is
        reference cell                                                                                              not built yet (pending)
   R5   Weak-inversion sense window at ss, -40 C         serious   Cell NMOS W x L 1.7 um2, T1 about a third of     sense_errors row, 100 samples at ss; read
        misreads 9 to 40 of 100 samples                            the window, matched CSA devices                  bench prints the signal of both values
   R6   Short cell NMOS cannot pass V_WL in a write at   serious   Long cell NMOS (0.85 um); write pulses of 10     stability bench prints flip_ns; still 14.6 ns
        ss, -40 C                                                  delay cells                                      at ss (pending)
   R7   Reference row conducts in standby through a      serious   REF and REFSET driven to the array low rail      standby bench, macro bench reads after a
        footer on the wordlines only                               VSSA, as the wordlines                           standby and wake
   R8   Macro bench of 22 to 37 minutes a run puts CI    serious   CPU table; 2 ns step limit; CI pattern on rows   .ci/run prints each bench's wall time; the
        over 120 minutes on 2 cores                                15, 14, 1 and 0, full pattern as make target     README lists them (budget not met)
   R9   Logic leaks 1.0 to 1.4 uA and d_cosim draws      serious   Logic typed out as kit cells for standby         standby bench on macro_cells; 3.5 uA of logic
        none                                                                                                        leakage measured, row open
   R10  Power model missed static and logic terms        minor     Model to add both terms                          power row; model not built yet (pending)
   R11  A corrupted reference cell stays wrong           minor     Wake cycle presets the reference row again       macro bench reads after a standby and wake
   C1   Uniform column data swamps the sense signal:     serious   Precharge bitlines at their exact read level     read bench: 0 and 1 on columns of all zeros
        0.3 pF of high nodes settles into the window               (VPC), EQ held past the wordline edge, I0 at     and all ones (row read_typical at tt;
                                                                   70 uA for the loaded time constant               sense_errors at ss)
   C2   I0 copy cannot power the read replica, so V_WL   serious   Read replica powered from its own rail VRD,      stability bench (read and write stability
        sits 18 mV above the write threshold                       an NMOS-input buffer biased from IBR, not V_WL   at every corner)
   C3   Running CLK in standby draws 15 uA of clock      serious   Kit latch clock gate (lgcp) at the pin, open     standby bench with CLK at 50 MHz
        power                                                      for the edge that samples CEN high
   N1   Wordline edge couples about 5 fC through every   serious   WL_RW and REF rise under EQ; REF held to SAE;    read bench, read_typical row
        cell holding 0, and REF falling returns it on              REFSET stops the reference current at T1
        the reference side only
   N2   I0 source in triode with 45 mV of headroom       serious   Read level 8.3% below VDD, set by a replica      read bench
        loses half of the signal                                   loop on VBP
   N3   Read replicas of vwl_gen draw 116 uA in standby  serious   Footers on both replica groups                   standby bench
        once the read rail is held at VDD
   N4   Generators wake in 2 to 4 us, not 20 ns          serious   None yet: the macro bench pauses the clock       wake row, not built yet (pending)
                                                                   after the first wake
   N5   Back-to-back accesses pull V_WL from 0.355 to    serious   None yet: the V_WL buffer must restore the rail  macro bench (pattern rows, pending)
        0.300 V at tt, and the inverse write fails                 within the cycle
   ==== ================================================ ========= ================================================ ================================================
