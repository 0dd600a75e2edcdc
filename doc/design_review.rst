.. ==============================================================================
.. design_review.rst  findings against the plan and what covers them
.. ==============================================================================

1 Review table
==============

The table lists every finding raised against the plan, with the failing case,
its severity, the fix taken or the reason for none, and the test or run that
covers it. R1 to R11 came from the first review of the plan, C1 to C3 from the
second, N1 to N5 from simulation of the first cut, and F1 to F11 and G1 to G5
from the review of the first cut and of the changed plan, P1 to P3 from
the layout and the crossing runs, S1 to S3 from the reads at the cold
corner and S4 from those at the hot slow corner, and H1 to H7 and I1 to I7 from the review of the corner work and of
the changed sense path and cell, T1 and T2 from runs at 105 C, and D1 from
the documents. Where the covering run is not built yet, the item stands in
signoff/pending.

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
   F1   Each access draws about 0.4 pC from V_WL and its serious   Class-AB rail buffer that restores one access's  macro bench prints vwl_droop_mv at every corner
        1 MHz loop returns it over a microsecond, so               charge within the cycle (in work, not yet in the (pattern rows, pending)
        V_WL falls from 0.355 to 0.300 V at tt and the             macro)
        inverse write fails
   F2   V_BL takes each write's charge and its ota sinks serious   V_BL buffer that sinks one write's charge within macro bench prints vbl_rise_mv at every corner
        only its bias, so 16 back-to-back writes walk              the cycle (in work)                              (pattern rows, pending)
        V_BL up
   F3   Row and column loads both stand for the same 225 serious   Standby bench holds all 256 cells and no loads;  standby bench; make standby-shares prints each
        cells, so standby counts their leakage twice               11.1 uA against the 14.6 uA counted twice        block's share
   F4   CI writes and reads row 15 only                  serious   Pattern row split by the lock: macro bench on    macro bench; column_pattern bench not built yet
                                                                   the critical row, column_pattern on all 16 words (pending)
   F5   Generators wake in 2 to 4 us and the macro bench serious   Clock pause removed; charge-shared rails, kicks  wake bench at every corner (wake row, pending);
        paused its clock, so the wake was never                    and held standby levels; 16 to 70 ns over the    macro bench with no pause
        exercised                                                  corners after the ota bias was cut for the
                                                                   CEN-low current
   F6   Power detector trips on one NMOS threshold,      serious   Trip on the hv against lv NMOS threshold         por bench at every corner, 1 us and 1 ms ramps
        released at 1.08 V at ss                                   difference; 0.708 to 0.903 V on the schematic    (por_release and five por rows met)
   F7   Kit-cell logic leaks 3.5 uA at ff, 105 C, 1.32 V serious   Logic powered down in standby behind a 48 um lv  standby bench at ff, 105 C, 1.32 V: 10.59 uA
        with the clock running                                     PMOS header (logic_switch); clock gate, CEN      before, 8.24 uA after (standby pending); logic
                                                                   flops, reset latch and clamps stay on VDD        share not measured
   F8   sense_bias holds two loops with no loop bench    minor     VBP loop replaced by the diode replica MP5D;     vbp_loop and vrd_loop at every corner
                                                                   loop benches on MP5D and on the VRD rail         (vbp_phase_margin, vrd_phase_margin)
   F9   In standby VPC and the bitlines float and drift  serious   VPC two PMOS diode drops below VDD in standby:   standby bench prints vpc_v, vssa_v, drift_pct
        (0.55 V at 1.6 us at ff) with VSSA at 0.31 V               0.59 V over VSSA at 0.30 V at ff, and every      and retention_errors over every cell; the run at
                                                                   cell holds; 11.8 uA at ff against 10.6 uA with   ss, -40 C stops on its time step; macro bench
                                                                   VPC floating, the rest from the V_BL clamp       reads back after a 1 us standby
   F10  Alternating reads and writes draw 1.47 mW at tt  serious   Charges kept printed while the corners close     macro bench prints write_pc, read_pc and
        before the logic                                                                                            idle_ma; power row (model, pending)
   F11  The write that the static margin calls safe      serious   None yet: write overdrive to be sized for the    column bench prints flip_ratio at every corner
        fails when V_WL is 30 mV low; the flip completes           flip time                                        (write_flip, pending)
        after the pulse
   G1   A class-A buffer fast enough for the cycle needs serious   Class-AB ota; its standby leakage set by minimum vwl_loop and vbl_loop on the real generators,
        0.7 to 1.7 mA                                              length devices, which leak least in this kit     wake bench; in-cycle restore unshown (rails
                                                                                                                    bench over the CPU limit); power row pending
   G2   References behind the buffers settle in tens to  serious   Capacitive dividers, kicks from a late enable,   wake bench prints each node's settling time
        hundreds of ns                                             VRD and VBP from held levels; the bias reference (VRD, VBP, VPC, VBI as well as the rails)
                                                                   and the ota offset still drift at ff; the write
                                                                   replica stays on the rail
   G3   A logic domain powered down in standby wakes     serious   Always-on reset latch held while VDDL is off and make macro-wake (start flops forced to 1 after a
        without reset and can fire a random write                  released while CLK is low in the wake cycle;     2 us standby): 0 cell flips, 0 Q changes,
                                                                   clamps on VDD on every net into the analog       clamped nets under 3 mV at tt; make
                                                                   blocks until the first access edge; the V_BL     macro-wake-fault (clamps open): nets at 1.25 V,
                                                                   divider footer is not built                      24 read errors; the Icarus X test is not built
                                                                                                                    (logic_reset pending)
   G4   The footer cannot reverse-bias the cell NMOS;    serious   Device table against source level: 0.3 V on VSSA device table (make devices); standby bench
        272 cells leak 13 uA without it                            cuts the off-current threefold only, so the
                                                                   bitline retention level must carry the rest
   G5   All 16 words in the whole macro take about 185   serious   Pattern split into macro and column_pattern      column_pattern bench not built yet (pending)
        CPU-minutes a run                                          benches
   P1   The drawn column's bitlines carry about 65 fF,   serious   Write pulses of 16 delay cells and a write       column bench on the extracted column through
        five times the 12 fF estimate, and the lone 1              chain that drains within four cells; the layout  the layout key (0 bit errors, flip ratio 0.66
        among zeros no longer flips at tt                          key is set                                       at tt)
   P2   The column and read benches lost their first     serious   First clock edge at 15 ns, after the chains      column and read benches at ff and at every hot
        clock edge at hot corners: a power-up glitch               drain                                            crossing (doc/crossings.rst)
        ran down the timer chain and held the start
        flop cleared
   P3   The por bench at fs and -40 C stops with         minor     None yet                                         make crossings (pending crossings:por:fs_cold)
        timestep too small on the 1 ms ramp
   S1   The read bench held high cell nodes at VDD, so   serious   High cell nodes start at the read level, first   read bench at every corner and end
        the sense bias loop started 160 mV off and                 edge at 15 ns
        drifted for about 150 ns, so the tt read failed
        with a later first edge
   S2   A cell holding 0 conducts 0.40 uA at ss, -40 C   serious   None yet: V_WL must rise at the cold corner      read_access and sense_errors rows (pending)
        at V_WL 0.316 V against the 1 uA budget, and the           (0.36 V reads all four with an ideal source)
        reads there fail
   S3   CSA mirror mismatch at I0 near 40 uA a side is a serious   None yet: I0 near the cell current, or an offset sense_errors row (pending)
        current offset of one or two microamperes, and             sampled and cancelled in each read
        every sense_errors sample misreads
   S4   The VSA output latch loads O and OB with gates   serious   O and OB each drive an inverter, whose loads     read bench at every corner and end, every
        whose charge depends on the value it holds, so             are equal before the decision, ahead of a NOR    output latch starting at the opposite value
        the latch leans about 10 mV towards the last               output latch
        value read; at ss, 105 C a 1 of 8.6 mV read 0
   H1   NMOS-strong cell: V_WL at 0.316 V against a      serious   PMOS-strong cell, 4 um x 0.3 um PMOS over the    stability row at every corner; read bench prints
        0.335 V threshold at ss, -40 C, a 0 cell reads             2 um x 0.85 um NMOS, V_WL at 71.4% towards a     I_C at ss, -40 C; cell table in doc/devices.rst
        0.46 uA and 134 mV of read room go unused                  stepped read replica
   H2   EQ release kicks CSO - CSOB by 9 to 20 mV        serious   Larger cell current (H1); a slower EQB, a later  project row eq_kick on the read bench at every
        towards a 1 at -40 C, as large as a 0's signal             NMOS release and 2 um equalisers did not hold    corner and end (pending)
                                                                   the kick to 10% (doc/failures.rst, 1.9), so it
                                                                   waits for the floor-plan redraw (pending)
   H3   Drawn column wiring moves the VSA decision by    serious   Floor-plan redraw of the sense stages with       extracted pair capacitances from the layout
        more than 10 mV (0.93 against 0.08 fF onto one             mirrored, shielded pairs (the next layout        run; read bench on the extracted column
        VSA output)                                                work; pending)
   H4   Fixed I0 of about 70 uA is 100 times the cell    serious   I0 from a replica of the cell at V_WL, 2 to 4    sense_errors row; sense_offset row; macro bench
        current at ss, its offsets move the signal by              times its I_C, with a regulated clamp; three     prints read_pc, write_pc and idle_ma at tt;
        10 to 75 mV, and a read cycle draws 36.2 pC                attempts read the column data, because the       power row (model, pending)
                                                                   bitline's data-dependent 340 fF needs more loop
                                                                   gain than the clamp current affords
                                                                   (doc/failures.rst, 1.9), so the fixed I0 stays
                                                                   (pending)
   H5   Lowered bitline takes 4.2 ns to come within      serious   Lowered bitline within 20 mV of V_BL 1 ns after  column bench prints the fall time and flip
        20 mV of V_BL at ss, -40 C, and neither write              enable, higher V_WL from H1                      ratio at every corner (write_flip)
        flips in its pulse
   H6   V_WL droops 36.4 mV and V_BL rises 58.9 mV in    serious   Rail buffers that restore each access within     project rows vwl_droop and vbl_rise on the macro
        the macro at tt, beyond 20 and 30 mV                       the cycle                                        and column_pattern benches at every corner
   H7   pattern_column has no bench, so 15 of the 16     serious   column_pattern bench: 16 words of the critical   column_pattern bench at every corner
        words of the critical column are never checked             column, shared blocks in transistors, the other
                                                                   columns as loads of real devices
   I1   An offset current integrates over T1 + T2 while  serious   I0 sources and MN5 to MN8 sized for that ratio;  sense_errors row; sense path offset printed from
        a 1 integrates I_R over T1 only, leaving a 1               offset printed from a mismatch run               a short mismatch run at ss and ff
        about 3.5 sigma
   I2   16 columns switching on kick the shared I0 gate  serious   Bias lines held within 10% through the switch-on read bench prints I0 over I_C at EQ fall and
        line and VBP while the window integrates                                                                    at SAE
   I3   In a write of 1 MN1 passes WL_RW to DN only up   serious   V_BL at 0.726 VDD, 0.789 V at 1.08 V, with the   column bench prints the flip ratio of both
        to V_BL minus its threshold, so with V_BL at               inverter on V_BL still tripping below V_WL       writes at every corner; stability bench prints
        0.70 V DN stops near 0.36 V                                                                                 V_BL and write stability
   I4   272 cells leak 2.4 uA at ff, 105 C, 1.32 V       serious   Standby split rebuilt from measured figures;     standby bench from the settled state (standby
        against their 0.6 uA share, whatever the PMOS              retention point and NMOS size as recorded        pending)
                                                                   attempts in the standby work
   I5   A read replica fed from the tracking I0 would    minor     The read-level replica of vwl_gen stays on the   wake bench at ss and ff
        pull V_WL down with it                                     buffered read level VRD
   I6   The PMOS-strong cell gains little at a fixed 44% serious   V_WL placed as high as read stability allows,    stability row at every corner; read bench prints
        between the trips, which balances ss only                  I_C at ss at least 2 uA, V_BL by I3              I_C at ss
   I7   At ff, 105 C, 1.32 V each low side carries up to minor     WL_W pull-down MDW doubled to 32 um; REFSET      project row low_sides: 16 columns of zeros at
        1.6 mA and needs about 12 Ohm for 20 mV                    driver and footer unchanged                      ff, 105 C, 1.32 V (low_sides bench)
   T1   At fs, 105 C all cells lost in standby (0.17 V   serious   VPC one 4 um x 0.5 um PMOS diode below VDD       project row retention, fs, 105 C, both supplies
        across them)                                               (0.42 V)                                         (retention bench)
   T2   At 1.08 V, 105 C a write right after a write is  serious   Write chain of dlygate4sd1, whose delay is flat  project row write_repeat (timer bench); make
        lost at tt, ss, sf and fs                                  over temperature                                 timer-crossings
   D1   Wake figures given as if for any wake; a wake    minor     README and pending: the figures hold for a       wake bench; wake row pending
        soon after power-up misses at every corner                 wake from a long standby
   ==== ================================================ ========= ================================================ ================================================
