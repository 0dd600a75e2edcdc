* ==============================================================================
* column.spice  one column and the partial column of the macro
* ==============================================================================

* ------------------------------------------------------------------------------
* column: the drawn sense column and its write driver
* ------------------------------------------------------------------------------
* The sense column is drawn, so its bitline wiring comes from its extraction
* and the column holds no estimated wire loads.

.subckt column WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0 WLW_15 WLW_14 WLW_13 WLW_12 WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0
+ REF REFSET WD WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q VDD VSS
xsc BL BLB WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0
+ WLW_15 WLW_14 WLW_13 WLW_12 WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0
+ REF REFSET RD_EN WR_EN EQ SAE VBI VBP VPC CSO CSOB Q VDD VSS sense_column
xwd WD WR_EN BL BLB VBL VDD VSS write_driver
.ends column

* ------------------------------------------------------------------------------
* slice: the column of the macro that holds only its critical-row cell
* ------------------------------------------------------------------------------
.subckt slice WLRW WLW VSSA REF REFSET WD WR_EN RD_EN EQ SAE VBI VBP VPC VBL Q VDD VSS

* critical-row cell and the other fifteen as one load
xc BL BLB WLRW WLW VDD VSS cell4t
xload BL BLB VSSA VSSA VDD VSS array_load

xref BLB BL REF REFSET VDD VSS cell4t

xwbl  BL  VSS cparasitic c=12f
xwblb BLB VSS cparasitic c=12f

xwd  WD WR_EN BL BLB VBL VDD VSS write_driver
xcsa BL BLB RD_EN WR_EN EQ VBI VBP VPC CSO CSOB VDD VSS csa
xvsa CSO CSOB SAE Q VDD VSS vsa
.ends slice
