.. ==============================================================================
.. failures.rst  design failures met, with cause and fix
.. ==============================================================================

1 Design failures
=================

Each entry below was met in simulation of the schematic, during the first cut
or while the corners were being closed.
Runs named here are ngspice runs of the project's benches or of scratch decks
at the typical corner unless another corner is named.

1.1 Sense amplifier
-------------------

**I0 source in triode.** With the read bitline 45 mV below VDD, the 35 uA I0
source ran in triode, so up to half of the cell current came from it instead of
the common-gate input and never reached CSO. The read level was moved to 8.3%
below VDD by a replica loop in sense_bias (VBP is set until a copy of the
bitline sits at that level), and vwl_gen takes the same level for its read
replica.

**Bitlines precharged to the wrong level.** Bitlines precharged to VDD, or to a
buffered copy of the read level with a 13 mV offset, kept settling through the
integration window. A bitline that carries 16 high cell nodes settles slowest,
so a column of zeros read as 1 and a column of ones as 0 (issue of uniform
data). The bitlines are now precharged from VPC, the replica bitline itself,
which is the exact no-current read level.

**Wordline coupling.** WL_RW and REF couple about 5 fC into the bitline through
the channel of MN1 and the gate of MP2 of every cell that holds 0. With REF
falling at T1 this charge came back only on the reference side, which read as
a 1. WL_RW and REF now rise while EQ is still high, REF stays high to SAE, and
the reference current is stopped at T1 by raising REFSET.

**Equaliser too weak.** NMOS equaliser switches did not conduct with CSO near
0.8 V at -40 C, and at 16 uA per mirror even transmission gates of 0.5 um left
70 mV between CSO and CSOB. They are now 4 um transmission gates.

**Current fed back through the inputs.** Pull-ups that held CSO, CSOB and the
mirror gates at VDD outside reads drove current backwards through MP5 to MP8
into the bitlines and lifted the read level rail by 70 mV. They were removed.

**Bitline time constant.** With I0 at 16 times the bias current the residue of
the wordline coupling on a loaded bitline still decided the read. I0 was
doubled to about 70 uA at tt, which made all four reads of the read bench
correct at tt, 27 C (read_errors 0, sense margin 23 mV).

**I0 switched on late.** The inverter that drives the I0 switches MPS1 and
MPS2 (64 um of gate) had a 0.3 um NMOS, so I0 came on about 1.2 ns after the
mirror foot. The bitlines dipped by 40 to 100 mV at the start of each read and
were still recovering when EQ fell. Their recovery depends on the column
data, because each high cell node on a bitline adds the gate of its MN1, some
25 fF, so the bitline that carries 15 high nodes lags its pair. With no
wordline raised, the column data alone left 44 to 57 mV between CSO and CSOB
at SAE at ss, -40 C and 1.08 V with the settled sense bias, and 18 to 22 mV
with the bias rails held by ideal sources, always with the sign of the
unselected cells' data (scratch runs of the read bench deck, schematic). The
inverter was given a 2 um NMOS and a 1 um PMOS, and that background fell to
12 to 16 mV. The NMOS is now 1 um for the read charge (see below). The rest
is the bitlines following VPC and VBP as they recover from the read's own
kick.

**Cell current too small at the cold corner.** At ss, -40 C and 1.08 V, V_WL
is 0.316 V and a cell holding 0 conducts 0.40 uA (DC sweep of one cell with
both bitlines at 0.92 V), against the 1 uA of the budget. The sense signal is
then a few millivolts, no more than the data background of the previous
entry and the latch needs, and the reads at ss, -40 C still fail with the
fixes of this section (2 read errors). The same read bench deck with V_WL
forced by an ideal source, with the I0 switch driver at 2 um, reads all four
values at 0.36 V (1.46 uA, 15.9 mV, 6.61 ns), and an earlier version of these fixes still misread one value at
0.34 V (0.86 uA). Not fixed here, because V_WL is set by vwl_gen. The
stability bench at ss gives 85 mV of read and
69 mV of write stability at V_WL 0.32 V (`signoff sim ... stability --corner
ss --samples 0`), so 40 mV more V_WL at the cold corner would leave about
45 mV of read stability before mismatch.

