# moclatch

moclatch is a 16-word by 16-bit synchronous SRAM hard macro in IHP SG13G2 for
sensor-hub chips running from 1.08 to 1.32 V and -40 to 105 C. Each bit is a
four-transistor CMOS latch cell with no access transistors: its PMOS sources
are the bitlines and its NMOS sources the two wordlines, so a cell is read
and written by moving its own supply rails. A read compares the cell current
with that of a reference cell which conducts for the first part of the sense
window only (the timed reference), so the decision rests on a ratio of two
like currents and two like delays.

## 1 Block diagram

```
          CLK CEN WEN A[3:0] D[15:0]                          VDD
               |                                               |
      +--------v---------+   SEL, RW_EN, W_EN   +-----------+  |   +-----+
      | moclatch_ctrl    |--------------------->| wl_driver |--+-->| por |--> RST_N, REFSET
      | clock gate,      |   REF_EN             |  x 17     |      +-----+
      | registers, wake  |--------------------->|           |---- WL_RW/WL_W x16, REF
      | pulse_timer      |                      +-----^-----+
      | (kit cells)      |   WR_EN, WD                | V_WL
      +--------+---------+------------+        +------+-----+    +---------+
               | RD_EN EQ SAE EN      |        |  vwl_gen   |<---| vbl_gen |--> V_BL
               v                      v        +------^-----+    +---------+
      +------------------+   +-----------------+      | VRD            | IBR
      | sense_bias       |   | 16 columns:     |<-----+-----------------+
      | VBI VBP VRD VPC  |-->| 16 cells + ref, |
      +------------------+   | write_driver,   |---> Q[15:0]
                             | csa, vsa        |
      array_foot: VSSA       +-----------------+
```

## 2 Results

The table gives each row of the specification with its worst figure over
the corners and samples that the row names. The sense column (cells,
reference cell, csa and vsa) is simulated from its extracted layout in every
bench; every other block is its schematic, and no figure comes from the
model. Figures marked CI 2deaacb come from the whole CI run of that commit,
which took 70 minutes on 8 cores and 522 CPU-minutes; the commit after it
changes only documents and the reasons in signoff/pending. The table of the
latest whole run lands in `build/signoff/moclatch/spec/table.md`.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| read_access, WL_RW to latch output | at most 8 ns | 8.70 ns; every value reads at every corner and end, 5.19 to 7.51 ns elsewhere | ss, 105 C, 1.08 V | CI 2deaacb | open, see section 2.7 |
| pattern, checkerboard and inverse | 0 bit errors | 34 at ss, where the write of the inverse is lost; no figure at sf, where the run stops with timestep too small at 294 ns of power-up; 0 at tt, ff and fs | ss | CI 2deaacb | open |
| pattern_column | 0 bit errors | bench built, a run takes about 106 CPU-minutes, so out of CI | | hand runs, section 2.8 | open |
| stability, mean - 3 sigma of 200 samples | at least 20 mV | 24.56 mV | ss, 1.08 V | CI 2deaacb | met |
| stability_4sigma (stretch) | at most 0.25 | 0.2543 | ss, 1.08 V | CI 2deaacb | missed (stretch) |
| sense_errors, 100 samples | 0 read errors | 84 of 100 samples misread, up to 4 values | ss, -40 C, 1.08 V | CI 2deaacb | open |
| standby, CEN high, CLK at 50 MHz | at most 3 uA | 12.74 uA | ff, 105 C, 1.32 V | CI 2deaacb | open, see section 2.2 |
| retention (project row), cells lost in standby | 0 | 0 of 272, with 420 mV across the cells (0 at every corner and end of the ranges but ss, -40 C, 1.32 V, which has no figure) | fs, 105 C, 1.08 V | make retention-crossings, 764e583 | met |
| power | at most 1.5 mW | no model yet; the macro bench at tt draws 41.5 pC a read, 21.7 pC a write and 0.542 mA idle, 1.90 mW alternating before the logic | tt | CI 2deaacb (transistors) | open |
| pattern_typical | 0 bit errors | 0 | tt | CI 2deaacb | met |
| pattern_low | 0 bit errors | 0 | ff, 1.08 V | CI 2deaacb | met |
| pattern_1v0 (stretch) | 0 bit errors | 57 (15 at tt) | ss, 1.0 V | CI 2deaacb | missed (stretch) |
| vwl_phase_margin | at least 60 deg | 63.4 deg | ff | CI 2deaacb | met |
| vbl_phase_margin | at least 60 deg | 80.8 deg | ff | CI 2deaacb | met |
| vrd_phase_margin (project row) | at least 60 deg | 75.6 deg | ss | CI 2deaacb | met |
| vbp_phase_margin (project row) | at least 60 deg | 91.9 deg | tt | CI 2deaacb | met |
| bias_start (project row) | at most 200 ns | 0 ns, started within the ramp | every corner, 1 us and 1 ms ramps | CI 2deaacb | met |
| wake | at most 20 ns | 29.8 ns (7.2 at tt, 15.3 at ss, 13.6 at sf, 21.4 at ff) from a long standby; a wake soon after power-up misses at every corner | fs | CI 2deaacb | open, see section 2.5 |
| por_release | 0.6 to 1.0 V | 0.709 to 0.903 V | fs 1 ms ramp, ss 1 us ramp | CI 2deaacb | met |
| por_preset | 0 errors | 0 | every corner, both ramps | CI 2deaacb | met |
| model_access, logic and flow rows | | not built yet | | | open |
| read_typical (project row) | 0 read errors | 0, 5.51 ns | tt | CI 2deaacb | met |
| write_typical (project row) | 0 bit errors | 0 | tt | CI 2deaacb | met |
| write_flip (project row) | flip within 0.7 of its pulse | 1.0013 (0.43 to 0.68 elsewhere) | ss | CI 2deaacb | open, see section 2.6 |
| write_repeat (project row) | each write's pulses at least 0.95 of the first's, writes in consecutive cycles | 0.9994 at tt and ss, 105 C; 0.9989 at the worst of all corners and ends of the supply and temperature ranges (ss, -40 C, make timer-crossings on 3939be8) | ss, 105 C, 1.08 V | CI 2deaacb | met, see section 2.6 |
| sense_offset (project row) | sigma at most 8.3 mV | 26.5 mV (24.5 mV at ff) | ss, 20 samples | CI 2deaacb | open, see section 2.7 |
| eq_kick (project row) | at most 10% of the smaller signal | 92.3% (18.7 to 49.8% elsewhere) | ss, -40 C | CI 2deaacb | open, see section 2.7 |
| low_sides (project row) | at most 20 mV | 16.8 mV (REFSET; WL_W 16.6, VSSA 10.1 mV) | ff, 105 C, 1.32 V | CI 2deaacb | met |
| vwl_droop (project row) | at most 20 mV | no figure at sf (power-up stop); 45.2 mV at fs, 26.2 at ss, 19.0 at ff, 18.2 at tt | fs | CI 2deaacb | open |
| vbl_rise (project row) | at most 30 mV | no figure at sf; 43.0 to 52.1 mV elsewhere | tt | CI 2deaacb | open |
| vwl_droop_column, vbl_rise_column (project rows) | 20 and 30 mV | out of CI with the column_pattern bench | | | open |

