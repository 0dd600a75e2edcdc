* moclatch column pattern bench: checkerboard and inverse on all words of column 15

.include ../spice/macro.spice
.include ../spice/column.spice
.include ../spice/column_pattern.spice
.include ../spice/ctrl_cosim.spice
.include ../build/logic/pulse_timer.spice
.include ../build/logic/ctrl_buffers.spice
.include ../build/bench/column_pattern.inc

.param vdd=1.2

* supply ramp, 0.5 us
vdd vdd 0 pwl(0 0 0.5u {vdd})

xdut clk cen wen a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 column_pattern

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

* reltol relaxed to 1e-3 as in the macro bench. ngspice runs any deck with
* XSPICE devices at trtol 1 and ignores a plain trtol, and the delay cells of
* pulse_timer then hold the step near 25 ps for as long as a chain runs, at ss
* the whole write cycle. xtrtol=7 would halve the run time, but it delays
* the write chain by 2 to 5%, which at ss loses every second write, and with
* steps of 0.5 to 2 ns the run can stop with a time step too small as the
* power detector trips.
.option reltol=1e-3
.tran 20p {tstop} 0 2n

* reference cells must still hold RN high after the last read
.meas tran rn0 find v(xdut.xcore.xarray.xcol0.xref.dnb) at={tlast}
.meas tran rn1 find v(xdut.xcore.xarray.xcol1.xref.dnb) at={tlast}
.meas tran rn2 find v(xdut.xcore.xarray.xcol2.xref.dnb) at={tlast}
.meas tran rn3 find v(xdut.xcore.xarray.xcol3.xref.dnb) at={tlast}
.meas tran rn4 find v(xdut.xcore.xarray.xcol4.xref.dnb) at={tlast}
.meas tran rn5 find v(xdut.xcore.xarray.xcol5.xref.dnb) at={tlast}
.meas tran rn6 find v(xdut.xcore.xarray.xcol6.xref.dnb) at={tlast}
.meas tran rn7 find v(xdut.xcore.xarray.xcol7.xref.dnb) at={tlast}
.meas tran rn8 find v(xdut.xcore.xarray.xcol8.xref.dnb) at={tlast}
.meas tran rn9 find v(xdut.xcore.xarray.xcol9.xref.dnb) at={tlast}
.meas tran rn10 find v(xdut.xcore.xarray.xcol10.xref.dnb) at={tlast}
.meas tran rn11 find v(xdut.xcore.xarray.xcol11.xref.dnb) at={tlast}
.meas tran rn12 find v(xdut.xcore.xarray.xcol12.xref.dnb) at={tlast}
.meas tran rn13 find v(xdut.xcore.xarray.xcol13.xref.dnb) at={tlast}
.meas tran rn14 find v(xdut.xcore.xarray.xcol14.xref.dnb) at={tlast}
* The drawn column runs flat from its extraction, so its reference node is
* written as extracted.
.meas tran rn15 find v(xdut.xcore.xarray.xcol15.xsc.xref_dnb) at={tlast}
.meas tran reference_errors param='(rn0<vdd/2)+(rn1<vdd/2)+(rn2<vdd/2)+(rn3<vdd/2)+(rn4<vdd/2)+(rn5<vdd/2)+(rn6<vdd/2)+(rn7<vdd/2)+(rn8<vdd/2)+(rn9<vdd/2)+(rn10<vdd/2)+(rn11<vdd/2)+(rn12<vdd/2)+(rn13<vdd/2)+(rn14<vdd/2)+(rn15<vdd/2)'
.meas tran bit_errors param='read_errors+reference_errors'

* shared rails, peak to peak from the first access to the end of the last
.meas tran vwl_max max v(xdut.xcore.xperiphery.vwl) from={taccess} to={tlast}
.meas tran vwl_min min v(xdut.xcore.xperiphery.vwl) from={taccess} to={tlast}
.meas tran vwl_droop_mv param='(vwl_max-vwl_min)*1e3'
.meas tran vbl_max max v(xdut.xcore.vbl) from={taccess} to={tlast}
.meas tran vbl_min min v(xdut.xcore.vbl) from={taccess} to={tlast}
.meas tran vbl_rise_mv param='(vbl_max-vbl_min)*1e3'
.meas tran vssa_max max v(xdut.xcore.vssa) from={taccess} to={tlast}
.meas tran vssa_mv param='vssa_max*1e3'
.meas tran vbp_max max v(xdut.xcore.vbp) from={taccess} to={tlast}
.meas tran vbp_min min v(xdut.xcore.vbp) from={taccess} to={tlast}
.meas tran vbp_swing_mv param='(vbp_max-vbp_min)*1e3'
.meas tran vbi_max max v(xdut.xcore.vbi) from={taccess} to={tlast}
.meas tran vbi_min min v(xdut.xcore.vbi) from={taccess} to={tlast}
.meas tran vbi_swing_mv param='(vbi_max-vbi_min)*1e3'
.meas tran vwl_v find v(xdut.xcore.xperiphery.vwl) at={tlast}
.meas tran vbl_v find v(xdut.xcore.vbl) at={tlast}

.end
