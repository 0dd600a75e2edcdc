* ==============================================================================
* column_pattern.spice  whole array in cells for the column pattern bench
* ==============================================================================

* ------------------------------------------------------------------------------
* column_load: a column of schematic cells with its own sense and write stages
* ------------------------------------------------------------------------------
* Every cell is a transistor cell, so each bitline carries the load of the data
* that the pattern leaves in it and each row's cells flip in its writes. The
* bitline wires carry the estimate of the macro's slice.

.subckt column_load WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9
+ WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14
+ WLW_13 WLW_12 WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2
+ WLW_1 WLW_0 REF REFSET WD WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q VDD VSS

* cells, row 0 nearest the sense amplifiers
xc0 BL BLB WLRW_0 WLW_0 VDD VSS cell4t
xc1 BL BLB WLRW_1 WLW_1 VDD VSS cell4t
xc2 BL BLB WLRW_2 WLW_2 VDD VSS cell4t
xc3 BL BLB WLRW_3 WLW_3 VDD VSS cell4t
xc4 BL BLB WLRW_4 WLW_4 VDD VSS cell4t
xc5 BL BLB WLRW_5 WLW_5 VDD VSS cell4t
xc6 BL BLB WLRW_6 WLW_6 VDD VSS cell4t
xc7 BL BLB WLRW_7 WLW_7 VDD VSS cell4t
xc8 BL BLB WLRW_8 WLW_8 VDD VSS cell4t
xc9 BL BLB WLRW_9 WLW_9 VDD VSS cell4t
xc10 BL BLB WLRW_10 WLW_10 VDD VSS cell4t
xc11 BL BLB WLRW_11 WLW_11 VDD VSS cell4t
xc12 BL BLB WLRW_12 WLW_12 VDD VSS cell4t
xc13 BL BLB WLRW_13 WLW_13 VDD VSS cell4t
xc14 BL BLB WLRW_14 WLW_14 VDD VSS cell4t
xc15 BL BLB WLRW_15 WLW_15 VDD VSS cell4t

* reference cell, bitlines exchanged
xref BLB BL REF REFSET VDD VSS cell4t

* bitline wires
xwbl  BL  VSS cparasitic c=12f
xwblb BLB VSS cparasitic c=12f

* write and sense stages
xwd  WD WR_EN BL BLB VBL VDD VSS write_driver
xcsa BL BLB RD_EN WR_EN EQ VBI VBP VPC CSO CSOB VDD VSS csa
xvsa CSO CSOB SAE Q VDD VSS vsa
.ends column_load

* ------------------------------------------------------------------------------
* array_pattern: the drawn critical column beside fifteen schematic columns
* ------------------------------------------------------------------------------

.subckt array_pattern WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9
+ WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14
+ WLW_13 WLW_12 WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2
+ WLW_1 WLW_0 REF REFSET WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7
+ WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15
+ Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS

* critical column, drawn
xcol15 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_15 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15 VDD VSS column

* columns 0 to 14
xcol14 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_14 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_14 VDD VSS column_load
xcol13 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_13 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_13 VDD VSS column_load
xcol12 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_12 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_12 VDD VSS column_load
xcol11 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_11 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_11 VDD VSS column_load
xcol10 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_10 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_10 VDD VSS column_load
xcol9 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_9 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_9 VDD VSS column_load
xcol8 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_8 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_8 VDD VSS column_load
xcol7 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_7 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_7 VDD VSS column_load
xcol6 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_6 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_6 VDD VSS column_load
xcol5 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_5 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_5 VDD VSS column_load
xcol4 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_4 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_4 VDD VSS column_load
xcol3 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_3 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_3 VDD VSS column_load
xcol2 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_2 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_2 VDD VSS column_load
xcol1 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_1 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_1 VDD VSS column_load
xcol0 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_0 VDD VSS column_load
.ends array_pattern

* ------------------------------------------------------------------------------
* column_pattern_core: the periphery of the macro on the whole array
* ------------------------------------------------------------------------------

.subckt column_pattern_core SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9
+ SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 WD_15 WD_14 WD_13 WD_12
+ WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 EN RSET RD_EN
+ EQ RW_EN REF_EN W_EN SAE WR_EN Q_15 Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6
+ Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 RST_N VDD VSS
xperiphery SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6
+ SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 EN RSET RW_EN REF_EN W_EN WLRW_15 WLRW_14
+ WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4
+ WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12 WLW_11 WLW_10 WLW_9
+ WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF REFSET VSSA VBI VBP
+ VPC VBL RST_N VDD VDD VDD VDD VSS VSS periphery
xarray WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3
+ WD_2 WD_1 WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15 Q_14 Q_13 Q_12 Q_11
+ Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS array_pattern
.ends column_pattern_core

* ------------------------------------------------------------------------------
* column_pattern: the synchronous logic co-simulated, pulse_timer in cells
* ------------------------------------------------------------------------------

.subckt column_pattern CLK CEN WEN A_3 A_2 A_1 A_0 D_15 D_14 D_13 D_12 D_11
+ D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 Q_15 Q_14 Q_13 Q_12 Q_11 Q_10
+ Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS
xlogic VDD VSS CLK CEN WEN A_3 A_2 A_1 A_0 D_15 D_14 D_13 D_12 D_11 D_10 D_9
+ D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 RST_N SEL_15 SEL_14 SEL_13 SEL_12 SEL_11
+ SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 WD_15
+ WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1
+ WD_0 EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN moclatch_ctrl_cosim
xcore SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5
+ SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8
+ WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 EN RSET RD_EN EQ RW_EN REF_EN W_EN
+ SAE WR_EN Q_15 Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1
+ Q_0 RST_N VDD VSS column_pattern_core
.ends column_pattern