In the CI run of commit 2deaacb the read bench reads every value at every
corner and temperature end on the extracted column, and only ss at 105 C is
over the 8 ns of read_access. The macro writes and reads its pattern without
error at tt, ff, fs and ff at 1.08 V, loses the write of the inverse at ss,
and stops during power-up at sf. From a long standby the wake holds at
tt, ss and sf; a wake soon after power-up misses its row at every corner
(section 2.5).
A write that follows a write keeps its wordline pulses at every corner and
both ends of the supply and temperature ranges (section 2.6).
No cell is lost in standby at any corner or end of the supply and
temperature ranges, now that VPC sits one PMOS diode below VDD there (section
2.2). The stability row holds at every corner, while its 4-sigma stretch row is
now just over its bar. Every row that is not met, and every part of the
specification not built yet, stands in `signoff/pending` with its reason.

### 2.1 Pattern

The macro bench runs its clock without a pause. After power-up it wakes,
writes and reads the checkerboard and its inverse on the critical row, stays
in standby for 1 us with the clock running, wakes again and reads back. The
generators still take microseconds to wake, so the accesses that follow each
wake cycle fail (35 bit errors at ff and 1.08 V, with V_WL at 0.07 V at the
read-back). The same run gives a write cycle 29.8 pC, a read cycle 23.3 pC and
0.42 mA of static current with CEN low. The run at ff and 1.08 V no longer
stops on a d_cosim time reversal (doc/failures.rst).

With the fast wake (single run of `signoff sim ... macro --corner tt` on the
schematic of commit c4b7fc9) the bench at tt gives 48 bit errors, 0.401 mA
of current with CEN low in the quiet tail of a read cycle, a read cycle of
34.3 pC and a write cycle of 18.3 pC, 28.7 mV of V_WL droop and 39.2 mV of
V_BL rise, and V_WL is back at 0.319 V at the end of the read-back after the
second wake. Main at commit d2de82f in the same bench gives 56 bit errors,
0.361 mA, 28.0 pC and 34.7 pC, 38.0 mV and 144 mV, and V_WL at 0.074 V at
the end, still waking. The idle figure is taken 15 ns after a read, while
the rails restore, so it is not the static current alone; the static
current of the generators and the sense bias is compared in section 2.5.

### 2.2 Standby

With CEN high the footer lets VSSA rise on its diode, so every cell NMOS gets
body bias, and every bitline hangs through its csa on VPC, which sense_bias
holds one PMOS diode (4 um x 0.5 um) below VDD. Both rails settle where their
diodes carry the array's leakage, and the bitline level over VSSA is the
cells' retention supply. The logic's switched part is powered down (section
2.3). A cell splits its nodes by less than half of its supply below its hold
limit, which is highest with a fast NMOS and a slow PMOS at 105 C: 0.203 V
at fs and 1.08 V, and 0.233 V at 1.32 V. The retention supply is budgeted at
twice that (doc/devices.rst, section 8).

