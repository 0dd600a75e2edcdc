* ==============================================================================
* macro.spice  the moclatch macro: periphery, array and logic
* ==============================================================================

* ------------------------------------------------------------------------------
* periphery: shared blocks, wordline drivers and wordline wires
* ------------------------------------------------------------------------------
* Each group has its own supply pin, so the standby bench can measure its
* share, and the footer its own ground, which carries the array leakage.

.subckt periphery SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7
+ SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 EN RSET RW_EN REF_EN W_EN WLRW_15
+ WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7 WLRW_6 WLRW_5
+ WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12 WLW_11 WLW_10
+ WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF REFSET VSSA
+ VBI VBP VPC VBL RST_N VDD_ROW VDD_GEN VDD_BIAS VDD_POR VSS_FOOT VSS

* shared blocks
xvbl  EN VBL IBW IBR VDD_GEN VSS vbl_gen
xvwl  EN VBL VRD IBW VWL VDD_GEN VSS vwl_gen
xbias EN IBR VRD VPC VBI VBP VDD_BIAS VSS sense_bias
xfoot EN VSSA VDD_POR VSS_FOOT array_foot
xpor  RSET VSSA REFSET RST_N VDD_POR VSS por

* wordline drivers, and the REF driver as the seventeenth
xrow0 SEL_0 RW_EN W_EN VWL VSSA WLRW_0 WLW_0 VDD_ROW VSS wl_driver
xrow1 SEL_1 RW_EN W_EN VWL VSSA WLRW_1 WLW_1 VDD_ROW VSS wl_driver
xrow2 SEL_2 RW_EN W_EN VWL VSSA WLRW_2 WLW_2 VDD_ROW VSS wl_driver
xrow3 SEL_3 RW_EN W_EN VWL VSSA WLRW_3 WLW_3 VDD_ROW VSS wl_driver
xrow4 SEL_4 RW_EN W_EN VWL VSSA WLRW_4 WLW_4 VDD_ROW VSS wl_driver
xrow5 SEL_5 RW_EN W_EN VWL VSSA WLRW_5 WLW_5 VDD_ROW VSS wl_driver
xrow6 SEL_6 RW_EN W_EN VWL VSSA WLRW_6 WLW_6 VDD_ROW VSS wl_driver
xrow7 SEL_7 RW_EN W_EN VWL VSSA WLRW_7 WLW_7 VDD_ROW VSS wl_driver
xrow8 SEL_8 RW_EN W_EN VWL VSSA WLRW_8 WLW_8 VDD_ROW VSS wl_driver
xrow9 SEL_9 RW_EN W_EN VWL VSSA WLRW_9 WLW_9 VDD_ROW VSS wl_driver
xrow10 SEL_10 RW_EN W_EN VWL VSSA WLRW_10 WLW_10 VDD_ROW VSS wl_driver
xrow11 SEL_11 RW_EN W_EN VWL VSSA WLRW_11 WLW_11 VDD_ROW VSS wl_driver
xrow12 SEL_12 RW_EN W_EN VWL VSSA WLRW_12 WLW_12 VDD_ROW VSS wl_driver
xrow13 SEL_13 RW_EN W_EN VWL VSSA WLRW_13 WLW_13 VDD_ROW VSS wl_driver
xrow14 SEL_14 RW_EN W_EN VWL VSSA WLRW_14 WLW_14 VDD_ROW VSS wl_driver
xrow15 SEL_15 RW_EN W_EN VWL VSSA WLRW_15 WLW_15 VDD_ROW VSS wl_driver
xrowref VDD_ROW REF_EN VSS VWL VSSA REF REFW VDD_ROW VSS wl_driver

