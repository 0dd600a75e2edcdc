* moclatch retention bench: every cell through a long standby
* ==============================================================================
* retention.sp  cells held with CEN high until the standby rails settle
* ==============================================================================

.include ../spice/macro.spice
.include ../spice/column.spice
.include ../spice/ctrl.spice
.include ../build/logic/ctrl_wake.spice
.include ../build/logic/ctrl_input.spice
.include ../build/logic/pulse_timer.spice
.include ../build/logic/ctrl_buffers.spice
.include ../build/bench/retention.inc

.param vdd=1.2
.param vhigh={0.9*vdd}

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
* The run starts from an operating point with every cell at its active
* levels and the rails solved around them. Two clock edges with CEN high take
* the logic to standby, whatever state the operating point left it in, and
* the clock then stops low.

vdd vdd 0 {vdd}

vcen cen_src 0 {vdd}
xbcen cen cen_src vdd 0 sg13g2_buf_1
vwen wen_src 0 {vdd}
xbwen wen wen_src vdd 0 sg13g2_buf_1
vlow low_src 0 0
xba3 a3 low_src vdd 0 sg13g2_buf_1
xba2 a2 low_src vdd 0 sg13g2_buf_1
xba1 a1 low_src vdd 0 sg13g2_buf_1
xba0 a0 low_src vdd 0 sg13g2_buf_1
xbd0 d0 low_src vdd 0 sg13g2_buf_1
xbd1 d1 low_src vdd 0 sg13g2_buf_1
xbd2 d2 low_src vdd 0 sg13g2_buf_1
xbd3 d3 low_src vdd 0 sg13g2_buf_1
xbd4 d4 low_src vdd 0 sg13g2_buf_1
xbd5 d5 low_src vdd 0 sg13g2_buf_1
xbd6 d6 low_src vdd 0 sg13g2_buf_1
xbd7 d7 low_src vdd 0 sg13g2_buf_1
xbd8 d8 low_src vdd 0 sg13g2_buf_1
xbd9 d9 low_src vdd 0 sg13g2_buf_1
xbd10 d10 low_src vdd 0 sg13g2_buf_1
xbd11 d11 low_src vdd 0 sg13g2_buf_1
xbd12 d12 low_src vdd 0 sg13g2_buf_1
xbd13 d13 low_src vdd 0 sg13g2_buf_1
xbd14 d14 low_src vdd 0 sg13g2_buf_1
xbd15 d15 low_src vdd 0 sg13g2_buf_1
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
xbclk clk clk_src vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xlogic vdd 0 clk cen wen a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6
+ d5 d4 d3 d2 d1 d0 rst_n sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7
+ wd6 wd5 wd4 wd3 wd2 wd1 wd0 en rset rd_en eq rw_en ref_en w_en sae wr_en
+ moclatch_ctrl
xperiphery sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4
+ sel3 sel2 sel1 sel0 en rset rw_en ref_en w_en wlrw15 wlrw14 wlrw13 wlrw12
+ wlrw11 wlrw10 wlrw9 wlrw8 wlrw7 wlrw6 wlrw5 wlrw4 wlrw3 wlrw2 wlrw1 wlrw0
+ wlw15 wlw14 wlw13 wlw12 wlw11 wlw10 wlw9 wlw8 wlw7 wlw6 wlw5 wlw4 wlw3 wlw2
+ wlw1 wlw0 ref refset vssa vbi vbp vpc vbl rst_n vdd vdd vdd
+ vdd 0 0 periphery
xarray wlrw15 wlrw14 wlrw13 wlrw12 wlrw11 wlrw10 wlrw9 wlrw8 wlrw7 wlrw6 wlrw5
+ wlrw4 wlrw3 wlrw2 wlrw1 wlrw0 wlw15 wlw14 wlw13 wlw12 wlw11 wlw10 wlw9 wlw8
+ wlw7 wlw6 wlw5 wlw4 wlw3 wlw2 wlw1 wlw0 ref refset vssa wd15 wd14 wd13 wd12
+ wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 wr_en rd_en eq sae vbi vbp
+ vpc vbl q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0
+ array_full

* output pins
xbq0 q0_pin q0 vdd 0 sg13g2_inv_1
xbq1 q1_pin q1 vdd 0 sg13g2_inv_1
xbq2 q2_pin q2 vdd 0 sg13g2_inv_1
xbq3 q3_pin q3 vdd 0 sg13g2_inv_1
xbq4 q4_pin q4 vdd 0 sg13g2_inv_1
xbq5 q5_pin q5 vdd 0 sg13g2_inv_1
xbq6 q6_pin q6 vdd 0 sg13g2_inv_1
xbq7 q7_pin q7 vdd 0 sg13g2_inv_1
xbq8 q8_pin q8 vdd 0 sg13g2_inv_1
xbq9 q9_pin q9 vdd 0 sg13g2_inv_1
xbq10 q10_pin q10 vdd 0 sg13g2_inv_1
xbq11 q11_pin q11 vdd 0 sg13g2_inv_1
xbq12 q12_pin q12 vdd 0 sg13g2_inv_1
xbq13 q13_pin q13 vdd 0 sg13g2_inv_1
xbq14 q14_pin q14 vdd 0 sg13g2_inv_1
xbq15 q15_pin q15 vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* 50 us covers the fall of the bitlines and the rise of VSSA to their
* standby levels at the hot corners, where leakage moves them fastest.

.param tstop=50u
.tran 1n {tstop} 0 100n

.meas tran vssa_v      find v(vssa) at={tstop-1n}
.meas tran vpc_v       find v(vpc) at={tstop-1n}
.meas tran bl_v        find v(xarray.xcol15.bl) at={tstop-1n}
.meas tran bl_early    find v(xarray.xcol15.bl) at={tstop-10u}
.meas tran bl_drift_mv param='(bl_early-bl_v)*1e3'
.meas tran idd_avg     avg i(vdd) from={tstop-5u} to={tstop}
.meas tran idd_ua      param='-idd_avg*1e6'

.control
set num_threads=1
run

let t_start = 0
let t_end = 49.999u
let en_end = -10
meas tran en_end find v(en) at=$&t_end
if (en_end = -10) or (en_end > 0.1)
  echo "error: EN is not low at the end, so the macro is not in standby"
  quit 1
end
.endc

.include retention_check.inc

.control
quit 0
.endc

.end