**CSA mismatch far above the cold cell current.** The sense_errors run with
10 mismatch samples at ss, -40 C and 1.08 V misread 1 to 4 of the 4 values in
every sample, with the sense signal spread from -153 to +42 mV
(`signoff sim ... read --corner ss --samples 10`, schematic, run with TB at
6 cells and a 4 um MPBE, before the last change of the read timing below). In sample 7,
mismatch left in the csa alone moved the four signals by 10 to 75 mV, in the
cells alone by less than 5 mV, in MN5 to MN8 alone by 14 to 63 mV and in MP5
to MP8 alone by 10 to 37 mV (scratch runs of that sample's deck with the other
devices' mismatch switched off). Each mirror carries about half of I0, some
40 uA at ss, -40 C, so a few millivolts of threshold mismatch in a 4 um2
device is a current offset of one or two microamperes, several times the
0.4 uA cell current. Not fixed. The offset follows I0, which is about a
hundred times the cell current at the cold corner, while the budget of the
moclatch architecture (section 5) sets it near twice the replica's cell
current, so the row needs either I0 that tracks the
cell current with another way to settle the loaded bitlines, or an offset
that is sampled and cancelled in each read. Larger mirrors alone cannot close
a factor of this size.

**Bitlines apart when EQ falls.** The wordline and REF edges kick each
bitline by 3 to 8 mV, and a bitline that carries 15 high cell nodes needs
longer than the 4 cells of EQ overlap to settle. At ss, -40 C the two
bitlines were still 1 to 2 mV apart when EQ fell, and through MP5 to MP8
that is a few microamperes of difference, more than the cell current. The
first half nanosecond after EQ fell then moved CSO by about 10 mV against the
sign of the stored bit. A 2 um PMOS (MPBE) now joins BL and BLB while EQ is
high, with a half-size dummy on each bitline to take back its channel charge.
Without the dummies, and with a 16 um switch, the charge that the switch
released split unevenly over the unequal bitlines and left up to 30 mV.

**Read timing.** At ss, 105 C the 15 delay cells from WL_RW to SAE took
7.75 ns, which left 0.25 ns for the latch against the 8 ns limit. T2 is now
6 cells, so WL_RW to SAE is 14 cells and RD_EN lasts 21 cells instead of 22.
Moving the fall of EQ closer to the wordline edge (TO of 2 cells) made every
cold read worse. A TB of 6 or 8 cells gave the bitlines longer to settle
before WL_RW, but the I0 sources then run longer in every read, and TB stays
at 5.

**Read charge.** The macro bench at tt, 1.2 V (`signoff sim ... macro --corner
tt --at vdd=1.2`, schematic) gave 26.96 pC for a read cycle before these
changes. With TB at 6 cells, a 4 um MPBE and a 2 um NMOS in the I0 switch
driver it gave 27.83 pC, because I0 came on with the foot and ran for the
whole of RD_EN. With TB at 5 cells and MPBE at 2 um it gave 27.07 pC. The
driver's NMOS is now 1 um, still more than three times the first 0.3 um
device, and the read cycle takes 26.73 pC. The write cycle went from 24.80
to 24.83 pC.

**Slow latch.** A PMOS-input latch with CSO near 0.6 V had not resolved after
0.8 ns. The VSA is now an NMOS-input StrongARM latch.

**Current memories.** A version that sampled each side's own bias current in
NMOS memories removed the I0 mismatch but let CSO and CSOB drift to the rail
within the window. It was abandoned for the cross-coupled mirrors.

1.2 Cell and levels
-------------------

**Weak cell PMOS.** A 0.8 um x 0.3 um cell PMOS cut the coupling charge but
slowed the recovery of the cell's high node so much that the reference signal
arrived after SAE. The cell went back to 2 um x 0.6 um.

**V_WL at the replica midpoint.** With V_WL halfway between the replica trip
points the stability bench gave 62 mV of read and 114 mV of write stability,
because the cell flips on both inverters. V_WL now sits 38% of the way from
the write trip to the read trip (75 and 82 mV at tt, 1.08 V).

**Slow write at ss.** The stability bench gives a flip time of 14.6 ns at ss,
-40 C, against a 4.6 ns wordline pulse, so the write fails there. The write
pulses were lengthened from 4 to 10 delay cells, which is enough at tt and ff.
The slow corner is still open.

**Write chain too slow to drain.** With 10 delay cells a pulse the 1 over 0
flipped 3.58 ns after its WL_RW edge at tt against a 3.38 ns pulse (flip ratio
1.06), and 4.78 ns after it at fs against 4.50 ns. Longer pulses did not fit
the cycle, because the start flop is cleared by the chain's last tap and stays
cleared until the low level has run down the whole chain again. At ss the
23-cell chain already ended 10.8 ns after the clock edge and needed as long
again to drain, so a write in the next cycle would have been lost. Every
fourth tap of the write chain, and every tap that shapes a pulse, is now an
AND gate with the start flop's output, so the chain empties within four cells
of the clear. The pulses are 16 cells long. The column bench
(``signoff sim signoff/moclatch.toml column --corner C``, schematic) then gave
these figures.

.. table:: Column bench with 16-cell write pulses (schematic)

   ======  ==========  =============  ==========  ============================
   Corner  Bit errors  WL_RW pulse    Flip ratio  WL_W falls after clock edge
   ======  ==========  =============  ==========  ============================
   tt      0           5.82 ns        0.61        13.6 ns
   ff      0           5.19 ns        0.45        not read
   fs      0           7.73 ns        0.61        17.96 ns
   sf      0           6.38 ns        0.94        not read
   ss      2           7.40 ns        no flip     17.6 ns
   ======  ==========  =============  ==========  ============================

The sf write now succeeds, but its flip ratio misses 0.7, and at ss neither
written cell flips (the levels, see the write attempts below). In the column
bench the supply charge from the clock edge to 20 ns later rose from 10.1 to
10.8 pC for its four columns at tt. The macro bench at tt gave a write cycle of
34.7 pC against 24.8 pC with the old chain, but in that run V_BL was near
0.3 V and V_WL near 0.1 V at the measured write, because the generators had
not woken (see the slow wake), so that figure does not stand for a write at
the right levels (ngspice runs of the macro deck at tt, schematic, by hand).

The read chain had the same fault: at ss its 23 cells ended about 10.5 ns
after the edge and drained for as long again, so a read in the next cycle was
at risk. Its six pulse taps are now gated the same way. Its other cells need
no gate, because the read leaves about half the cycle for them to drain. In
the read bench at tt (extracted column, ``signoff sim ... read --corner tt``)
the access time went from 5.80 to 6.02 ns and the sense signal from 17.4 to
21.3 mV, and at tt, 105 C and 1.08 V the first clock edge is no longer lost
to the power-up wave: all four values read in 7.99 ns.

1.3 Generators, standby and power-up
------------------------------------

**Standby current of 116 uA.** The read replicas of vwl_gen had no footer, and
in standby the read level rail is held at VDD for the bitlines. Footers on
both replica groups were added.

**V_WL droop under accesses.** Each wordline edge draws about 0.4 pC from
the 25 pF V_WL rail, and the 1 MHz loop of its ota restores it over about a
microsecond, so back-to-back accesses pull V_WL from 0.355 V to 0.300 V at
tt. The write of the inverse checkerboard then fails in the macro bench
(48 bit errors). No fix is in place yet; a faster buffer or a rail that is
restored within the cycle is needed.

**Slow wake.** The ota settles its 25 pF V_WL rail in 2 to 4 us. The macro
bench stopped the clock for 4 us after the first wake; the wake row is open.
Two attempts on branches (not on main) are recorded here with their single
`signoff sim` runs on the schematic.

1. Branch wip-rails: a class-AB ota and charge-shared rails in vwl_gen and
   vbl_gen. The wake bench settled in 17.6 ns at ff but 39 ns at tt and
   140 ns at ss, because VRD from sense_bias took 100 to 300 ns, and the
   NMOS half of the vbl_gen charge-share switch leaked 8 uA at ff.
2. Branch wip-wake: wip-rails merged with the sense_bias rework (a diode
   replica for VBP, VPC held at VDD in standby), a held gate on the read
   level amplifier, wake kicks from a delayed enable and a PMOS-only share
   switch. The wake bench settled in 17.0 ns (tt), 16.3 (ss), 19.9 (sf),
   28.7 (fs) and 48.1 ns (ff); at ff the V_BL ota has about 30 mV of
   systematic offset, so the charge-shared V_BL lands 40 mV off and its
   4 MHz loop closes the rest slowly. Every loop kept at least 71 degrees.
   The standby bench at ff rose from 10.6 to 16.2 uA, mostly because the
   bitlines are now held at VDD in standby, and with CEN low the generators
   and sense bias draw 462 uA against 372 uA on main at tt (operating
   point). Both rises break the rule that a change must not raise the
   standby or power figures, so the branch was not merged.

**Power detector spread.** Release of REFSET ranges from 0.64 to 1.08 V over
corners and ramps, outside 0.6 to 1.0 V at ss and sf with a 1 us ramp.
The detector tripped on one NMOS threshold behind a divider, and that
threshold alone moves by about 0.22 V from ff, 105 C to ss, -40 C. It now
trips on the difference between a thick-oxide and a thin-oxide NMOS threshold,
which moves far less. The por bench of this issue (`signoff sim ... por` at
each corner, schematic) gives a release from 0.708 V (fs, 1 ms ramp) to
0.903 V (ss, 1 us ramp) and a settled current of at most 0.42 uA (ff). Note
that the new detector holds VSSA at VSS until it trips. A 5-sample mismatch
run at ss on the helper branch released one sample at 1.08 V; the lock holds
this row without mismatch samples, so that case is not in CI.

**Logic leakage.** The 140 kit cells of the logic leak 2.9 uA at ff, 105 C, and
3.5 uA with the clock running into the clock gate, against a 3 uA limit for
the whole macro.

**Standby leakage counted twice.** The row loads of rows 0 to 14 and the
column loads of columns 0 to 14 stood for the same 225 cells, so the standby
bench counted their leakage twice (14.6 uA at ff, 105 C, 1.32 V). The
standby bench now holds all 256 cells and no loads (array_full), and gives
11.1 uA there (``signoff sim signoff/moclatch.toml standby --corner ff``,
schematic).

**Zero-volt sources slow the standby run.** With a zero-volt source in each
block group's supply the standby run took 25 minutes for 1.6 us, against 8
minutes for the same deck without them, and gave the same total to 0.02%.
CI runs the plain bench, and the shares are a record run
(``make standby-shares``).

**Footer gives little.** The device table shows that raising the source of
the cell NMOS (2 um x 0.85 um) to 0.3 V at ff and 105 C, with its gate on its
source, cuts its off-current only from 23.9 to 7.5 nA/um with the drain at
1.32 V. The footer alone cannot bring 272 cells to their 0.6 uA share, so the
retention level of the bitlines has to carry the rest.

**Device script in a clean HOME.** scripts/devices.tcl ran ngspice without
the kit's OSDI models once no start-up file was left in HOME, and every
device was an unknown model. The script now points SPICE_USERINIT_DIR at the
kit's own start-up file.

**Write flip after the pulse.** The column bench now times each flip from its
wordline edge. At tt a 1 over 0 completes 3.67 ns after the WL_RW edge, while
the pulse lasts 3.38 ns (both at 0.15 VDD), so the write at tt succeeds only
because the cell regenerates after its wordline has fallen. At ss and -40 C
neither written cell flips. The row write_flip (0.7 of the pulse) is open.

**First clock edge lost at ff.** At ff and 105 C the column bench gave no
wordline pulse and the read bench no read, so write_flip, write_typical and
read_access had no value there; the same held at every hot crossing. The
start flops of pulse_timer glitch to about 0.3 V while their supply vddl
rises, and the glitch runs down the delay chain. At ff its last tap was
still high at 8.3 ns and held the write start flop cleared through the
first clock edge at 5 ns. In the macro the power detector holds the reset
for far longer than the chain takes to drain, so only the benches were
wrong. The column bench now gives the first clock edge at 15 ns, and at ff
it then gave 0 bit errors and a flip ratio of 0.77. The read bench with the
same change read all four values at ff, 105 C and 1.08 V with 6.26 ns of
access time, but the CI run of commit 5587434 showed that at tt it then
misreads a 1 (2 mV of signal). Single runs at tt gave 23.7 mV of signal with
the first edge at 5 ns and 12 mV at 10 ns, so the read path drifts after
power-up. That drift was the bench's own (see the next entry), and the read
bench now gives its first edge at 15 ns as well.

**Read bench started far from its bias point.** The read bench held every
high cell node at VDD through the operating point. The cells lifted their
bitlines, and the precharge switches lifted VPC, to 1.02 V at ss, -40 C and
1.08 V (settled level 0.995 V). The read level loop of sense_bias answered by
pulling VBP to 0.17 V against a settled 0.33 V, and it needs about 150 ns to
come back, with VPC passing through a dip (0.944 V at 40 ns at ss, 1.075 V at
20 to 40 ns at tt against 1.110 V settled). A read at 5 ns therefore ran with
VBP 160 mV low, and a read at 15 ns ran inside the dip, which is the drift
that made the tt read fail with a later first edge. With the first edge at
200 ns the same deck read all four values at tt with about 23 mV or more. The
bench now starts the high cell nodes at 0.92 VDD, the read level. VPC then
starts within 5 mV of its settled level at ss and tt and stays there (scratch
runs of the read bench deck with the first edge at 200 ns, schematic), and the
first edge moved to 15 ns. The slow recovery of the loop itself is a property
of sense_bias. A read kicks VBP by about 10 mV, and VBP still moves by about
0.5 mV/ns when SAE fires.

**Write at ss, three attempts.** Each attempt ran the column bench at ss,
-40 C and 1.08 V by hand (the deck that `signoff sim ... column --corner ss`
writes), with V_WL and V_BL forced by ideal sources in place of the two
generators, so the level could be swept. The generators themselves were not
changed, and none of these runs is a sign-off figure. Every case still had
2 or more bit errors.

1. Levels alone. V_WL from 0.32 to 0.44 V and V_BL from 0.70 to 0.45 V, with
   the landed write_driver. The lowered bitline took 4 ns to fall from 1.08
   to 0.70 V and stalled near 0.62 V when V_BL was 0.50 V, because the
   follower M13 and the PMOS switch M11 are both near their threshold at the
   end of the swing. No cell flipped on either pulse.
2. Write driver. Follower and its replica four times wider, and an NMOS
   switch (8 um x 0.3 um) beside M11 and M12. The bitline now reached a
   0.45 V V_BL within 2 ns. The written node /DN first follows the bitline
   through MP2 only to about 0.85 V, one PMOS threshold above DN, and from
   there MN2 alone discharges it, at about 85 mV/ns with 0.37 V on its gate
   (its threshold at ss and -40 C is near 0.33 V). It reached 0.65 V when
   WL_RW fell, above the trip of inverter 1, so the cell went back.
3. Longer pulses. The same driver with 16 delay cells a pulse (6.8 ns at ss).
   With V_WL at 0.40 V and V_BL at 0.45 V both written cells flipped, but
   the bench still had 4 bit errors: a 0 cell of row 14 and a reference
   cell on the lowered bitline flipped as well, and a 1 cell of row 14 was
   lost. A cell that holds 0 on a lowered BL has its /DN pulled down with
   the bitline through MP2, and 0.45 V is below the trip of inverter 1,
   which is powered from the held bitline at VDD. V_BL therefore has a
   floor set by the unselected cells, near 0.6 V at ss. With V_WL at 0.32 V
   the written 1 did not flip (3 bit errors). With V_BL at 0.65 V and V_WL
   at 0.40 V both written cells flipped (the 1 over 0 in 6.69 ns against a
   6.8 ns pulse, a ratio near 1.0), yet 0 and 1 cells of row 14 on both the
   lowered and the held bitline still changed state (3 bit errors), so the
   floor is not the only disturb. Its cause was not found in these runs.
   Points at 0.55 and 0.60 V did not reach an operating point in the
   scratch deck.

The cause is the cell: the written node carries the gates of MN1 and MP1
(about 2.9 um2) and is discharged by one NMOS at a V_WL that the read
stability keeps near its threshold at ss and -40 C, while V_BL cannot go
much below 0.6 V without flipping the unselected cells of the column. The
window that remains at ss needs longer pulses, a V_WL near 0.40 V and a
faster bitline together, or a cell with less gate area on its nodes, traded
against stability and standby. None of the three is landed, and write_flip
stays open with no flip at ss.

**Share switch leaking from the clamped rail.** The charge-shared wake of
vbl_gen holds V_BL at VDD and its wake capacitor at VSS in standby, joined by
a transmission gate of 60 um devices. At ff, 105 C and 1.32 V the NMOS half
leaked 6.9 uA across the full supply, and vbl_gen drew 8.0 uA in standby (wake
bench). The NMOS half is gone. The PMOS alone passes the 0.65 VDD level with
its gate at VSS, and leaks under a nanoampere.

**Longer channels leaked more.** The replica footers of vwl_gen were lengthened
from 0.13 to 0.5 um to cut their standby leakage, and it rose from 0.4 to 3 uA
each at ff, 105 C and 1.32 V. The lv devices of the kit have halo implants, so
the threshold falls with length and the minimum length leaks least. The
footers are back at 0.13 um, and the share switch of vwl_gen is a stacked pair
of 0.13 um devices.

**Read level rail collapsing at wake.** With the output device of the VRD loop
held off in standby (A2 at VDD), VRD fell from VDD to 0.2 V within 30 ns of
the wake edge at tt. The vwl_gen read replicas draw about 33 uA from a rail
with no decoupling, while the 4.5 uA tail of the amplifier had to slew the
gate of the 40 um output device, and the bias line IBR took 60 ns to rise.
V_WL followed, and settled 65 ns after the edge. A2 is now held at VSS in
standby, so the output device keeps VRD at VDD until the loop takes over.
The tail is four times larger, and a kick capacitor from EN lifts IBR at the
edge.

**Amplifier pair shorting the standby holds.** With A2 held at VSS and A1 at
VDD in standby, the unbiased followers left both inputs of the pair near
1 V, and the pair conducted 120 uA from A1 to A2. The mirror is now cut from
VDD by a head switch in standby, and A1 is left to follow the pair.

**Wake kicks shunted by the standby holds.** CKN in vbl_gen and CKI in the
ota were driven from EN, whose edge comes before ENB lets go of BIASN and
IBIAS. The kicks were lost, the start-up branch pulled BIASP 110 mV below its
level, and the bias currents stayed 30% high for 50 ns, so the ota offsets
drifted and V_BL crept by 10 mV after the share. Both kicks are now driven
from a late enable, an inverter on ENB.

**VBP behind a large capacitor.** The VBP diode replica is decoupled by 2.4 pF
and discharged by a quarter of I0, so VBP took 110 to 150 ns to settle, and
the current that MP5D drew from VRD meanwhile moved VRD and V_WL. The
decoupling capacitor now sits between VBP and ENB, and VBP is held at VDD in
standby, so the wake edge couples VBP to just under its level and MP5D brings
it up. VBP settles in 20 ns at tt. At ff it follows the slow settling of VRD.

**Charge-share landing moved by the ota.** A share switch that takes several
nanoseconds lets the ota drive the rail during the share. V_WL landed 17 mV
high and V_BL 12 mV low at tt, and the loops (10 and 4 MHz) then took tens
of nanoseconds to remove the error. The share switches are wider and of
minimum length, and both wake capacitors are trimmed for the landing at tt.

**Bitlines held at VDD in standby.** To make the cells' retention supply a
defined one, VPC was pulled to VDD in standby, and through the csa every
bitline with it. The cells then leak across 1.32 V minus VSSA at ff and
105 C, and the standby bench rose from 10.6 to 16.2 uA. VPC is now held by a
stack of two PMOS diodes below VDD in standby. One diode (0.5 um x 2 um) put
VPC at 0.79 V and the bench at 12.3 uA, two of 1 um x 1 um at 0.61 V and
12.0 uA, two of 0.5 um x 2 um at 0.59 V and 11.6 uA (11.8 uA once the
share switch below was single again), against 0.54 V and 10.6 uA with VPC
floating on main (`signoff sim ... standby --corner ff`,
schematic). With the last pair every cell holds at ff, 105 C and 1.32 V,
split by at least 98% of its 0.29 V supply. The rest of the excess comes
from vbl_gen, which now clamps V_BL at VDD for the charge-shared wake: 1.77
uA in standby at ff against about 0.4 uA for both generators before
(operating point of the wake bench in standby). Of it the write replica
footer of vwl_gen takes 0.41 uA, the share switch 0.48 uA and the ota sink
0.23 uA, so the earlier note that the PMOS share switch leaks under a
nanoampere does not hold at ff. A stacked pair of twice the width in place
of the share switch cut vbl_gen's standby current only from 1.66 to 1.57 uA
at ff and was taken out again.

**Mirror across finger widths.** Halving MNI and MPDI in sense_bias, to halve
the 149 uA of the I0 reference, moved VBI from 0.35 to 0.52 V at tt rather
than leaving it in place. In the kit's lv PMOS model a single 32 um finger
at 1 um length needs about 0.14 V less gate drive than a 16 um finger at the
same current density (operating points of single diodes at tt), so a mirror
between unlike finger widths is not a ratio of widths. MPDI stays a copy of
the column source, and the idle current was taken out of the otas instead.

**Idle current of the class-AB otas.** With CEN low at tt, vbl_gen, vwl_gen
and sense_bias drew 462 uA against 372 uA on main (operating point with the
enable held high and the loads of the wake bench). The two otas alone took
87 and 48 uA, of which 28 and 20 uA were the standing current of the output
mirrors. A first cut halved both ota biases and the output mirror ratio
(370 uA), but then the V_BL ota could no longer source the write replicas
at ff: V_BL settled 65 mV low and the wake took 193 ns there. The output
ratio is back at sixteen, the standing current of the output diodes is a
quarter of the ota bias, the V_BL ota has half and the V_WL ota a quarter of
its former bias, and the read level amplifier half of its tail. The three
blocks draw 370 uA at tt. The wake bench then settles in 16 to 70 ns over the
corners (README, wake and rail loops), against 16 to 48 ns before.

1.4 Benches and tools
---------------------

**Reads after the merges.** The cold read branch read every corner and end
but ss, -40 C on the schematic. Merged with the fast wake of the generators
and sense bias, the gated read chain, the V_WL move to 44% and the drawn
column, the read bench at tt (``signoff sim signoff/moclatch.toml read
--corner tt``) misreads at -40 C and at 105 C, 1.08 V: 2 read errors each on
the extracted column and 1 each on the schematic, where a 1 on a column of
zeros gives only 5.8 and 5.1 mV. The read chain ungated, or V_WL back at 38%,
gave the same misreads on the schematic, so the drop came with the merged
generators and sense bias (the halved read level amplifier tail and the new
VPC and VBP levels are the candidates). Its cause was not found in this
session. At tt, 27 C and 1.2 V the extracted column still reads without
error (5.67 ns, 8.4 mV for a 0).

**Failed measures inside max().** ngspice's max() takes a failed measure as
1, so the read bench gave an access time of 1e9 ns when an output edge was
missing, and the column bench's flip ratio could have taken 1 for a cell that
never flipped. Both now add their edges with a zero weight, which makes the
figure fail with any of them.


**Kit flops at the operating point.** Gmin and source stepping failed on
decks with the kit flops powered. A 1 TOhm shunt on every node (rshunt) and a
logic supply that rises in the first 2 ns of the read and column benches fixed
it.

**Buffer pins.** The kit buffers' pin order is X A VDD VSS; the first read
bench wired them backwards and no pulse reached the column.

**Time step.** A 100 ps transient step limited every macro run to 100 ps and
made the first cycles take 10 minutes; the macro bench now sets a 2 ns limit.

**xschem exit code.** xschem exits with code 10 on some clean schematics and on
resistors whose w and l carry a unit suffix. The Makefile checks the written
netlist instead, and resistor sizes are given in metres.

**Logic netlists.** SPICE ignores case, so internal nets named like ports
shorted buffer inputs to their outputs; Yosys reorders ports; a 5 ps output
step slowed the logic bench threefold. Internal names are whole words, the
port order is fixed in rtl/logic.mk, and the step is 100 ps.

**Stability bench.** Ramps shorter than 100 us were not quasi-static at ss;
the ramp is 1 ms. Singular-matrix warnings on the way to an operating point
made 3 of 200 runs fail; they are no longer counted as errors, because a
failed operating point is still caught.

**Macro bench inputs one edge late.** The pattern generator set each cycle's
pins half a period after the edge that should sample them, so every access
took the previous cycle's address and data, and the first wake cycle came
after the 4 us pause instead of before it, with V_WL and V_BL still near
0.15 V at the first access. The CI run of commit e9dda95 gave 25 to 56 bit
errors from it. The inputs are now set half a period before their edge.

**d_cosim time reversal.** At ff and 1.08 V the macro run printed "time
reversal in Icarus Shim VPI" at five clock edges, and the sign-off tool voids
a run with an ngspice error. The registers in Icarus answered 1 ps after
their input event. An event that fell inside a longer analog step made
d_cosim cut that step back to the event, behind the time that Icarus had
already reached. The d_cosim delay is now 50 ps, close to a kit flop's
clock-to-output time, so the output is scheduled ahead instead. The macro run
at ff and 1.08 V then ended with no time reversal.

**Clock pause after a wake.** The macro bench stopped its clock for 4 us after
the first wake cycle so that the generators could settle, which hid the slow
wake. The bench now runs the clock through a 1 us standby and starts the
first access right after each wake cycle. With the present generators the
accesses after a wake fail (35 bit errors at ff and 1.08 V).

**CPU time.** The CI run of commit e9dda95 took 353 CPU-minutes against the
200 of the CPU table: 168 for eight macro runs of about 21 minutes, 123 for
111 read runs of about 67 s, and 56 for 1,000 stability runs. The macro bench
in CI was cut to the critical row, and the full 16-row pattern is the make
target macro-full, not run in this issue.
The macro bench at tt (`signoff sim ... macro --corner tt`, one thread,
schematic) spent 16,668 time points and 1,603 s with the project's reltol of
1e-4, and 7,743 points and 753 s with 1e-3, for 48 bit errors in both and
rail figures and charges within 0.5%. The macro bench now sets reltol to 1e-3
for itself; every other bench keeps 1e-4.

**Loop benches on copied loads.** The vwl_loop and vbl_loop benches loaded a
bare ota with capacitors typed into the deck, which no longer matched the
generators after the rail work (130 um against 112 um on V_WL, no wake
capacitor behind the share switch, no compensated divider and the wrong bias
on V_BL). Both benches now open the loop inside the real generator, in copies
of its netlist with the ota input brought out (``build/netlist/*_open.spice``,
made by the Makefile). On the copied load the V_WL loop gave 57 degrees at tt.

**No operating point at ss.** KLU found no operating point of vbl_loop at ss,
and the bench stopped with the loop break 0.49 V open. The deck now selects
the sparse solver. The wake bench with whole columns as load did not converge
in standby at ss either, and its transient operating point ran for 16 minutes.
The wake bench now loads the bias lines with the csa and the rail with the
write drivers, and leaves out the cells, which load none of the timed rails.

1.5 Sense column layout
-----------------------

Each entry below was met on the extracted sense column in the read bench at
tt (``signoff sim signoff/moclatch.toml read --corner tt --samples 0``) or in
ngspice runs of that bench's deck with the extracted netlist edited by hand.

**One track a net in each channel.** The first layout gave every net its own
track in each channel, ran every track out to a spine beside the rows, and
put 85 fF on CSO and 160 fF on the write delay nodes. The read signal fell to
5 mV. Tracks now share a row of the channel where they do not overlap, the
sense nets take the rows nearest the devices, and each spine stands near the
middle of its terminals, which brought CSO to 23 fF. The bitline spines run
over the cells, which halved the bitline wiring to about 65 fF.

**I0 source split into fingers.** The layout first drew MPB1 and MPB2 (32 um
by 1 um) as eight 4 um fingers each. In the kit's models the fingers carry
visibly less current than the single 32 um finger of the schematic, and CSO
sat near 0.86 V with 3.4 mV of signal on a read of 1 even with every wiring
capacitor taken out of the extracted netlist. Merging the fingers back in that
netlist restored 25 mV, while merging any other split devices did not. MPB1
and MPB2 are now one finger each, as the schematic gives them.

**Sense latch offset from its wiring.** With every vsa source on the left and
the two halves of the latch at different places in the NMOS and PMOS rows, O
and OB carried 11.5 and 13.8 fF of wiring, QI and QIB 11.3 and 18.9 fF, and
the latch read 1 with 42 mV at its inputs. The vsa is now mirrored about its
tail with the sources and drains of its right half exchanged, both rows are
padded onto one axis, and the second spine of each pair takes the mirror of
the first one's slot. O and OB then carry 10.1 and 10.7 fF, and the read at tt
has no error.

**Write of 1 on the extracted column.** On the schematic the lone 1 among
zeros of the column bench flips 3.66 ns after the WL_RW edge, already after
its 3.38 ns pulse (write_flip is open). On the extracted column at tt it does
not flip at all, so write_typical misses with one bit error
(``signoff sim signoff/moclatch.toml column --corner tt --samples 0``). Taking
either the bitline capacitors (about 65 fF each) or the cells' DN and DNB
capacitors (5.4 fF each) out of the extracted netlist lets it flip, at 3.99
and 3.42 ns, so the write sits on an edge that either load tips. Drawing each
cell's own spines near the middle of its terminals took DN from 9.2 to 5.4 fF
and was not enough. Not fixed: the write overdrive or its pulse must grow, and
the cell pitch of 9.465 um gives bitlines about five times the 12 fF that the
schematic estimated. The layout key waited until the write pulses were
lengthened to 16 delay cells (see the write chain under 1.2). The column
bench on the extracted column then wrote without error at tt with a flip
ratio of 0.66, and the key is set in signoff/moclatch.toml.

1.6 Switched logic supply
-------------------------

**Clamp on an inverted input.** The first isolation clamps were kit nor2b
cells with the switched net on B_N. In the kit netlist B_N drives an inverter
of its own on the always-on supply, so a floating net at mid-supply would turn
on both of its devices. This was found in the kit netlist before any run. The
clamps are now and2 and nand2 cells with the switched net on an input whose
NMOS is in series with the one that access holds off, and whose PMOS is in
parallel with the one that access holds on.

**Reset released at the first access edge.** The reset of the switched
supply was first planned to end at the first access edge after the wake edge.
The start flops of pulse_timer take that edge's request, so a reset that ends
at the same edge races their recovery time and can drop the first access. The
reset is now ended by a latch while CLK is low in the wake cycle (at least
8 ns before the first access edge), and only the isolation waits for that
edge.

**Standby current after the power-down.** With the logic on its switched
supply the standby bench gives 8.24 uA at ff, 105 C and 1.32 V, against
10.59 uA with the logic on one supply (``signoff sim signoff/moclatch.toml
standby --corner ff``, schematic, one run each). The row is still missed,
mostly by the columns and sense_bias. The share run (``make standby-shares``)
passed 29.6 CPU-minutes on the switched supply without finishing and was
stopped, and so did a copy of the standby bench with one zero-volt source in
the logic's supply alone, so the logic's own share is not measured.

**Idle current at tt.** The macro bench at tt and 1.2 V gives idle_ma
0.3591 mA with the switched supply against 0.3580 mA on commit a8b7274, and
the charges of a write and a read cycle rise by 0.1 pC (``signoff sim
signoff/moclatch.toml macro --corner tt --at vdd=1.2``, schematic). The
figure must not rise. Its source was not found: a hand run of the same deck
with the logic's supply on a zero-volt source stopped with timestep too small
at 144 ns.

1.7 PMOS-strong cell
--------------------

**False latch in the lumped row cells.** The first read bench at ss, -40 C
and 1.08 V with the cell PMOS at 4 um x 0.3 um held the critical row's WL_RW
at 0.89 V before the read and at 1.05 V during it, so every value read wrong
(sense0_mv -142). array_load shorted the DN node of its eight cells holding 0
to WLRW, as if MN1 always held it there. With WLRW high, MP2A turned off and
MN2A pulled DNB0 down, and the eight strong PMOS of MP1A then drove WLRW
towards VDD against the wordline driver, a latch that no real cell has because
MN1 opens once DNB falls (waveforms of a hand run of the read bench). Each
lumped group is now one wide cell with its own DN0 or DNB1 node and its MN1 or
MN2, and an initial condition sets only the low node of each, so the state
holds at any supply. The read at ss, -40 C then gives signals of the right sign
(sense0 10.9 mV, sense1 19.2 mV), but both 0s still read as 1 (``signoff sim
signoff/moclatch.toml read --corner ss --samples 0 --at temp=-40``, extracted
sense column).

**Tracking I0 behind a plain common gate.** A first tracking I0 took VBI from
a copy of the 32 um x 1 um column source whose drain sat on a replica bitline,
through copies of MP5 and MP7, with four cell NMOS at V_WL pulling on it, and
VBP from a 16 um diode sunk by four more replicas. It set I0 at 2.0 to 3.8
times I_C over the corners (2.46 uA of I_C and 5.0 to 5.8 uA of I0 at ss,
-40 C), but every column then read its own stored data rather than the
addressed cell: +69 and +75 mV for a 0 and a 1 on the column of zeros, -82
and -4.5 mV on the column of ones (read bench at ss, -40 C, 1.08 V, extracted
column). BL on the column of zeros relaxed from 1.014 to 0.955 V over 9 ns. A
bitline with 15 high cell nodes carries about 400 fF (hand estimate), and a
common gate at a few microamperes gives it an input resistance of nVt/I0,
5 to 15 kOhm at ss, so the time constant exceeds the 4.6 ns window and the
cell current charges its own bitline instead of CSO. CSO and CSOB also sat at
0.28 to 0.48 V, where the NMOS-input VSA decides nothing, so it misread
-103 mV of the right sign. The attempt was reverted to the fixed I0. The
tracking I0 needs a regulated clamp whose loop gain, not I0, sets the bitline
input resistance; a hand estimate puts its amplifier at 0.2 to 2 mS for a
loop stable from 30 to 400 fF, tens of microamperes per bitline, which must
still fit the power row. A 16 um source at the same VBI also carried 16.7 uA
at 78 mV against 8.6 uA at 102 mV for the 32 um one at ss, -40 C, so a
replica of the column source must be a full-size copy.

**V_BL sag at the hot corners.** With V_WL at a fixed 60% between the replica
trips, V_BL sagged to 0.74 V at fs and 0.71 V at ff, because the eight write
replicas of vwl_gen drew 11.5 uA each from the V_BL rail at ff, 105 C and
overloaded its ota. The write replicas are now two, and the V_BL ota runs at
twice its bias (MIO 4 um). V_BL then sits at 0.773 to 0.789 V over the
corners at 1.08 V (stability bench, nominal, schematic).

**A held V_BL breaks the fixed fraction.** Once V_BL no longer sagged, the 60%
fraction left the hot corners read-limited (about 28 mV of read stability at
ff and fs, estimated from the levels, not a bench run), and the read level sagged
60 mV under three read replicas. The read replica is now one cell PMOS over
two cell NMOS in series, which lowers its trip by a step that grows with
temperature (20 mV at ss, 51 mV at ff) as the cell's own flip point does, and
V_WL sits at 71.4% of the way from the write trip to that trip (RMIDR and
RMIDW 286u and 714u, capacitors in the exact inverse ratio). Stability at
mean - 3 sigma of 200 samples is then 33.4, 25.2, 37.1, 28.7 and 32.9 mV at
tt, ss, ff, sf and fs (``signoff sim signoff/moclatch.toml stability --corner
C``, schematic, at 1.08 V), and a 0 cell at ss, -40 C conducts about 2.9 uA.

**Ota offset in the level spread.** The offset of the shared ota set most of
the sample spread of both levels, and the 4-sigma stretch row gave 0.289 at
ss. Its NMOS mirrors (M3 to M6 and M10) are now 4 um x 2 um, four times the
area, and at ss (50 samples) the spread fell from 5.8 to 4.2 mV on V_WL, from
12.0 to 9.4 mV on V_BL and from 6.0 to 4.3 mV on the margin. The stretch row
is 0.235 there.

**Write driver follower.** The follower of the write driver left the lowered
bitline 79 mV under V_BL and took 2.82 ns to settle at ss, -40 C. Its
followers M13 and M14 and pull-downs M15 and M16 are now 16 um, its replica
MRP 4 um and the rail switches M11 and M12 8 um, and the bitline comes within
20 mV of V_BL in 2.08 ns (column bench, ss). That is still over the 1 ns
budget, because the tail near V_BL is a PMOS follower below threshold. A
follower at eight times the replica ratio reached 1.63 ns but drew 40 uA a
column from the rail, and was not kept.

**The undershoot acted as a lower V_BL.** Removing the undershoot broke the
write of 0 over 1 at ss (1 bit error in a scratch run), since the old driver's
79 mV below V_BL had been sharpening the flip. The write pulses are now 17
delay cells (18 made the WL_W pulse outlast the column bench's read-out at ss).
Raising V_BL to 0.795 V slowed the write of 1 from 7.10 to 7.95 ns, so V_BL is
held at the headroom minimum of 2 x 0.363 VDD (0.789 V at ss).

**Write flip at ss.** The flip at ss, -40 C takes 1.007 of its wordline pulse
against 0.7 (column bench, extracted column; 0.358 at tt, 0.246 at ff, 0.618
at sf, 0.350 at fs). Attempts: seven cell sizes in one-cell decks (best
isolated flip 5.64 ns), a faster bitline (2.82 to 2.08 ns), 17-cell pulses,
and a 50 pF V_WL capacitor (0.994, V_WL sagged 11 mV under WL_W with 25 pF).
Even with an ideal bitline the flip takes 5.9 ns against a 7.4 ns pulse. The
flip rests on V_WL minus the NMOS threshold, which read stability fixes, and
the V_BL headroom rule of the write of 1 costs speed too (5.62 ns with V_BL at
0.70 V against 5.94 ns at 0.79 V in a scratch one-cell deck), because the
written node must fall from V_BL. A write wordline level of its own above
V_WL is the next lever and changes the architecture.

**Planted write fault no longer caught.** With the 8 um rail switches,
swapping only the selects of M15 and M16 left the right bitline lowered by M11
and M12 alone, and a patched copy wrote without error at tt. The planted fault
now swaps the selects of the rail switches too.

**Wake after the generator changes.** V_WL now settles in 101 ns at ss after
CEN is sampled low (wake bench, schematic), against 18.3 ns before, while V_BL
at ff settles in 34.9 ns against 50.2 ns. A 50 pF CDEC made it 313 ns, the
former ota sizes 117 ns and smaller divider capacitors 155 ns. The cause is
not found; fewer replica devices now start the V_WL divider, which is the
first suspect.

1.8 Column pattern bench
------------------------

**Run time of the full column pattern.** The column_pattern bench holds the
whole 16 x 16 array, every reference cell, write driver, CSA and VSA, and the
periphery in transistors (4,127 MOS with the logic), with the registers in
d_cosim. At ss it spends about 700 points on each 20 ns access, with steps of
12 to 45 ps through the whole cycle, at 0.136 s a point, so a full run of its
64 accesses takes about 106 CPU-minutes (projected from hand runs stopped near
1.55 us of 2.16 us at tt and ss) against the 30 of one run. trtol=15 and itl4=30
left every time point unchanged, and reltol of 2e-3 or 4e-3, or trtol=30 with a
10 ns tmax, stopped with timestep too small just before the detector releases
REFSET (about 441 ns). The bench is a record run (``make column-pattern``)
until its points per cycle are cut.

**What sets the step.** ngspice runs any deck that holds XSPICE devices (the
bridges and d_cosim) at trtol 1 and ignores a plain trtol option, which is
why trtol=15 changed nothing; only xtrtol overrides it. At trtol 1 the delay
cells of pulse_timer hold the step at 10 to 55 ps for as long as a chain
runs, and at ss the write chain runs through the whole 20 ns cycle (step
estimates ranked by node in a hand run of a write cycle; tmax, the print
step and the source and bridge breakpoints add about 11 points a clock edge).
With xtrtol=7 a four-access run at ss fell from 598 to 358 CPU-s and the
macro bench from 13.7 to 8.4 CPU-minutes at ss with the same bit errors and
rails within 1.4 mV, but a full column_pattern run at ss still took 54.7
CPU-minutes, the timer slipped 2 to 5%, and a run at ss with a 0.5 ns tmax
stopped with timestep too small as the power detector tripped (hand runs of
the decks that signoff wrote, schematic with column 15 extracted). Neither
bench uses it.

**Back-to-back writes at ss.** The write chain (2 + 17 + 1 + 17 delay cells)
ended 18.46 ns after its clock edge at ss in the column_pattern deck, and with
the chain 0.2 to 0.3 ns slower (xtrtol=2) the second of two writes in a row
kept a WR_EN of only 0.6 to 1.3 ns and was lost.

**Writes lost after a write at 105 C.** At 1.08 V and 105 C the same chain
took 18.5 ns from the edge at tt, and 21.6 ns at ss in a scratch deck of the
timer alone, so at the next edge the cells after its last gated taps still
held the previous write's wave, or the start flop was still cleared. The
third of three writes in a row got a WR_EN of 0.9 ns and no WL_W pulse at
tt, and writes were lost at ss, sf and fs too, while ff at 105 C and every
corner at -40 C or at 1.32 V kept them (timer bench on commit 11e1373, make
timer-crossings, write_repeat 0 at those four). The
cause is the delay cell. dlygate4sd3, with 0.5 um devices inside, slows by
21% from -40 to 105 C at ss and 1.08 V, while dlygate4sd1, with minimum
length devices, keeps its delay within 2% (chains of 16 cells, scratch
decks). The write flip that the pulses must cover is slowest at -40 C, so a
dlygate4sd3 chain sized for it does not fit the cycle when hot. The macro
bench never writes twice in a row, and the column_pattern bench, which does,
had run at tt and at ss, -40 C only.

The write chain is now built from dlygate4sd1. The tries, each on the timer
and column benches (schematic, single runs):

1. 5 + 40 + 1 + 40 cells. The pulses came out at 8.5 ns at ss, longer than
   intended, and the write with its clear no longer fitted the cycle at ss at
   either end (write_repeat 0).
2. 4 + 37 + 1 + 37 cells. Pulses of 7.85 and 7.89 ns at ss, -40 C against
   7.89 and 7.93 ns before, and three writes in a row at every corner and
   both ends of the ranges. But dlygate4sd1 is 8% faster than dlygate4sd3 at
   sf against ss, so WL_W shrank to 5.96 ns at sf, -40 C, and its flip took
   0.715 of it against 0.654 before (row write_flip). Gating every third tap
   in place of every fourth lengthened the chain and gained nothing.
3. 4 + 35 + 1 + 39 cells, kept. WL_RW, whose 0 to 1 flip is the faster one
   at sf, gave two cells to WL_W. The column bench then writes every case at
   every corner, with flip ratios of 0.684 at sf and 0.43 to 0.56 at tt, ff,
   fs and at tt, ss, sf and fs at 105 C and 1.08 V. At ss the 1 to 0 flip
   completes only as WL_W falls, with WL_W at 7.55 and at 7.91 ns alike
   (ratio 1.001, pending). Three writes in a row keep their pulses at ss,
   1.08 V at both ends of temperature even with a 19.5 ns cycle.

On the kept chain the timer bench gives write_repeat 0.9989 to 0.9999 at all
20 crossings of the five corners, -40 and 105 C and 1.08 and 1.32 V (make
timer-crossings on commit 3939be8), and the macro bench writes and reads its
pattern without error at tt and at ff, 1.08 V (single runs on the same
commit, schematic).

What is left of the cycle after a write at ss is now set by the start flop's
clear, about 0.9 ns from the last tap until the flop is released, and its
recovery before the next edge, rather than by the drain of the chain.

**Power-up of the longer write chain.** The 79-cell chain stopped two benches
with timestep too small where the logic supply comes up with every cell at
0. In the read bench vddl rose from 0 in 2 ns, and at tt and sf, 105 C every
cell sat near mid-supply at once at 1.1 ns (CI run of e674a0b); a 5 ns rise
passed those decks but stopped the low-side bench at ff, 105 C and 1.32 V
at 1.8 ns. Holding vddl at VDD in the operating point (commit 566a1e5) ran
every nominal read, but the operating point of 52 of the 100 mismatch
samples at ss, -40 C failed (CI run of 566a1e5). The read and low-side
benches now solve the operating point with the logic unpowered and raise
vddl in 0.2 ns, so the cells settle at full supply (commit 2deaacb); the
column bench keeps its 2 ns rise, which its five runs pass. The same decks
with the 37-cell chain of 11e1373 ran through (hand runs).

In the macro bench at sf the run stops at 294 ns of its power-up, where VDDL
has leaked up to 0.45 V through the open logic switch and the timer's cells
sit near mid-supply; itl4 of 30 and of 100 did not move it, while the deck
with the 37-cell chain ran past it (hand runs to 450 ns). That corner has no
pattern figure (pending). The extra 390 MOS also make every read run about
23% slower (128 CPU-s against 104 at ss, -40 C, sample 1, hand A/B runs of
the deck of e674a0b).

**Writes of 0 in the column pattern at ss.** In the hand run at ss the first
pass reads every 0 of column 15 wrong (8 of 16) and the load columns alike,
while tt reads all 16 words. In row 14 BLB is lowered to 0.70 V and WL_W is
pulsed to V_WL (0.32 V) for 7.5 ns, and DN falls only from 0.816 to 0.715 V
before it recovers. V_BL also falls over the 16 writes (0.784 to 0.713 V at
ss, 0.857 to 0.726 V at tt) rather than rising, because the lowered bitline
keeps falling 50 to 80 mV below V_BL and the rail switches pull the rail down
with it. These runs used the levels before the held V_BL and the 71% V_WL, so
they are to be run again.

**Relaxed reltol in the read bench.** The read bench ran at reltol 2e-4 for a
quarter fewer time points, with its figures within 0.3 mV and 0.01 ns of the
1e-4 runs at ss, tt and ff. In the CI run of commit 87281cc its run at sf,
-40 C and 1.08 V stopped with timestep too small at 1.19 ns, at the enable of
vbl_gen during power-up, so read_access had no value there (3e-4 had stopped
the same way at ss, 105 C). The bench is back at the project's 1e-4.

**Standby run stopped on its supply ramp.** In the CI run of commit 87281cc
the standby bench at ff, 105 C and 1.32 V stopped with timestep too small at
177 ns, while the supply ramped through about 1.17 V, so the row had no
figure. The same deck with a maximum integration order of 2 stopped at the
same point. With reltol 2e-4 for this bench alone it runs to the end and gives
10.23 uA, every cell holding (retention_errors 0), VSSA at 0.31 V, the
bitlines at 0.68 V and a drift of 0.95% over the last 0.2 us (hand run of
the CI's deck, schematic with the extracted sense columns). The bench now sets
that tolerance itself.

1.9 Tracking I0
---------------

The runs below are hand runs of the read bench at ss, -40 C and 1.08 V on
the schematic, with copies of csa and sense_bias edited in the run folder.
None of these circuits was committed.

**Replica loop for I0.** A full copy of the column source (32 um x 1 um) fed a
replica bitline of three cells at V_WL, and a common-gate comparator held
that bitline at VRD by moving VBI. This part worked: I0 was 8.5 to 9.9 uA
against an I_C of 2.6 to 2.7 uA, 3.3 to 3.6 times. The column switches then
kicked VBI when RD_EN rose. With the switch at the source of the I0 device
VBI rose 60 mV and I0 fell from 9 to 4 uA, and with the switch at its drain
VBI fell 45 to 53 mV and I0 rose to 17 to 22 uA, because VBI is a
high-impedance line across 64 gates. A 3.5 um x 3.5 um MIM capacitor from
VBI to RD_EN in each column cancelled the kick to within 5 mV.

**Regulated clamp (second attempt).** Each bitline had a PMOS sense device
on VBP that fed an NMOS mirror of gain 4, which pulled down the gate of MP5
and MP7 against a small copy of the I0 source. A loop deck of one bitline
(400 fF, 7.8 uA of I0, 2.6 uA of I_C, ss, -40 C) gave 27 dB of loop gain
but 3 degrees of phase margin with a current-source load. With 50 kOhm from
the gate to VBP it gave 10 dB and 66 degrees at 66 MHz, against 77 MHz for
the bitline's own pole. The loop gain that a 60-degree margin allows grows
only as the square root of the amplifier's current, and it is about 2 at
1 uA a bitline. In the read bench the clamp did not settle in the 3.8 ns
from RD_EN to the fall of EQ. Its gate rose to 0.78 V and held MP5 to MP8
off for 4 ns, CSO and CSOB fell to 0.2 to 0.4 V, and every value read as
the column's stored data, with 400 to 860 mV at SAE.

**Plain common gate on a tracking VBP (third attempt).** A second comparator
set VBP so that a copy of MP5 and MP7, fed by a copy of the I0 source, sat at
VRD, and VPC came from a copy at the same density. The bitlines then sat at
0.96 to 1.00 V, and VBI and VBP held within 5 mV through the read. The
reads still followed the column data (+330 and +386 mV for the 0 and the 1
on the column of zeros, -543 and +31 mV on the column of ones). A bitline
that reads a 0 must fall by nVt ln(I0/(I0 - I_C)), about 10 mV, through
nVt/I0, about 4.5 kOhm. On the column of zeros that bitline carries the 15
high cell nodes (about 400 fF against about 60 fF on its pair), and it gives
up about 5 fC of charge, as much as the signal of 5 to 8 fC.

**Conclusion.** With the present cell the bitline capacitance depends on the
column's data by about 340 fF, so an input resistance below about 0.6 kOhm
is needed at ss, -40 C to keep that charge under a tenth of the signal. With
I0 at three times I_C that needs a loop gain of about 8 at a few hundred
MHz, and the loop deck puts that at 40 to 75 uA a bitline in the clamp's
amplifier, more than the fixed I0 that it would replace. The fixed I0 of
the bias reference stays. Even with it, the column data moves each value by
10 to 15 mV on the schematic (0s of -50 and -31 mV, 1s of +19 and +48 mV on
the columns of zeros and of ones). The levers left are the cell's node
capacitance on the bitline and a longer integration window at ss.

**Equaliser release.** When EQB rises, CSO and CSOB jump 125 mV together
from the channel and overlap charge of the 4 um PMOS equalisers (ss, -40 C,
schematic). On the extraction, where CSO and CSOB differ by about 7 fF of
wiring, that jump leaves about 12 mV towards 1 (kick 94% of the smaller
signal). A slower rise of EQB (MPQ 0.3 um x 1 um) removed the jump and left
0.1 mV of step, but it released the equaliser later, so T1 shrank and the 1
on the column of zeros fell from 19.0 to 13.6 mV (0.4 mV and a read error
with a 3 um MPQ). Releasing the NMOS equalisers one inverter after the PMOS
gave a jump of +110 then -170 mV and a kick of 44%, and 2 um equalisers gave
44% against 38%. None was kept.

**Output latch memory in the VSA.** At ss, 105 C and 1.08 V the schematic read a
1 as 0 with 8.6 mV of the right sign at SAE, while the StrongARM's own X1 fell
ahead of X2 (hand run of the read bench's deck). The NAND output latch loaded
O and OB with gates whose channel charge depended on the state it held: with
the latch at 0, the NMOS on O sat on a grounded node and carried its full
channel, the one on OB floated, so O fell slower and the latch leaned towards
the value last read, by about 10 mV. The read bench starts every output
latch at the opposite value, so every read met this lean, towards 1 for
every 0 at -40 C. O and OB now drive an inverter each (1 um over 0.5 um),
whose loads are equal before the decision, and a NOR latch (2 um PMOS, 1 um
NMOS) follows them. The schematic then read that 1, and on the extracted
column ss, -40 C read all four values for the first time (0s of -17.9 and
-11.5 mV), in 7.59 ns, while ss, 105 C went from 8.91 to 8.76 ns. The
inverter outputs take tracks next to the devices in the drawn column, which
took 0.35 ns off both ends at ss against tracks in the channel. The buffers are now 2 um over 1 um and the output stage 4 um over 2 um.

**Read access at ss, 105 C.** With every value read at every corner, the
access time at ss, 105 C and 1.08 V is the one left over 8 ns (read bench,
extracted column, single runs). Attempts: a narrower VBP diode, which lifted
the bitlines and cut I0 to 67 uA (8.86 ns, but the 0 at ss, -40 C fell to
7.6 mV and failed, so it was not kept), the buffered VSA with its NOR latch
on near tracks (8.91 to 8.76 ns), and buffers and output stage at twice the
width (8.69 ns). WL_RW to SAE is 14 delay cells, 7.62 ns at ss, 105 C against
6.22 ns at -40 C, and SAE to the output takes 1.04 ns on the extraction
against 0.6 ns on the schematic. One cell less of T2 would save 0.54 ns there
but take a sixth of the signal of a 0 at ss, -40 C, where column b's 0 leaves
11.5 mV. The kit delay cell slows as it warms while the cell current grows,
so a delay that shortens with temperature is the lever left.

**Looser step control in the read bench.** trtol=15 cut the read bench's time
points by 27 to 29% (868 to 638 at ff, 105 C) with its figures within 0.15 mV
and 0.02 ns at ff and at sf, 105 C, but the run at sf, -40 C stopped with
timestep too small at 1.2 ns on node ibr of vbl_gen during power-up, where
reltol 2e-4 had stopped before. It was not kept.

1.10 Rail generators at wake and under load
-------------------------------------------

The figures below are single ``signoff sim`` runs of the wake, loop, column,
stability and macro benches on the schematic of the generators, at the
corner's own supply and temperature.

**Slow wake after the level change.** At ss the V_WL wake capacitor landed
the rail near 0.26 VDD while its level is now 0.357 VDD, about 110 mV short,
and the ota then slewed at about 34 uA into 32.6 pF with a small-signal time
constant near 31 ns (wake bench waveforms). The V_WL level runs from 0.312
VDD at fs to 0.376 VDD at sf, so no one capacitor ratio lands every corner.
The ota's output mirrors are now 32-fold at minimum length with I0 at IBIAS
over 8, bleeds keep each mirror diode at IBIAS over 2 so a steered side does
not starve, a delayed output enable holds the output stage off for 3 to 8 ns
while the rail lands by charge sharing, and the V_WL rail holds 27.9 pF of
decoupling and a 14.8 pF wake capacitor, landing near 0.35 VDD. The wake
then settles in 7.2, 15.3, 13.6, 21.4 and 29.8 ns at tt, ss, sf, ff and fs,
against 54.6 to 101 ns before. At fs V_WL lands 41 mV high, and at ff V_BL
settles last.

**Side roads on the way.** A 16 um input pair moved MID's landing by up to
20 mV at ff through its gate capacitance, and it drifted for about 1 us, so
the pair stays 8 um. Without the bleeds the output overshot 20 to 45 mV at
wake. Output mirrors of 0.25 um length left the V_WL loop at 51 to 57
degrees at ff. Source switches on the output mirrors, tried in place of the
gate clamps, stopped the wake bench with timestep too small at 80 ns (ss).
The stronger ota moved its systematic offset, which raised V_WL at ss by up
to 9.5 mV and lowered V_BL by 10 mV, so M10 and the V_BL divider (now 0.368
VDD) were trimmed again.

**Rail disturbance in writes.** Every write's follower current (about 20 uA
a column in M13 and M14) pulled V_BL down at about 6 mV/ns across 16
columns, and the 8 um rail switches took about half of each bitline's
lowering into the rail, a step of +48 mV at tt (macro bench waveforms). The
follower now runs at about 2.5 uA with a kick capacitor on its gate at the
write edge, and the rail switches are 4 um. vbl_rise fell from 93.0 to 62.3
mV at tt and from 108.8 to 66.6 mV at ff, still over 30 mV. The first write
after a wake also pulls bitlines still near their retention level up through
the rail (-31 mV). An NMOS follower, tried first, pinned its gate at VDD at
ss, where V_BL plus its threshold exceeds VDD, and left the bitline 46 mV
under V_BL.

**Costs of this change.** The lowered bitline at ss, -40 C now reaches 20 mV
of V_BL in 3.37 ns against 2.08 ns, the 4-sigma stability stretch is 0.2543
against its 0.25 at ss (200 samples, likely the new small ota devices), and
with CEN low the generators draw about 137 uA more at tt. vwl_droop is 20.08
mV at tt against 20, and 19.28 mV at ff.

**Macro power-up at ss after the generator change.** The macro bench at ss
stops with timestep too small at 322 ns of its supply ramp (0.32 of its 0.5
us ramp, near the power detector's trip), at its reltol of 1e-3 and at
2e-3, with no node named. The same deck at reltol 5e-4 runs to the end in
1,005 CPU-s with 8,839 points (hand run of the deck that signoff wrote,
commit 0cbeb25) and gives the 48 bit errors of the CI run of bf6ed09, but
not the same way: the write of the inverse is lost in every bit, the first
and last reads return 1 for every 0, and the two reads between return the
checkerboard. V_WL moves 23.0 mV and V_BL 46.0 mV there. The bench stays at
1e-3, because 5e-4 at every corner would take about 60 more CPU-minutes of
CI, so the ss rows of the macro have no figure in CI.

1.11 Standby retention
----------------------

**Every cell lost in standby at fs and 105 C.** With CEN high the bitlines
hang on VPC and VSSA rises on the footer's diode, each to where its diodes
carry the array's leakage. VPC was held two PMOS diodes of 0.5 um x 2 um
below VDD. At fs and 105 C the slow PMOS diodes carry the fast NMOS leakage
only with VPC near 0.32 V, while VSSA sits at 0.15 V, so each cell kept
0.17 V at 1.08 V and 0.21 V at 1.32 V. Every cell and every reference cell
had lost its state within 20 us of entering standby (retention bench, 272 of
272 cells lost at both supplies, schematic with the extracted sense columns).
The standby bench did not show it, because it runs at ff alone, where the
cells keep about 0.47 V, and checks them over 1 us, while the rails take
about 10 us to fall.

**Hold limit of the cell.** A lone cell4t at fs and 105 C, with its
wordlines on VSSA and both bitlines ramped down over 1 ms, splits its nodes by
less than half of its supply below 0.203 V at 1.08 V (VSSA 0.30 V) and
0.233 V at 1.32 V (VSSA 0.31 V), with a sigma of 2.7 mV over 200 and 100
mismatch samples (scratch decks, schematic). The limit rises by about 55 mV
when VSSA falls from 0.3 to 0.1 V and by about 30 mV from 1.08 to 1.32 V,
because the PMOS body sits at VDD while its source is on the bitline. At
-40 C the same ramp down to 20 mV left every cell split by more than half of
its supply. The retention supply is budgeted at twice the hold limit, 0.41 V
at 1.08 V.

**Width of one diode.** One PMOS diode from the standby switch to VPC gives
the table below at 105 C (scratch transients of the periphery and the full
array for 30 us, with the logic nets held by sources, schematic). An earlier
single diode of 0.5 um x 2 um had been set aside for 0.7 uA more standby
current at ff (section 1.3).

.. table:: Retention supply against the diode

   ===================== ================== ================== ================
   VPC standby source    fs, 1.08 V (V)     fs, 1.32 V (V)     ff, 1.32 V (uA)
   ===================== ================== ================== ================
   two 0.5 um x 2 um     0.169, cells lost  0.208, cells lost  8.33
   one 1 um x 0.5 um     0.344                                 8.80
   one 2 um x 0.5 um     0.385                                 8.90
   one 4 um x 0.5 um     0.420              0.632              8.99
   one 8 um x 0.5 um     0.452                                 9.09
   switch to VDD         0.751              0.972              12.65
   ===================== ================== ================== ================

The last column is the supply current of that scratch deck, without the
logic. VSSA follows the cells' leakage, so a VPC at VDD raises VSSA too and
costs 4.3 uA at ff. The 4 um x 0.5 um diode is the smallest that meets the
budget at fs and 1.08 V and costs about 0.7 uA at ff over the two diodes. In
the retention bench it keeps 0.420 V and 0.632 V across the cells at fs and
105 C, and no cell is lost.

**No start at ss, -40 C and 1.32 V.** The retention bench's operating point,
with every cell held at its active levels and the logic unpowered behind its
header, did not converge there within 30 minutes: dynamic and true gmin
stepping failed on a PMOS of the timer's clear gate and source stepping did
not finish. More gmin or source steps, skipping the first iteration, and a
starting guess for VDDL at 0 V or at VDD each ran 15 to 20 minutes without
an operating point (hand runs of the deck that signoff wrote), and a start
with uic left the cells' first split unmeasured. That crossing has no
figure.

**Misreads at tt and 1.08 V.** The macro bench at tt, 27 C and 1.08 V, which
no row runs, misreads 15 bits: every 1 of both reads before the standby,
while the read-back after the second wake is right. It does so before and
after the retention change (single runs on commits 66327d3 and 764e583,
schematic). Those reads follow the first wake soon after power-up. The cause
was not traced here.