* wordline wires, 16 cell pitches of Metal3
xwrw0 WLRW_0 VSS cparasitic c=15f
xww0 WLW_0 VSS cparasitic c=15f
xwrw1 WLRW_1 VSS cparasitic c=15f
xww1 WLW_1 VSS cparasitic c=15f
xwrw2 WLRW_2 VSS cparasitic c=15f
xww2 WLW_2 VSS cparasitic c=15f
xwrw3 WLRW_3 VSS cparasitic c=15f
xww3 WLW_3 VSS cparasitic c=15f
xwrw4 WLRW_4 VSS cparasitic c=15f
xww4 WLW_4 VSS cparasitic c=15f
xwrw5 WLRW_5 VSS cparasitic c=15f
xww5 WLW_5 VSS cparasitic c=15f
xwrw6 WLRW_6 VSS cparasitic c=15f
xww6 WLW_6 VSS cparasitic c=15f
xwrw7 WLRW_7 VSS cparasitic c=15f
xww7 WLW_7 VSS cparasitic c=15f
xwrw8 WLRW_8 VSS cparasitic c=15f
xww8 WLW_8 VSS cparasitic c=15f
xwrw9 WLRW_9 VSS cparasitic c=15f
xww9 WLW_9 VSS cparasitic c=15f
xwrw10 WLRW_10 VSS cparasitic c=15f
xww10 WLW_10 VSS cparasitic c=15f
xwrw11 WLRW_11 VSS cparasitic c=15f
xww11 WLW_11 VSS cparasitic c=15f
xwrw12 WLRW_12 VSS cparasitic c=15f
xww12 WLW_12 VSS cparasitic c=15f
xwrw13 WLRW_13 VSS cparasitic c=15f
xww13 WLW_13 VSS cparasitic c=15f
xwrw14 WLRW_14 VSS cparasitic c=15f
xww14 WLW_14 VSS cparasitic c=15f
xwrw15 WLRW_15 VSS cparasitic c=15f
xww15 WLW_15 VSS cparasitic c=15f
xwref REF VSS cparasitic c=15f
.ends periphery

* ------------------------------------------------------------------------------
* array_critical: the critical row and column in cells, the rest as loads
* ------------------------------------------------------------------------------
* Row 15 and column 15 are the critical row and column, farthest from the
* wordline drivers and the sense amplifiers. The other cells of each bitline
* and wordline are one array_load, so this array suits the access benches but
* counts the leakage of rows 0 to 14 twice.

.subckt array_critical WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9
+ WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14
+ WLW_13 WLW_12 WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2
+ WLW_1 WLW_0 REF REFSET VSSA WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7
+ WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15
+ Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS

* other cells of rows 0 to 14, on bitlines held near VDD
xrowload0 VDD VDD WLRW_0 WLW_0 VDD VSS array_load
xrowload1 VDD VDD WLRW_1 WLW_1 VDD VSS array_load
xrowload2 VDD VDD WLRW_2 WLW_2 VDD VSS array_load
xrowload3 VDD VDD WLRW_3 WLW_3 VDD VSS array_load
xrowload4 VDD VDD WLRW_4 WLW_4 VDD VSS array_load
xrowload5 VDD VDD WLRW_5 WLW_5 VDD VSS array_load
xrowload6 VDD VDD WLRW_6 WLW_6 VDD VSS array_load
xrowload7 VDD VDD WLRW_7 WLW_7 VDD VSS array_load
xrowload8 VDD VDD WLRW_8 WLW_8 VDD VSS array_load
xrowload9 VDD VDD WLRW_9 WLW_9 VDD VSS array_load
xrowload10 VDD VDD WLRW_10 WLW_10 VDD VSS array_load
xrowload11 VDD VDD WLRW_11 WLW_11 VDD VSS array_load
xrowload12 VDD VDD WLRW_12 WLW_12 VDD VSS array_load
xrowload13 VDD VDD WLRW_13 WLW_13 VDD VSS array_load
xrowload14 VDD VDD WLRW_14 WLW_14 VDD VSS array_load

* columns 0 to 14 hold their critical-row cell only
xcol0 WLRW_15 WLW_15 VSSA REF REFSET WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_0 VDD VSS slice
xcol1 WLRW_15 WLW_15 VSSA REF REFSET WD_1 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_1 VDD VSS slice
xcol2 WLRW_15 WLW_15 VSSA REF REFSET WD_2 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_2 VDD VSS slice
xcol3 WLRW_15 WLW_15 VSSA REF REFSET WD_3 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_3 VDD VSS slice
xcol4 WLRW_15 WLW_15 VSSA REF REFSET WD_4 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_4 VDD VSS slice
xcol5 WLRW_15 WLW_15 VSSA REF REFSET WD_5 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_5 VDD VSS slice
xcol6 WLRW_15 WLW_15 VSSA REF REFSET WD_6 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_6 VDD VSS slice
xcol7 WLRW_15 WLW_15 VSSA REF REFSET WD_7 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_7 VDD VSS slice
xcol8 WLRW_15 WLW_15 VSSA REF REFSET WD_8 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_8 VDD VSS slice
xcol9 WLRW_15 WLW_15 VSSA REF REFSET WD_9 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_9 VDD VSS slice
xcol10 WLRW_15 WLW_15 VSSA REF REFSET WD_10 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_10 VDD VSS slice
xcol11 WLRW_15 WLW_15 VSSA REF REFSET WD_11 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_11 VDD VSS slice
xcol12 WLRW_15 WLW_15 VSSA REF REFSET WD_12 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_12 VDD VSS slice
xcol13 WLRW_15 WLW_15 VSSA REF REFSET WD_13 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_13 VDD VSS slice
xcol14 WLRW_15 WLW_15 VSSA REF REFSET WD_14 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_14 VDD VSS slice

