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
bench stops the clock for 4 us after the first wake; the wake row is open.

**Power detector spread.** Release of REFSET ranges from 0.64 to 1.08 V over
corners and ramps, outside 0.6 to 1.0 V at ss and sf with a 1 us ramp.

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

1.4 Benches and tools
---------------------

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

**Loop benches on copied loads.** The vwl_loop and vbl_loop benches loaded a
bare ota with capacitors typed into the deck, which no longer matched the
generators after the rail work (130 um against 112 um on V_WL, no wake
capacitor behind the share switch, no compensated divider and the wrong bias
on V_BL). Both benches now open the loop inside the real generator, in copies
of its netlist with the ota input brought out (build/netlist/*_open.spice,
made by the Makefile). On the copied load the V_WL loop gave 57 degrees at tt.

**No operating point at ss.** KLU found no operating point of vbl_loop at ss,
and the bench stopped with the loop break 0.49 V open. The deck now selects
the sparse solver. The wake bench with whole columns as load did not converge
in standby at ss either, and its transient operating point ran for 16 minutes.
The wake bench now loads the bias lines with the csa and the rail with the
write drivers, and leaves out the cells, which load none of the timed rails.
