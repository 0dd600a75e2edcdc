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
the corners and samples that the row names, from the sign-off run that CI
makes (`signoff run signoff/moclatch.toml`, whose table lands in
`build/signoff/moclatch/spec/table.md`). All figures are from the schematic,
since no block is drawn yet; none is from the model or an extracted layout.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| read_access, WL_RW to latch output | at most 8 ns | not measured: reads fail in 9 of 10 runs | -40 and 105 C, 1.08 V | open |
| pattern, checkerboard and inverse | 0 bit errors | 56 | sf | open, see section 2.1 |
| pattern_typical | 0 bit errors | 35 | tt | open, see section 2.1 |
| pattern_low | 0 bit errors | not measured (d_cosim time reversal) | ff, 1.08 V | open |
| stability, mean - 3 sigma of 200 samples | at least 20 mV | 50.3 mV | ff, 1.08 V | met |
| sense_errors, 100 samples | 0 read errors | not measured: 99 samples misread | ss, -40 C, 1.08 V | open |
| standby, CEN high, CLK at 50 MHz | at most 3 uA | 14.6 uA | ff, 105 C, 1.32 V | open |
| power | at most 1.5 mW | no model yet | tt | open |
| vwl_phase_margin | at least 60 deg | 67.6 deg | ff | met |
| vbl_phase_margin | at least 60 deg | 102.3 deg | ss | met |
| wake | at most 20 ns | no bench yet (about 2 to 4 us) | | open |
| por_release | 0.6 to 1.0 V | 1.08 V | ss, 1 us ramp | open |
| por_preset | 0 errors | 0 | every corner, both ramps | met |
| model_access, logic and flow rows | | not built yet | | open |
| read_typical (project row) | 0 read errors | 0, access 5.4 ns, signal 23 mV | tt, 27 C, 1.2 V | met |
| write_typical (project row) | 0 bit errors | 0, V_BL droop 21 mV | tt | met |
| stretch: pattern_1v0 | 0 bit errors | 41 | tt, 1.0 V | printed |
| stretch: stability_4sigma | at most 0.25 | 0.084 | ff, 1.08 V | printed |

These figures are from the CI sign-off run of commit e9dda95 on the
schematic (57 minutes on 8 cores, 353 CPU-minutes: macro 168, read 123,
stability 56, standby 4.5, column 1, power detector and loops under 1).
The planted fault (a write driver that lowers the wrong bitline) was caught.

### 2.1 Pattern

The macro bench of that run applied each cycle's pin inputs half a period
after the edge meant to sample them, so every access took the previous
cycle's address and data and the first wake came only after the pause for
the generators. The bit errors above come from that bench error, which is
mended. After the mend one run of the typical corner (`signoff sim
signoff/moclatch.toml macro --corner tt --at vdd=1.2`, schematic) wrote and
read back the checkerboard on the critical row correctly, then failed to
write its inverse: 48 bit errors. V_WL ends that run at 0.300 V instead of
the 0.355 V it settles to, because every access draws charge from the V_WL
rail faster than its ota restores it, and the write is then too slow. The
pattern rows stay open on this droop.

Every row that is not met, and every part of the specification not built
yet, stands in `signoff/pending` with its reason.

## 3 Use

The main job, the whole macro writing and reading its pattern at the typical
corner:

    make && signoff sim signoff/moclatch.toml macro --corner tt

The tests (tcltest suites of the project's own scripts and measurements):

    make test

CI (`bash .ci/run`) builds everything, runs `make test`, then `signoff run
signoff/moclatch.toml` whole, and prints the open items and each bench's wall
time.

## 4 Tools

The project needs `signoff`, the sign-off tool installed on the machine; only
a last line of `SIGNOFF PASS` from it is signed off. It also uses xschem,
Yosys with read_slang, Icarus Verilog, ngspice with its d_cosim code model and
the IHP SG13G2 PDK under `$PDK_ROOT`, all of which come with the machine, and
Tcl with tcltest, make and patch from Debian's packages.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | Leaf blocks as xschem schematics and symbols |
| spice/ | Upper levels: column, slice, macro, and the co-simulated logic wrapper |
| rtl/ | Logic in SystemVerilog: ctrl_core, pulse_timer, ctrl_buffers, moclatch_ctrl |
| scripts/ | Tcl: synthesis, netlist typing, stability measurement, device table |
| benches/ | ngspice decks of every bench, and the pattern generator of the macro bench |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| tests/ | tcltest suites, their cases and the planted faults |
| doc/ | Device table, review table and design failures |

The leaf schematics were first typed out as text with small typing aids kept
outside the project and are maintained as xschem sources. The files under
`build/` are generated by `make`.