* critical column
xcol15 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_15 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15 VDD VSS column
.ends array_critical

* ------------------------------------------------------------------------------
* array_full: all 256 cells, for the standby bench
* ------------------------------------------------------------------------------

.subckt array_full WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8
+ WLRW_7 WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13
+ WLW_12 WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1
+ WLW_0 REF REFSET VSSA WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6
+ WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15 Q_14
+ Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS
xcol15 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_15 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15 VDD VSS column
xcol14 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_14 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_14 VDD VSS column
xcol13 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_13 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_13 VDD VSS column
xcol12 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_12 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_12 VDD VSS column
xcol11 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_11 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_11 VDD VSS column
xcol10 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_10 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_10 VDD VSS column
xcol9 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_9 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_9 VDD VSS column
xcol8 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_8 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_8 VDD VSS column
xcol7 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_7 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_7 VDD VSS column
xcol6 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_6 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_6 VDD VSS column
xcol5 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_5 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_5 VDD VSS column
xcol4 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_4 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_4 VDD VSS column
xcol3 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_3 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_3 VDD VSS column
xcol2 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_2 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_2 VDD VSS column
xcol1 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_1 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_1 VDD VSS column
xcol0 WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_0 VDD VSS column
.ends array_full

* ------------------------------------------------------------------------------
* macro_core: every analog block, driven by the logic signals
* ------------------------------------------------------------------------------

.subckt macro_core SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7
+ SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 WD_15 WD_14 WD_13 WD_12 WD_11 WD_10
+ WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 EN RSET RD_EN EQ RW_EN
+ REF_EN W_EN SAE WR_EN Q_15 Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4
+ Q_3 Q_2 Q_1 Q_0 RST_N VDD VSS
xperiphery SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6
+ SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 EN RSET RW_EN REF_EN W_EN WLRW_15 WLRW_14
+ WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4
+ WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12 WLW_11 WLW_10 WLW_9
+ WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF REFSET VSSA VBI VBP
+ VPC VBL RST_N VDD VDD VDD VDD VSS VSS periphery
xarray WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7
+ WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12
+ WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0 REF
+ REFSET VSSA WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4
+ WD_3 WD_2 WD_1 WD_0 WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q_15 Q_14 Q_13 Q_12
+ Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS array_critical
.ends macro_core

* ------------------------------------------------------------------------------
* macro: the synchronous logic co-simulated, pulse_timer and buffers in cells
* ------------------------------------------------------------------------------

.subckt macro CLK CEN WEN A_3 A_2 A_1 A_0
+ D_15 D_14 D_13 D_12 D_11 D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0
+ Q_15 Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS
xlogic VDD VSS CLK CEN WEN A_3 A_2 A_1 A_0
+ D_15 D_14 D_13 D_12 D_11 D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 RST_N
+ SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0
+ WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0
+ EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN moclatch_ctrl_cosim
xcore SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0
+ WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0
+ EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN
+ Q_15 Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 RST_N VDD VSS macro_core
.ends macro

* ------------------------------------------------------------------------------
* macro_cells: the same with all of the logic as kit-cell transistors
* ------------------------------------------------------------------------------

.subckt macro_cells CLK CEN WEN A_3 A_2 A_1 A_0
+ D_15 D_14 D_13 D_12 D_11 D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0
+ Q_15 Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 VDD VSS
xlogic VDD VSS CLK CEN WEN A_3 A_2 A_1 A_0
+ D_15 D_14 D_13 D_12 D_11 D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 RST_N
+ SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0
+ WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0
+ EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN moclatch_ctrl
xcore SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0
+ WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0
+ EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN
+ Q_15 Q_14 Q_13 Q_12 Q_11 Q_10 Q_9 Q_8 Q_7 Q_6 Q_5 Q_4 Q_3 Q_2 Q_1 Q_0 RST_N VDD VSS macro_core
.ends macro_cells
