* ==============================================================================
* ctrl_cosim.spice  logic with ctrl_core co-simulated in Icarus
* ==============================================================================
* The deck must include build/logic/pulse_timer.spice and ctrl_buffers.spice
* and define the parameter vdd, which sets the bridge levels. ctrl_core holds
* both supplies' registers; its switched ones are held in reset while the
* header is off, as the kit cells are.

.subckt moclatch_ctrl_cosim VDD VSS CLK CEN WEN A_3 A_2 A_1 A_0 D_15 D_14 D_13
+ D_12 D_11 D_10 D_9 D_8 D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 RST_N SEL_15 SEL_14
+ SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5 SEL_4 SEL_3 SEL_2
+ SEL_1 SEL_0 WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8 WD_7 WD_6 WD_5
+ WD_4 WD_3 WD_2 WD_1 WD_0 EN RSET RD_EN EQ RW_EN REF_EN W_EN SAE WR_EN

* ------------------------------------------------------------------------------
* Synchronous part
* ------------------------------------------------------------------------------
* ctrl_core holds the kit clock gate, so gated_clk leaves Icarus with the
* registers. The start flops of pulse_timer sample request through one kit
* gate, which keeps their hold time although both edges leave together.

asample [ CLK RST_N CEN A_3 A_2 A_1 A_0 D_15 D_14 D_13 D_12 D_11 D_10 D_9 D_8
+ D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 ] [ clk_d rst_n_d cen_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d
+ d1_d d0_d ] to_logic
acore [ clk_d rst_n_d cen_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d
+ d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ] [ gated_clk_d
+ request_d enable_d wake_cycle_d access_d switched_reset_n_d sleep_d
+ select15_d select14_d select13_d select12_d select11_d select10_d select9_d
+ select8_d select7_d select6_d select5_d select4_d select3_d select2_d
+ select1_d select0_d data15_d data14_d data13_d data12_d data11_d data10_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d
+ data0_d ] core
adrive [ gated_clk_d request_d enable_d wake_cycle_d access_d
+ switched_reset_n_d select15_d select14_d select13_d select12_d
+ select11_d select10_d select9_d select8_d select7_d select6_d select5_d
+ select4_d select3_d select2_d select1_d select0_d data15_d data14_d
+ data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d
+ data4_d data3_d data2_d data1_d data0_d ] [ gated_clk request enable
+ wake_cycle access switched_reset_n select_15 select_14 select_13
+ select_12 select_11 select_10 select_9 select_8 select_7 select_6 select_5
+ select_4 select_3 select_2 select_1 select_0 write_data_15 write_data_14
+ write_data_13 write_data_12 write_data_11 write_data_10 write_data_9
+ write_data_8 write_data_7 write_data_6 write_data_5 write_data_4
+ write_data_3 write_data_2 write_data_1 write_data_0 ] to_cells

* The registers answer 50 ps after their input event, as a kit flop would.
* With a 1 ps delay, d_cosim cut back an analog step that Icarus had already
* passed, and the time reversal errors voided the run at ff and 1.08 V.
.model to_logic adc_bridge  in_low={vdd/2}  in_high={vdd/2}
+                            rise_delay=2p    fall_delay=2p
.model core     d_cosim      simulation="ivlng"  delay=50p
+                            sim_args=["$ROOT/build/logic/ctrl_core.vvp"]
.model to_cells dac_bridge   out_low=0  out_high={vdd}  out_undef={vdd/2}
+                            t_rise=40p  t_fall=40p  input_load=1f

* ------------------------------------------------------------------------------
* Kit cells
* ------------------------------------------------------------------------------

* The header takes its gate from the kit inverter of ctrl_wake, not from the
* bridge, so the switched supply rises at its own pace; sleep_d is unused.
xswitch_driver sleep enable VDD VSS sg13g2_inv_1
xswitch sleep VDDL VDD logic_switch
xtimer VDDL VSS gated_clk switched_reset_n request WEN read_pulse
+ equalize_pulse row_pulse reference_pulse word_pulse sense_pulse stop_pulse
+ write_pulse pulse_timer
xbuffers VDD VSS select_15 select_14 select_13 select_12 select_11 select_10
+ select_9 select_8 select_7 select_6 select_5 select_4 select_3 select_2
+ select_1 select_0 write_data_15 write_data_14 write_data_13 write_data_12
+ write_data_11 write_data_10 write_data_9 write_data_8 write_data_7
+ write_data_6 write_data_5 write_data_4 write_data_3 write_data_2
+ write_data_1 write_data_0 enable wake_cycle access read_pulse equalize_pulse
+ row_pulse reference_pulse word_pulse sense_pulse stop_pulse write_pulse
+ SEL_15 SEL_14 SEL_13 SEL_12 SEL_11 SEL_10 SEL_9 SEL_8 SEL_7 SEL_6 SEL_5
+ SEL_4 SEL_3 SEL_2 SEL_1 SEL_0 WD_15 WD_14 WD_13 WD_12 WD_11 WD_10 WD_9 WD_8
+ WD_7 WD_6 WD_5 WD_4 WD_3 WD_2 WD_1 WD_0 EN RSET RD_EN EQ RW_EN REF_EN W_EN
+ SAE WR_EN ctrl_buffers

.ends moclatch_ctrl_cosim
