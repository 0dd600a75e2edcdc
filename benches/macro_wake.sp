* moclatch wake case: the start flops forced to 1 through a wake after a long standby
* ==============================================================================
* macro_wake.sp  isolation and reset of the switched logic supply
* ==============================================================================

.include ../spice/macro.spice
.include ../spice/column.spice
.include ../spice/ctrl_cosim.spice
.include ../build/logic/pulse_timer.spice
.include ../build/logic/ctrl_buffers.spice
.include ../build/bench/macro_wake.inc

.param vdd=1.2

* supply ramp, 0.5 us
vdd vdd 0 pwl(0 0 0.5u {vdd})

xdut clk cen wen a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 macro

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
* Forced start flops
* ------------------------------------------------------------------------------
* Both start flops of pulse_timer are tied to the switched supply from late in
* the standby until 6 ns after the wake edge, so they wake as 1 and hold it
* through the supply ramp, longer than the reset would let a real flop. Both
* chains then run inside the wake cycle, behind the clamps.

vforce force 0 pwl(0 0 {twake-200n} 0 {twake-199.9n} 1 {twake+6n} 1 {twake+6.1n} 0)
sread  xdut.xlogic.vddl xdut.xlogic.xtimer.read_tap_0  force 0 force_switch
swrite xdut.xlogic.vddl xdut.xlogic.xtimer.write_tap_0 force 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Same settings as the macro bench
.option reltol=1e-3
.tran 20p {tstop} 0 2n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* cell_flips and q_changes come from the pattern file, which compares every
* cell in transistors and every Q just before the wake edge and just before
* the first access edge. fired_v shows that the forced chains did run on the
* switched side; held_v is the highest level any clamped net reached.

.meas tran vddl_wake_v find v(xdut.xlogic.vddl) at={twake-1n}
.meas tran vbl_wake_v  find v(xdut.xcore.vbl)   at={twake-1n}
.meas tran fired_write max v(xdut.xlogic.write_pulse) from={twake} to={twake+19n}
.meas tran fired_sense max v(xdut.xlogic.sense_pulse) from={twake} to={twake+19n}
.meas tran fired_v param='min(fired_write,fired_sense)'
.meas tran held_wr  max v(xdut.wr_en)  from={twake} to={twake+19n}
.meas tran held_rw  max v(xdut.rw_en)  from={twake} to={twake+19n}
.meas tran held_w   max v(xdut.w_en)   from={twake} to={twake+19n}
.meas tran held_ref max v(xdut.ref_en) from={twake} to={twake+19n}
.meas tran held_rd  max v(xdut.rd_en)  from={twake} to={twake+19n}
.meas tran held_eq  max v(xdut.eq)     from={twake} to={twake+19n}
.meas tran held_sae max v(xdut.sae)    from={twake} to={twake+19n}
.meas tran held_sel max v(xdut.sel_15) from={twake} to={twake+19n}
.meas tran held_v param='max(max(max(held_wr,held_rw),max(held_w,held_ref)),max(max(held_rd,held_eq),max(held_sae,held_sel)))'
.meas tran read_errors param='read_errors_pattern'

.end