The retention bench holds all 256 cells and the 16 reference cells in
transistors, with the logic as kit-cell transistors and every analog block.
It starts each cell at its active levels with the checkerboard stored, takes
the macro to standby with two clock edges, stops the clock, and after 50 us
counts the cells whose split has changed sign or fallen under half of their
supply (row retention, at fs and 105 C at both supplies). The table gives its
run at each corner and both ends of the supply and temperature ranges
(`make retention-crossings` on commit 764e583, schematic with the extracted
sense columns): the retention supply (the lower bitline over VSSA, smallest
column), the fall of a bitline over the last 10 us, and the supply current
with the clock stopped.

| Corner | Temp (C) | VDD (V) | VPC (V) | VSSA (V) | Retention supply (mV) | Bitline fall (mV) | Current (uA) | Cells lost |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.08 | 0.929 | 0.096 | 832 | 7.0 | 0.09 | 0 |
| tt | -40 | 1.32 | 1.113 | 0.204 | 909 | 11.1 | 0.20 | 0 |
| tt | 105 | 1.08 | 0.788 | 0.294 | 494 | 0.0 | 2.35 | 0 |
| tt | 105 | 1.32 | 1.014 | 0.309 | 706 | 0.0 | 2.84 | 0 |
| ss | -40 | 1.08 | 0.955 | 0.031 | 924 | 3.1 | 0.05 | 0 |
| ss | -40 | 1.32 | | | no figure | | | no figure |
| ss | 105 | 1.08 | 0.793 | 0.280 | 512 | 2.7 | 0.63 | 0 |
| ss | 105 | 1.32 | 1.020 | 0.291 | 729 | 0.9 | 0.80 | 0 |
| ff | -40 | 1.08 | 0.870 | 0.190 | 680 | 17.9 | 0.21 | 0 |
| ff | -40 | 1.32 | 1.027 | 0.233 | 795 | 5.0 | 0.45 | 0 |
| ff | 105 | 1.08 | 0.819 | 0.327 | 492 | 0.0 | 8.78 | 0 |
| ff | 105 | 1.32 | 1.036 | 0.345 | 691 | 0.0 | 10.35 | 0 |
| sf | -40 | 1.08 | 0.929 | 0.068 | 861 | 7.3 | 0.11 | 0 |
| sf | -40 | 1.32 | 1.111 | 0.151 | 960 | 11.2 | 0.23 | 0 |
| sf | 105 | 1.08 | 0.941 | 0.314 | 627 | 0.2 | 2.58 | 0 |
| sf | 105 | 1.32 | 1.137 | 0.320 | 817 | 0.2 | 3.09 | 0 |
| fs | -40 | 1.08 | 0.919 | 0.146 | 774 | 7.8 | 0.09 | 0 |
| fs | -40 | 1.32 | 1.078 | 0.230 | 848 | 23.4 | 0.21 | 0 |
| fs | 105 | 1.08 | 0.717 | 0.296 | 420 | 0.0 | 3.20 | 0 |
| fs | 105 | 1.32 | 0.947 | 0.314 | 632 | 0.0 | 3.80 | 0 |

At 105 C the rails settle within the run. At -40 C the leakage is too small
to bring them down in 50 us, so they are still falling there, but the cells
keep more than 0.68 V, and a lone cell at -40 C kept its split above half of
its supply on a 1 ms ramp down to 20 mV (doc/failures.rst, section 1.11). The run at ss, -40 C and 1.32 V
found no operating point to start from within 30 minutes, so that crossing
has no figure.

The standby bench holds the same circuit with CEN high and CLK at 50 MHz
from a supply ramp of 0.2 us, and averages the supply current over the last
0.2 us of 1.6 us. At ff, 105 C and 1.32 V it gives 12.74 uA against the 3 uA
of row standby, with VPC at 0.98 V, VSSA at 0.35 V, a drift of 1.85% over the
last 0.2 us and every cell holding (single run of `signoff sim
signoff/moclatch.toml standby --corner ff` on commit 764e583, schematic with
the extracted sense columns). Of it, the one-diode retention level costs
about 0.7 uA against the former two diodes, which lost every cell at fs and
105 C.

The table compares each block's share at ff, 105 C and 1.32 V with the
plan's split. The shares are from the deck of `make standby-shares` run at
commit 3bd8402 (schematic, current averaged from 1.4 to 1.6 us), before the
logic was powered down and before the cell and the retention level changed,
so they are not those of this commit.

| Block | Share (uA) | Plan (uA) |
|---|---|---|
| Logic (kit cells, not powered down) | 4.0 | 1.2 |
| Columns: cells through the bitlines, write drivers, CSA, VSA | 4.2 | 0.6 for the cells |
| sense_bias | 1.1 | 0.3 for all drivers, generators, CSA and VSA |
| Power detector and footer | 0.9 | 0.5 |
| Wordline drivers | 0.6 | in the 0.3 above |
| vbl_gen and vwl_gen | 0.4 | in the 0.3 above |
| Total | 11.1 | 3.0 with 0.4 margin |

