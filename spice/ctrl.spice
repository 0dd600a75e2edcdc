* ==============================================================================
* ctrl.spice  logic in kit cells on two supplies
* ==============================================================================
* The deck must include build/logic/ctrl_wake.spice, ctrl_input.spice,
* pulse_timer.spice and ctrl_buffers.spice, and the leaf logic_switch.

.subckt moclatch_ctrl VDD VSS CLK CEN WEN A_3 A_2 A_1 A_0 D_15 D_14 D_13 D_12
+ D_11 D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 RST_N SEL_15 SEL_14 SEL_13
+ SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1
+ SEL_0 WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3
+ WD_2 WD_1 WD_0 EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN

* ------------------------------------------------------------------------------
* Always-on supply
* ------------------------------------------------------------------------------

xwake VDD VSS CLK RST_N CEN gated_clk request enable wake_cycle access
+ switched_reset_n sleep ctrl_wake

xswitch sleep VDDL VDD logic_switch

xbuffers VDD VSS select_15 select_14 select_13 select_12 select_11 select_10
+ select_9 select_8 select_7 select_6 select_5 select_4 select_3 select_2
+ select_1 select_0 write_data_15 write_data_14 write_data_13 write_data_12
+ write_data_11 write_data_10 write_data_9 write_data_8 write_data_7
+ write_data_6 write_data_5 write_data_4 write_data_3 write_data_2
+ write_data_1 write_data_0 enable wake_cycle access read_pulse
+ equalize_pulse row_pulse reference_pulse word_pulse sense_pulse stop_pulse
+ write_pulse SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7
+ SEL_6 SEL_5 SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 WD_15 WD_14 WD_13 WD_12 WD_11
+ WD_10 WD_9 WD_8 WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 EN RSET RD_EN EQ
+ RW_EN REF_EN W_EN SAE WR_EN ctrl_buffers

* ------------------------------------------------------------------------------
* Switched supply
* ------------------------------------------------------------------------------

xinput VDDL VSS gated_clk switched_reset_n access A_3 A_2 A_1 A_0 D_15 D_14
+ D_13 D_12 D_11 D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 select_15
+ select_14 select_13 select_12 select_11 select_10 select_9 select_8
+ select_7 select_6 select_5 select_4 select_3 select_2 select_1 select_0
+ write_data_15 write_data_14 write_data_13 write_data_12 write_data_11
+ write_data_10 write_data_9 write_data_8 write_data_7 write_data_6
+ write_data_5 write_data_4 write_data_3 write_data_2 write_data_1
+ write_data_0 ctrl_input

xtimer VDDL VSS gated_clk switched_reset_n request WEN read_pulse
+ equalize_pulse row_pulse reference_pulse word_pulse sense_pulse stop_pulse
+ write_pulse pulse_timer

.ends moclatch_ctrl
