* moclatch macro bench: checkerboard and inverse on the critical row and column

.include ../spice/macro.spice
.include ../spice/column.spice
.include ../spice/ctrl_cosim.spice
.include ../build/logic/pulse_timer.spice
.include ../build/logic/ctrl_buffers.spice
.include ../build/bench/macro_pattern.inc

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

.tran 20p {tstop} 0 2n

* reference cells must still hold RN high at the end
.meas tran rn0 find v(xdut.xcore.xcol0.xref.dnb) at={tstop-1n}
.meas tran rn1 find v(xdut.xcore.xcol1.xref.dnb) at={tstop-1n}
.meas tran rn2 find v(xdut.xcore.xcol2.xref.dnb) at={tstop-1n}
.meas tran rn3 find v(xdut.xcore.xcol3.xref.dnb) at={tstop-1n}
.meas tran rn4 find v(xdut.xcore.xcol4.xref.dnb) at={tstop-1n}
.meas tran rn5 find v(xdut.xcore.xcol5.xref.dnb) at={tstop-1n}
.meas tran rn6 find v(xdut.xcore.xcol6.xref.dnb) at={tstop-1n}
.meas tran rn7 find v(xdut.xcore.xcol7.xref.dnb) at={tstop-1n}
.meas tran rn8 find v(xdut.xcore.xcol8.xref.dnb) at={tstop-1n}
.meas tran rn9 find v(xdut.xcore.xcol9.xref.dnb) at={tstop-1n}
.meas tran rn10 find v(xdut.xcore.xcol10.xref.dnb) at={tstop-1n}
.meas tran rn11 find v(xdut.xcore.xcol11.xref.dnb) at={tstop-1n}
.meas tran rn12 find v(xdut.xcore.xcol12.xref.dnb) at={tstop-1n}
.meas tran rn13 find v(xdut.xcore.xcol13.xref.dnb) at={tstop-1n}
.meas tran rn14 find v(xdut.xcore.xcol14.xref.dnb) at={tstop-1n}
.meas tran rn15 find v(xdut.xcore.xcol15.xref.dnb) at={tstop-1n}
.meas tran reference_errors param='(rn0<vdd/2)+(rn1<vdd/2)+(rn2<vdd/2)+(rn3<vdd/2)+(rn4<vdd/2)+(rn5<vdd/2)+(rn6<vdd/2)+(rn7<vdd/2)+(rn8<vdd/2)+(rn9<vdd/2)+(rn10<vdd/2)+(rn11<vdd/2)+(rn12<vdd/2)+(rn13<vdd/2)+(rn14<vdd/2)+(rn15<vdd/2)'
.meas tran bit_errors param='read_errors_pattern+reference_errors'

* rails, for the record
.meas tran vwl_v find v(xdut.xcore.vwl) at={tstop-1n}
.meas tran vbl_v find v(xdut.xcore.vbl) at={tstop-1n}
.meas tran vrd_v find v(xdut.xcore.vrd) at={tstop-1n}

.end
