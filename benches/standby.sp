* moclatch standby bench: supply current with CEN high and CLK running
* ==============================================================================
* standby.sp  standby current of the whole macro
* ==============================================================================

.include ../spice/macro.spice
.include ../spice/column.spice
.include ../spice/ctrl.spice
.include ../build/logic/ctrl_wake.spice
.include ../build/logic/ctrl_input.spice
.include ../build/logic/pulse_timer.spice
.include ../build/logic/ctrl_buffers.spice

.param vdd=1.32

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Every cell is counted once: the array is all 256 cells, not the critical
* row and column with loads. standby_shares.sp is the same bench with a
* zero-volt source in each block group's supply, which runs three times as long.

vdd vdd 0 pwl(0 0 0.2u {vdd})

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* Standby from the start: CEN follows the supply. The 50 MHz clock runs
* from 0.4 us and every other input is held low.

vcen cen_src 0 pwl(0 0 0.2u {vdd})
rcen cen_src cen 100
vclk clk_src 0 pulse(0 {vdd} 0.4u 100p 100p 9.9n 20n)
rclk clk_src clk 100
rwen wen 0 100
ra3 a3 0 100
ra2 a2 0 100
ra1 a1 0 100
ra0 a0 0 100
rd0 d0 0 100
rd1 d1 0 100
rd2 d2 0 100
rd3 d3 0 100
rd4 d4 0 100
rd5 d5 0 100
rd6 d6 0 100
rd7 d7 0 100
rd8 d8 0 100
rd9 d9 0 100
rd10 d10 0 100
rd11 d11 0 100
rd12 d12 0 100
rd13 d13 0 100
rd14 d14 0 100
rd15 d15 0 100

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

* output pins: 25 fF each
xcq0 q0 0 cap_cmim w=4u l=4u
xcq1 q1 0 cap_cmim w=4u l=4u
xcq2 q2 0 cap_cmim w=4u l=4u
xcq3 q3 0 cap_cmim w=4u l=4u
xcq4 q4 0 cap_cmim w=4u l=4u
xcq5 q5 0 cap_cmim w=4u l=4u
xcq6 q6 0 cap_cmim w=4u l=4u
xcq7 q7 0 cap_cmim w=4u l=4u
xcq8 q8 0 cap_cmim w=4u l=4u
xcq9 q9 0 cap_cmim w=4u l=4u
xcq10 q10 0 cap_cmim w=4u l=4u
xcq11 q11 0 cap_cmim w=4u l=4u
xcq12 q12 0 cap_cmim w=4u l=4u
xcq13 q13 0 cap_cmim w=4u l=4u
xcq14 q14 0 cap_cmim w=4u l=4u
xcq15 q15 0 cap_cmim w=4u l=4u

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* The current is averaged over the last ten clock cycles. The same average
* ten cycles earlier gives the drift, which shows whether the standby state
* had settled.

.param tstop=1.6u
* reltol 2e-4 for this bench alone. With the PMOS-strong cell the run at ff,
* 105 C stopped with timestep too small at 177 ns on the supply ramp at 1e-4,
* and a lower maximum order did not help.
.options reltol=2e-4
.tran 20p {tstop} 0 5n

.meas tran idd_avg   avg i(vdd) from={tstop-0.2u} to={tstop}
.meas tran idd_early avg i(vdd) from={tstop-0.4u} to={tstop-0.2u}
.meas tran idd_ua   param='-idd_avg*1e6'
.meas tran drift_pct param='abs(idd_early-idd_avg)/abs(idd_avg)*100'


.meas tran vssa_v   find v(vssa)   at={tstop}
.meas tran refset_v find v(refset) at={tstop}
.meas tran vpc_v    find v(vpc)    at={tstop}
.meas tran bl_v     find v(xarray.xcol15.bl) at={tstop}

* ------------------------------------------------------------------------------
* Retention
* ------------------------------------------------------------------------------
* Every cell, the reference row too, must keep the state it held at 0.6 us
* and still split its nodes by at least half of its own supply at the end.

.control
set num_threads=1
run
let t_start = 0.6u
let t_end = 1.6u
.endc

.include retention_check.inc

.control
quit 0
.endc

.end