Powering the logic down saved 2.35 uA in the standby bench (commit a8b7274
against the switched supply, one run each), so the logic's share is near
1.7 uA. The share itself was not measured, because the shares deck on the
switched supply passed 29.5 CPU-minutes without finishing. A scratch
operating point of the kit cells at ff, 105 C and 1.32 V (not a project
bench) puts the always-on part near 0.9 uA. vbl_gen clamps V_BL at VDD in
standby for its charge-shared wake and draws about 1.8 uA there at ff.

### 2.3 Logic supplies

The logic runs from two supplies. The clock gate, the flops that sample CEN,
the reset latch of the switched part and the header driver (ctrl_wake) stay on
VDD, as do the isolation clamps and drivers on every net into the analog
blocks (ctrl_buffers). The input registers and row decoder (ctrl_input) and
pulse_timer run from VDDL, which the header switch logic_switch (an lv PMOS of
48 um by 0.3 um, with 0.6 pF of MIM capacitor from VDDL to VDD) joins to VDD
from the wake edge to the edge that samples CEN high. Each part is typed out
of Yosys on its own, and `spice/ctrl.spice` joins them. In the macro bench
ctrl_wake and ctrl_input run in Icarus under d_cosim, with the switched
registers held in reset while the header is off.

The table gives the state of the control nets of ctrl_wake through a standby,
its wake cycle and the first access.

| Net | Standby | Wake cycle | From the first access edge |
|---|---|---|---|
| sleep (header gate) | high, VDDL falls | low from the wake edge | low |
| switched_reset_n | low | high once CLK falls | high |
| access (clamps pass) | low | low | high |
| wake_cycle (REFSET preset) | low | high | low |
| enable (EN) | low | high | high |

The switched reset ends while CLK is low in the wake cycle, at least 8 ns
before the first access edge, because the start flops of pulse_timer must
take that edge's request. The clamps hold every net at its standby level until
the first access edge, so a start flop that wakes as 1 runs its chain behind
them. Each clamp takes its switched net on the input whose NMOS is in series
with the one that access holds off (and2 for SEL and WD, nand2 and an inv_4 for
the seven shared pulses, a21o for RSET), so a floating net draws no current.
EN and the wake preset come from always-on flops. Q is held by the output
latch of each vsa, which stays on VDD, and SAE is clamped low.

The header is sized for about 100 Ohm at ss, -40 C and 1.08 V. A scratch
ngspice run of the logic alone at that corner, with its outputs on lumped
capacitors (not a project bench), gave VDDL at 90% of VDD 2.3 ns after the
wake edge, the switched reset released 11.2 ns after it, every clamped net
low through the wake cycle, and a dip of VDDL to 0.99 V at the first access
edge.

The wake case of `make macro-wake` is the macro with a standby of 2 us, after
which both start flops are tied to VDDL from 200 ns before the wake edge to
6 ns after it. Every cell in transistors (the critical row and column and 16
reference cells) is compared just before the wake edge and just before the
first access edge, and so is every Q. The table gives its run at tt, 1.2 V and
27 C (schematic) and the same case on a copy whose clamps never close
(`make macro-wake-fault`).

| Figure | Wake case | Clamps never close |
|---|---|---|
| cell_flips, of 47 cells | 0 | 0 |
| q_changes, of 16 bits | 0 | 0 |
| held_v, highest clamped net in the wake cycle | 2.8 mV | 1.25 V (REF_EN; WR_EN, RW_EN, W_EN, RD_EN and SAE above 1.2 V) |
| Forced pulses on the switched side (write, sense) | 1.18 V | 1.18 V |
| VDDL and V_BL at the wake edge | 0.34 V, 0.17 V | 0.34 V, 0.58 V |
| read_errors, three reads of row 15 | 3 | 24 |

The three read errors of the wake case are the open pattern failure of the
critical column (section 2.1): bit 15 already reads 1 in the read before the
standby, while its cell holds 0, and the read-back after the wake gives the
same word. On the copy whose clamps never close the first write after
power-up already fails, every bit reads 1 and every cell of row 15 holds DN
high before the forced wake, so its cell and Q figures show no change there.
Its clamped nets and read errors show the fault. Why that copy fails from the
first wake after power-up was not traced (no waveforms were kept).

The table compares the macro bench at tt, 1.2 V and 27 C (schematic, one run
each of `signoff sim signoff/moclatch.toml macro --corner tt --at vdd=1.2`)
on commit a8b7274, where the logic has one supply, and with the switched
supply.

| Figure | One supply | Switched supply |
|---|---|---|
| bit_errors | 48 | 48 |
| reference_errors | 0 | 0 |
| write_pc (second write cycle) | 24.80 pC | 24.90 pC |
| read_pc (second read cycle) | 26.96 pC | 27.05 pC |
| idle_ma (CEN low, after the read) | 0.3580 mA | 0.3591 mA |
| vwl_droop_mv | 49.6 | 49.6 |
| vbl_rise_mv | 145.0 | 145.2 |
| Time points, CPU time | 7,743, 805 s | 7,832, 833 s |

The bit errors are those of the open pattern row. idle_ma rose by 1.1 uA
(0.3%), which the switched supply must not do, and its source is not yet
found (doc/failures.rst, idle current at tt).

### 2.4 Sense column layout

