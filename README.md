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
the corners and samples that the row names. All figures are from the
schematic, since no block is drawn yet; none is from the model or an
extracted layout. Rows whose blocks did not change since the CI sign-off run
of commit e9dda95 keep that run's figures (marked CI). The others come from
single runs of this issue (`signoff sim signoff/moclatch.toml BENCH --corner
C`, marked sim). The table of the latest whole run lands in
`build/signoff/moclatch/spec/table.md`.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| read_access, WL_RW to latch output | at most 8 ns | 7.83 ns at ss, 105 C; the reads at ss, -40 C fail (2 read errors), every other corner and end reads | -40 and 105 C, 1.08 V | sim read | open |
| pattern, checkerboard and inverse | 0 bit errors | 56 (48 at tt, 35 at ff and 1.08 V) | ss | CI 4063cab | open, see section 2.1 |
| pattern_column | 0 bit errors | no bench yet | | | open |
| stability, mean - 3 sigma of 200 samples | at least 20 mV | 50.3 mV | ff, 1.08 V | CI | met |
| sense_errors, 100 samples | 0 read errors | 10 of 10 samples misread (10-sample run) | ss, -40 C, 1.08 V | sim read | open |
| standby, CEN high, CLK at 50 MHz | at most 3 uA | 11.1 uA | ff, 105 C, 1.32 V | CI 4063cab | open, see section 2.2 |
| power | at most 1.5 mW | no model yet | tt | | open |
| vwl_phase_margin | at least 60 deg | 67.6 deg | ff | CI | met |
| vbl_phase_margin | at least 60 deg | 102.3 deg | ss | CI | met |
| por_release | 0.6 to 1.0 V | 0.708 to 0.903 V | fs 1 ms ramp, ss 1 us ramp | sim por | met |
| wake | at most 20 ns | 2 to 4 us on main; 48.1 ns on branch wip-wake | ff | sim wake (branch) | open |
| por_preset | 0 errors | 0 | every corner, both ramps | CI | met |
| model_access, logic and flow rows | | not built yet | | | open |
| read_typical (project row) | 0 read errors | 0 | tt | CI | met |
| write_typical (project row) | 0 bit errors | 0, V_BL droop 21 mV; 1 on the extracted column | tt | sim column | met on the schematic |
| write_flip (project row) | flip within 0.7 of its pulse | 1.08 at tt, no flip at ss | tt, ss | sim column | open |

The CI sign-off run of commit e9dda95 took 57 minutes on 8 cores and 353
CPU-minutes. The run of commit 4063cab (marked CI 4063cab) took 48 minutes and 290
CPU-minutes; in it stability, the loops, por_preset, read_typical and
write_typical held, the planted fault was caught, and read_access,
sense_errors and write_flip gave no value at ss because no read or write
completes there. Every row that is not met, and every part of the specification
not built yet, stands in `signoff/pending` with its reason.

### 2.1 Pattern

The macro bench runs its clock without a pause. After power-up it wakes,
writes and reads the checkerboard and its inverse on the critical row, stays
in standby for 1 us with the clock running, wakes again and reads back. The
generators still take microseconds to wake, so the accesses that follow each
wake cycle fail (35 bit errors at ff and 1.08 V, with V_WL at 0.07 V at the
read-back). The same run gives a write cycle 29.8 pC, a read cycle 23.3 pC and
0.42 mA of static current with CEN low. The run at ff and 1.08 V no longer
stops on a d_cosim time reversal (doc/failures.rst).

### 2.2 Standby

The standby bench holds all 256 cells, the logic as kit-cell transistors and
every analog block, with CEN high and CLK at 50 MHz. The table compares each
block's share at ff, 105 C and 1.32 V (the deck of `make standby-shares` run
at commit 3bd8402, schematic,
current averaged from 1.4 to 1.6 us) with the plan's split.

| Block | Share (uA) | Plan (uA) |
|---|---|---|
| Logic (kit cells, not powered down) | 4.0 | 1.2 |
| Columns: cells through the bitlines, write drivers, CSA, VSA | 4.2 | 0.6 for the cells |
| sense_bias | 1.1 | 0.3 for all drivers, generators, CSA and VSA |
| Power detector and footer | 0.9 | 0.5 |
| Wordline drivers | 0.6 | in the 0.3 above |
| vbl_gen and vwl_gen | 0.4 | in the 0.3 above |
| Total | 11.1 | 3.0 with 0.4 margin |

The footer lifts VSSA to 0.31 V while the bitlines float to 0.55 V, and the
current still drifts by 1.8% over the last 0.2 us.

### 2.3 Sense column layout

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
`doc/sense_column.png` (written by `make layout-plot`). Its netlist for LVS,
`spice/sense_column.spice`, repeats the cells and sense stages of the column
in `spice/column.spice`.

The table gives the layout's figures. DRC, LVS and area come from `signoff
run signoff/sense_column.toml`; the rule figures from `make layout-rules
GDS=build/layout/sense_column.gds`, the project's own measure of LU.b and of
the wide-metal spacing; the simulated figures from runs of the read and
column benches with the sense column's layout key set, which simulates the
extracted column (capacitance only) with every other block as its schematic.

| Figure | Value | Run |
|---|---|---|
| Area (sense_column.area_um2) | 21637 um2, 95.4 um x 226.9 um | signoff run, layout (csa with MPBE and its dummies) |
| DRC, kit deck | 0 errors | signoff run |
| LVS | match | signoff run |
| LU.b, largest distance from N+ to a tie | 14.83 um, 0 violations | make layout-rules |
| Wide-metal spacing | 0 violations (smallest space beside a wide Metal1 line 0.85 um) | make layout-rules |
| Read errors at tt | 0 | read bench, extracted column |
| Access time at tt | 5.80 ns (5.42 ns on the schematic) | read bench, extracted column |
| Sense signal at tt | 17.6 mV (23.0 mV on the schematic) | read bench, extracted column |
| Write errors at tt | 1 (0 on the schematic) | column bench, extracted column |

The extracted wiring adds about 24 fF to CSO, 31 fF to CSOB and 65 fF to each
bitline against the schematic's 12 fF estimate. With it the lone 1 among
zeros of the column bench no longer flips at tt, so write_typical, a met row,
would fail. The layout key is therefore not yet in signoff/moclatch.toml, and
CI still simulates the schematic column; the item stands in `signoff/pending`
(layout-key). The configuration of the sense column alone passes DRC, LVS and
extraction and catches its planted layout fault, but its own read row fails
(2, 4 and 1 read errors at tt, ss and ff), because its deck drives the bias
rails, V_WL and the read timing from fixed sources; that row is pending too.

## 3 Use

The main job, the whole macro writing and reading its pattern at the typical
corner:

    make && signoff sim signoff/moclatch.toml macro --corner tt

Each block's share of the standby current (section 2.2) is a record run:

    make standby-shares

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
| spice/ | Upper levels: column, slice, macro, and the co-simulated logic wrapper |
| rtl/ | Logic in SystemVerilog: ctrl_core, pulse_timer, ctrl_buffers, moclatch_ctrl |
| scripts/ | Tcl: synthesis, netlist typing, stability measurement, device table, layout rule measure |
| layout/ | Magic Tcl script of the drawn sense column and its picture script |
| records/ | Configuration of the record runs at the crossings |
| benches/ | ngspice decks of every bench, and the pattern generator of the macro bench |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| tests/ | tcltest suites, their cases and the planted faults |
| doc/ | Device table, review table, design failures, crossings and the layout picture |

The leaf schematics were first typed out as text with small typing aids kept
outside the project and are maintained as xschem sources. The files under
`build/` are generated by `make`.
