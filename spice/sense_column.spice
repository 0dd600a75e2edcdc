* ==============================================================================
* sense_column.spice  drawn part of one column: cells, reference and sense stages
* ==============================================================================

.subckt sense_column BL BLB WLRW_15 WLRW_14 WLRW_13 WLRW_12 WLRW_11 WLRW_10 WLRW_9 WLRW_8 WLRW_7 WLRW_6 WLRW_5 WLRW_4 WLRW_3 WLRW_2 WLRW_1 WLRW_0
+ WLW_15 WLW_14 WLW_13 WLW_12 WLW_11 WLW_10 WLW_9 WLW_8 WLW_7 WLW_6 WLW_5 WLW_4 WLW_3 WLW_2 WLW_1 WLW_0
+ REF REFSET RD_EN WR_EN EQ SAE VBI VBP VPC CSO CSOB Q VDD VSS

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

* sense stages
xcsa BL BLB RD_EN WR_EN EQ VBI VBP VPC CSO CSOB VDD VSS csa
xvsa CSO CSOB SAE Q VDD VSS vsa
.ends sense_column