The sense column (16 cells, the reference cell, csa and vsa) is drawn by
`layout/sense_column.tcl` in Magic from the kit's own device generators. The
script reads every device's size and nets from the leaf netlists that make
writes from the schematics, so it holds only the placement. Devices stand in
rows; each row has a channel of Metal3 tracks below it for sources, drains
and ties and one above it for gates, reached by Metal2 risers, and Metal4
spines join a net's tracks across channels. The 17 cells are drawn alike at
one pitch of 9.465 um, with the reference cell on top and its bitlines
exchanged at the spines. MP5 to MP8 and MN5 to MN8 are split into two units
each and placed in one-dimensional common centroid (ABCDDCBA) with a dummy at
each end. The vsa is mirrored about its tail. The layout is shown in
`doc/sense_column.png` (written by `make layout-plot`). Its netlist for LVS is
`spice/sense_column.spice`, and the column of `spice/column.spice` is that
drawn block with its write driver beside it.

The table gives the layout's figures. DRC, LVS and area come from `signoff
run signoff/sense_column.toml`; the rule figures from `make layout-rules
GDS=build/layout/sense_column.gds`, the project's own measure of LU.b and of
the wide-metal spacing. signoff/moclatch.toml holds the sense column's layout
key, so every bench of the macro simulates the extracted column (capacitance
only) with every other block as its schematic; the simulated figures below
come from the CI run of commit 2deaacb at tt, 1.2 V and 27 C, and the
standby figure from the same run at ff, 105 C and 1.32 V.

| Figure | Value | Run |
|---|---|---|
| Area (sense_column.area_um2) | 26417 um2 with the buffered VSA (24937 um2 before it) | signoff run in the CI run of 2deaacb, layout |
| DRC, kit deck | 0 errors | signoff run |
| LVS | match | signoff run |
| LU.b, largest distance from N+ to a tie | 14.83 um, 0 violations | make layout-rules |
| Wide-metal spacing | 0 violations (smallest space beside a wide Metal1 line 0.85 um) | make layout-rules |
| Read errors at tt | 0 | read bench, extracted column |
| Access time at tt | 5.51 ns | read bench, extracted column |
| Smaller sense signal at tt | 70.1 mV (a 0; 113 mV for a 1) | read bench, extracted column |
| Write errors at tt, flip ratio | 0, 0.49 | column bench, extracted column |
| Standby at ff, 105 C, 1.32 V | 12.74 uA | standby bench, 16 extracted columns |

The extracted wiring adds about 24 fF to CSO, 31 fF to CSOB and 65 fF to each
bitline against the schematic's 12 fF estimate. With the first write pulses of
10 delay cells the lone 1 among zeros of the column bench did not flip on the
extracted column. The write pulses are now longer (section 2.6), and the
extracted column writes without error at every corner. The configuration of
the sense column alone passes DRC, LVS and extraction and catches its planted
layout fault, but its own read row fails (2, 4 and 1 read errors at tt, ss
and ff), because its deck drives the bias rails, V_WL and the read timing
from fixed sources; that row is pending.

### 2.5 Wake and rail loops

V_WL and V_BL wake by charge sharing. In standby V_BL is clamped at VDD and
V_WL held at VSS, each beside a wake capacitor held at the other rail, and the
enable joins them so that each rail lands near its level within a few
nanoseconds. The ota of each rail holds its output stage off for 3 to 8 ns
after the enable, so the rail lands by charge sharing before the ota pushes,
and then finishes the landing with output mirrors 32 times its input branch.
The V_WL rail lands near 0.35 VDD, the middle of its corner levels (0.312 VDD
at fs to 0.376 VDD at sf), with 27.9 pF of decoupling. The bias reference,
IBR, A2 and VBP are kicked or held near their operating levels so that the
loops take over at once. The wake bench starts from the standby operating
point, samples CEN low with a kit register at 40 ns and times each node to
10 mV of its level at 1 us. The table gives the settling times in ns from
the clock edge, from single runs of `signoff sim signoff/moclatch.toml wake`
on the schematic netlists of commit 0cbeb25.

| Corner | settle_ns (row) | V_WL | V_BL | VRD | VBP | VPC | VBI |
|---|---|---|---|---|---|---|---|
| tt | 7.2 | 7.2 | 2.5 | 9.5 | 19.1 | 73.7 | 35.8 |
| ss | 15.3 | 15.3 | 4.3 | 10.5 | 132.8 | 103.2 | 104.7 |
| sf | 13.6 | 13.6 | 2.9 | 9.7 | 109.6 | 92.6 | 90.0 |
| fs | 29.8 | 29.8 | 29.4 | 41.7 | 103.0 | 119.5 | 97.1 |
| ff | 21.4 | 17.9 | 21.4 | 18.6 | 145.2 | 145.8 | 127.7 |

The row holds at tt, ss and sf and is missed at fs, where V_WL lands about
41 mV high and the ota removes the error in about 30 ns, and at ff, where
V_BL settles last. Before this change the row gave 54.6, 101, 34.9, 70.9 and
39.9 ns at tt, ss, ff, sf and fs (CI run of 87281cc). The sense bias lines
VBP, VPC and VBI take 19 to 146 ns; they are outside the row, which times
V_WL and V_BL only, and no run shows what they cost the first read after a
wake.

The figures of the table and of the wake row are for a wake from a long
standby. A wake soon after power-up misses the row at every corner, because
MID in vwl_gen has not reached its standby level and V_WL lands low.

Each loop is opened at its amplifier input inside the real block, with its
real loads. The phase margins below, in degrees, come from single runs of
the loop benches on the schematic: the V_WL and V_BL loops on the netlists of
commit a3982f2, the VRD and VBP loops on an earlier commit whose sense_bias
is unchanged since.

| Loop | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| V_WL (vwl_loop) | 68.3 | 74.4 | 63.4 | 72.1 | 69.1 |
| V_BL (vbl_loop) | 82.1 | 82.5 | 80.8 | 81.9 | 82.7 |
| VRD (vrd_loop) | 86.3 | 76.2 | 123.0 | 79.9 | 122.2 |
| VBP diode replica (vbp_loop) | 92.0 | 92.7 | 93.0 | 92.3 | 96.6 |

The bias reference of vbl_gen starts from a dead supply with the enable high
(bias_start bench, 1 us and 1 ms ramps) at every corner: its current is at
90% of its final value before the ramp ends, and settles at 1.6 to 2.8 uA.

With CEN low, vbl_gen, vwl_gen and sense_bias draw about 0.53 mA at tt and
1.2 V: sense_bias 293 uA (149 uA in the diode that sets VBI, 72 uA in the
read level's output stage, 54 uA in the VPC replica and 25 uA in the VBP
diode), and the two generators about 100 uA before this change and about
137 uA more after it (operating points of the schematic from hand-run decks;
the figure after the change is from the generator work's own runs).

The rails bench (back-to-back accesses, V_WL droop and V_BL rise) ran over 30
CPU-minutes and stays out of the sign-off configuration. The macro bench
prints the droop and rise over its whole pattern (rows vwl_droop and
vbl_rise).

### 2.6 Cell and levels

The cell is PMOS-strong. Its PMOS is 4 um x 0.3 um and its NMOS 2 um x
0.85 um, so the PMOS has 5.7 times the W/L of the NMOS and both inverter
trips sit high. V_WL is placed 71.4% of the way from the trip of two write
replicas on V_BL to that of a stepped read replica on the read level (one
cell PMOS over two cell NMOS), whose trip lies under a cell inverter's by
20 mV at ss and 51 mV at ff, as the cell's own read flip does. V_BL is
2 x 0.363 VDD (0.789 V at ss and 1.08 V), which is V_WL plus the cell NMOS
threshold with body effect plus 50 mV. A cell holding 0 then conducts about
2.9 uA at ss, -40 C and 1.08 V, against 0.40 uA with the first cell. The
cells tried, the budget at the worst corner and the trade against the 4-sigma
row are in doc/devices.rst.

The table gives the stability bench at 1.08 V with 200 fixed-seed samples
at each corner (schematic, `signoff sim signoff/moclatch.toml stability
--corner C` on commit 689ba10 of the cell work; nominal runs on the landed
netlists give the same figures).

| Corner | Read, mean - 3 sigma | Write, mean - 3 sigma | Row figure | 4-sigma stretch (at most 0.25) |
|---|---|---|---|---|
| tt | 33.4 mV | 62.1 mV | 33.4 mV | 0.161 |
| ss | 25.3 mV | 56.2 mV | 25.2 mV | 0.235 |
| ff | 37.2 mV | 99.0 mV | 37.1 mV | 0.135 |
| sf | 28.7 mV | 59.0 mV | 28.7 mV | 0.198 |
| fs | 32.9 mV | 60.9 mV | 32.9 mV | 0.159 |

After the generator change the CI run of commit 1b606d5 gives a row figure
of 30.5, 24.6, 31.3, 26.9 and 28.9 mV at tt, ss, ff, sf and fs (the smaller
of read and write stability, 200 samples each), and a 4-sigma stretch figure
of 0.2543 at ss, just over its 0.25.

The write driver's follower now runs at about 2.5 uA with a kick on its gate
at the write edge, and its rail switches are 4 um, so that the writes disturb
V_BL less (section 2.5). Its lowered bitline comes within 20 mV of V_BL in
3.37 ns at ss and -40 C (budget 1 ns; 2.08 ns with the former follower; CI
run of commit 1b606d5). The column bench writes every case without error at
every corner, but the 1 to 0 flip at ss takes 1.0013 of its WL_W pulse
against 0.7 (0.43 to 0.68 elsewhere), because the written node is discharged
by a cell NMOS whose gate sits at V_WL, which read stability fixes
(doc/failures.rst; column bench, single runs on commit 3939be8, schematic
with the extracted sense column).

A write is timed by a chain of 4 + 35 + 1 + 39 kit dlygate4sd1 cells in
pulse_timer: the bitline is lowered, WL_RW is high for 35 cells, and after a
gap of one cell WL_W for 39. dlygate4sd1, with minimum-length devices, keeps
its delay at 1.08 V within 2% from -40 to 105 C, so the pulses that cover
the cold flip still leave the chain time to drain in a 20 ns cycle when hot.
The timer bench sends write, write, write, read, read, write at 50 MHz, each
output driving a kit buffer, and compares each pulse with the first write's
or read's (row write_repeat). The table gives it at 1.08 V (`make
timer-crossings` on commit 3939be8, schematic); at 1.32 V every pulse is
shorter and write_repeat is 0.9993 or more.

| Corner | Temp (C) | WR_EN (ns) | RW_EN (ns) | W_EN (ns) | write_repeat | read_repeat |
|---|---|---|---|---|---|---|
| tt | -40 | 13.33 | 5.82 | 6.51 | 0.9990 | 0.9975 |
| tt | 105 | 13.22 | 5.77 | 6.46 | 0.9998 | 0.9983 |
| ss | -40 | 16.87 | 7.36 | 8.25 | 0.9989 | 0.9956 |
| ss | 105 | 16.77 | 7.32 | 8.20 | 0.9994 | 0.9976 |
| ff | -40 | 10.46 | 4.56 | 5.11 | 0.9996 | 0.9985 |
| ff | 105 | 10.53 | 4.59 | 5.15 | 0.9998 | 0.9997 |
| sf | -40 | 13.53 | 5.90 | 6.61 | 0.9992 | 0.9973 |
| sf | 105 | 13.35 | 5.83 | 6.52 | 0.9999 | 0.9982 |
| fs | -40 | 13.16 | 5.74 | 6.44 | 0.9992 | 0.9957 |
| fs | 105 | 13.21 | 5.76 | 6.46 | 0.9996 | 0.9989 |

### 2.7 Sense budget

The sense path integrates the difference of the cell and reference currents
onto CSO and CSOB behind a fixed I0 of 70 to 95 uA from the bias reference.
The table gives the budget at 1.08 V for every corner and both temperature
ends: the signal of each value at SAE, the kick of CSO - CSOB when EQ falls
(as a share of the smaller signal), the sense path's own offset sigma, the
smaller signal over that sigma, I_C of a cell holding 0 and I0 over I_C at
SAE. Signals, kicks and currents come from the read bench of the CI run of
commit 2deaacb on the extracted column. The offset is the sigma of 20
samples of the sense_offset bench (no cell or reference current, extracted
column), which runs at the corner's own temperature and supply only: ss and
ff from that CI run, tt, sf and fs from single `signoff sim ... sense_offset`
runs of an earlier commit with the same csa and drawn csa stage. The budget
is a signal of at least 50 mV for each value at ss and -40 C, and at least
four times the offset sigma everywhere.

| Corner | End | Read errors | Signal of 0 | Signal of 1 | EQ kick | Offset sigma | Smaller / sigma | I_C | I0 / I_C |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 0 | 31.7 mV | 54.9 mV | 12.4 mV (39%) |  |  | 5.85 uA | 14.6 |
| tt | 105 C | 0 | 30.9 mV | 18.1 mV | 5.2 mV (29%) |  |  | 8.95 uA | 9.39 |
| tt | 27 C, 1.2 V | 0 | 70.1 mV | 113 mV | 13.9 mV (20%) | 37.8 mV | 1.9 | 12.8 uA | 7.55 |
| ss | -40 C | 0 | 11.9 mV | 20.8 mV | 11.0 mV (92%) | 26.5 mV | 0.45 | 2.67 uA | 30.8 |
| ss | 105 C | 0 | 23.7 mV | 11.2 mV | 5.6 mV (50%) |  |  | 6.53 uA | 11.5 |
| ff | -40 C | 0 | 53.4 mV | 103 mV | 14.9 mV (28%) |  |  | 10.7 uA | 8.36 |
| ff | 105 C | 0 | 46.1 mV | 26.9 mV | 5.0 mV (19%) | 24.5 mV at 1.32 V | 1.1 | 13.9 uA | 6.89 |
| sf | -40 C | 0 | 33.2 mV | 40.0 mV | 10.9 mV (33%) | 38.8 mV | 0.85 | 5.79 uA | 15.6 |
| sf | 105 C | 0 | 28.1 mV | 13.5 mV | 3.9 mV (29%) |  |  | 9.26 uA | 9.03 |
| fs | -40 C | 0 | 29.8 mV | 68.9 mV | 12.7 mV (43%) |  |  | 5.89 uA | 13.6 |
| fs | 105 C | 0 | 33.1 mV | 20.3 mV | 6.7 mV (33%) | 10.8 mV | 1.9 | 9.00 uA | 9.55 |

Every value now reads at every corner and end on the extracted column. Until
the VSA change the 0s at ss and -40 C read as 1 with 11.8 and 18 mV of the
right sign: the output latch loaded O and OB by the value it held and leaned
about 10 mV towards the last value read, and the read bench starts every
output latch at the opposite value (doc/failures.rst, section 1.9).

The budget is missed at every corner. The signal at ss and -40 C is a quarter
of its 50 mV, the offset sigma is two to nine times what the signal can
carry, and the EQ kick is 19 to 92% of the smaller signal against 10% (row
eq_kick). Both offset and kick scale with the standing current in MP5 to MP8
and MN5 to MN8, which I0 sets at 7 to 32 times the cell current. An I0 at 2
to 4 times I_C was tried three times, behind a plain common gate, behind a
regulated clamp and behind a plain common gate on a tracking VBP, and every
time the read followed the column's stored data rather than the addressed
cell. A bitline with 15 high cell nodes carries about 400 fF against about
60 fF on its pair, so a 0 read must move that bitline's charge through the
clamp's input resistance. Keeping that charge under a tenth of the signal at
ss and -40 C needs about 0.6 kOhm, and a clamp loop deck of one bitline puts
that at 40 to 75 uA a bitline in the clamp's amplifier, more than the fixed
I0 it would replace (doc/failures.rst, section 1.9). The fixed I0 therefore
stays. On the schematic the read at ss and -40 C gives 29.4 and 17.7 mV and
no error (single run of the cell work's branch at the 60% level), so the
drawn column's wiring costs about 18.5 mV of a 0's signal there.

The low sides were measured with a full row: the low_sides bench reads
sixteen columns whose every cell holds 0, so that 16 cells and 16 reference
cells conduct at once. At ff, 105 C and 1.32 V (`signoff sim
signoff/moclatch.toml low_sides --corner ff`, extracted column, commit
8fa2d77) WL_W rises 16.0 mV, REFSET 16.1 mV and VSSA 9.7 mV, under the 20 mV
of row low_sides, and all sixteen columns read 0. With the WL_W pull-down of
the wordline driver at its former 16 um, WL_W rose 21.9 mV, so it is now
32 um. The estimate scaled from the read bench's four columns had put these
at about 5, 10 and 2 mV.

### 2.8 Column pattern

The column_pattern bench writes the checkerboard into all 16 words of column
15, reads them back, writes the inverse and reads it back, at 50 MHz without
a pause after power-up and one wake. Every cell of the array, every reference
cell, write driver, CSA and VSA, the shared blocks, the wordline drivers and
pulse_timer are transistors (4,517 MOS with the logic), and the registers run
in d_cosim. At ss it spends about 700 time points on each 20 ns access at
0.136 s a point, so a full run takes about 106 CPU-minutes (projected from
hand runs stopped at 1.55 of its 2.16 us at tt and ss), over the 30 of one
CI run. It is therefore a record run (`make column-pattern CORNER=ss`) and
the pattern_column rows stand in signoff/pending. In those hand runs, on the
levels before the cell work landed, tt read every word of the first pass
right and ss read every 0 wrong, V_WL moved 33.7 and 30.5 mV and V_BL 131.5
and 82.0 mV.

## 3 Use

The main job, the whole macro writing and reading its pattern at the typical
corner:

    make && signoff sim signoff/moclatch.toml macro --corner tt

The 16 words of the critical column (section 2.8) are a record run at one
corner:

    make column-pattern CORNER=ss

Each block's share of the standby current (section 2.2) is a record run:

    make standby-shares

The retention bench at every corner and both ends of the supply and
temperature ranges (section 2.2) is a record run:

    make retention-crossings RETENTION_JOBS=8

The timer bench at the same crossings (section 2.6) is a record run:

    make timer-crossings RETENTION_JOBS=8

The wake case of the switched logic supply (section 2.3), and the same case
with the planted test bug whose clamps never close, are record runs at tt:

    make macro-wake
    make macro-wake-fault

The tests (tcltest suites of the project's own scripts and measurements):

    make test

The sense column's own sign-off (DRC, LVS and its read row on the
extraction) and the project's layout rule measure:

    make && signoff run signoff/sense_column.toml
    make layout-rules GDS=build/layout/sense_column.gds

Each block's shortest bench at the crossings of the corner ranges
(doc/crossings.rst) is a record run:

    make crossings

CI (`bash .ci/run`) builds everything, runs `make test` and the layout rule
measure, then `signoff run` whole on every configuration in signoff/, and
prints the open items and each bench's wall time.

## 4 Tools

The project needs `signoff`, the sign-off tool installed on the machine; only
a last line of `SIGNOFF PASS` from it is signed off. It also uses xschem,
Yosys with read_slang, Icarus Verilog, ngspice with its d_cosim code model,
Magic, KLayout's Python module (for the layout picture) and the IHP SG13G2
PDK under `$PDK_ROOT`, all of which come with the machine, and
Tcl with tcltest, make and patch from Debian's packages.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | Leaf blocks as xschem schematics and symbols |
| spice/ | Upper levels: column, slice, macro, the logic on its two supplies, and the co-simulated logic wrapper |
| rtl/ | Logic in SystemVerilog: ctrl_wake, ctrl_input, ctrl_core, pulse_timer, ctrl_buffers, moclatch_ctrl |
| scripts/ | Tcl: synthesis, netlist typing, stability measurement, device table, layout rule measure |
| layout/ | Magic Tcl script of the drawn sense column and its picture script |
| records/ | Configuration of the record runs at the crossings |
| benches/ | ngspice decks of every bench, and the Tcl scripts that type out the pattern stimulus, the columns of the low-side bench and the cell states of the retention bench |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| tests/ | tcltest suites, their cases and the planted faults |
| doc/ | Device table, review table, design failures, crossings and the layout picture |

The leaf schematics were first typed out as text with small typing aids kept
outside the project and are maintained as xschem sources. The files under
`build/` are generated by `make`.
