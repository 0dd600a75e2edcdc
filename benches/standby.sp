* moclatch standby bench: supply current with CEN high and CLK running

.include ../spice/macro.spice
.include ../spice/column.spice
.include ../build/logic/moclatch_ctrl.spice

.param vdd=1.32

* supply ramp, then standby from the start: CEN follows the supply
vdd vdd 0 pwl(0 0 0.2u {vdd})
vcen cen_src 0 pwl(0 0 0.2u {vdd})
rcen cen_src cen 100

* 50 MHz clock from 0.4 us; every other input held low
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

xdut clk cen wen a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 macro_cells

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

.tran 20p 1.2u 0 5n

* average over the last ten clock cycles, in uA
.meas tran idd_avg avg i(vdd) from=1.0u to=1.2u
.meas tran idd_ua param='-idd_avg*1e6'
.meas tran vssa_v find v(xdut.xcore.vssa) at=1.2u
.meas tran refset_v find v(xdut.xcore.refset) at=1.2u

.end
