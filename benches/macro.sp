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

* Relax reltol to the ngspice default for this bench only, which halves its
* time points. At tt the two settings gave the same bit errors, rail figures
* and charges within 0.5% (16,668 against 7,743 points).
* ngspice also holds trtol at 1 here, because the deck has XSPICE devices,
* and the delay chains of pulse_timer set the step in every access cycle.
* xtrtol=7 cut the run by 40% at tt and ss with the same bit errors and rails,
* but a run at ss with a 0.5 ns tmax stopped with a time step too small as
* the power detector tripped, so it is not used.
.option reltol=1e-3
.tran 20p {tstop} 0 2n

* reference cells must still hold RN high at the end
.meas tran rn0 find v(xdut.xcore.xarray.xcol0.xref.dnb) at={tstop-1n}
.meas tran rn1 find v(xdut.xcore.xarray.xcol1.xref.dnb) at={tstop-1n}
.meas tran rn2 find v(xdut.xcore.xarray.xcol2.xref.dnb) at={tstop-1n}
.meas tran rn3 find v(xdut.xcore.xarray.xcol3.xref.dnb) at={tstop-1n}
.meas tran rn4 find v(xdut.xcore.xarray.xcol4.xref.dnb) at={tstop-1n}
.meas tran rn5 find v(xdut.xcore.xarray.xcol5.xref.dnb) at={tstop-1n}
.meas tran rn6 find v(xdut.xcore.xarray.xcol6.xref.dnb) at={tstop-1n}
.meas tran rn7 find v(xdut.xcore.xarray.xcol7.xref.dnb) at={tstop-1n}
.meas tran rn8 find v(xdut.xcore.xarray.xcol8.xref.dnb) at={tstop-1n}
.meas tran rn9 find v(xdut.xcore.xarray.xcol9.xref.dnb) at={tstop-1n}
.meas tran rn10 find v(xdut.xcore.xarray.xcol10.xref.dnb) at={tstop-1n}
.meas tran rn11 find v(xdut.xcore.xarray.xcol11.xref.dnb) at={tstop-1n}
.meas tran rn12 find v(xdut.xcore.xarray.xcol12.xref.dnb) at={tstop-1n}
.meas tran rn13 find v(xdut.xcore.xarray.xcol13.xref.dnb) at={tstop-1n}
.meas tran rn14 find v(xdut.xcore.xarray.xcol14.xref.dnb) at={tstop-1n}
* Column 15 holds the drawn sense column, which runs flat from its extraction
* with its inner nodes joined by underscores. signoff renames probes only on
* instances at the top of the deck, so this one is written as extracted.
.meas tran rn15 find v(xdut.xcore.xarray.xcol15.xsc.xref_dnb) at={tstop-1n}
.meas tran reference_errors param='(rn0<vdd/2)+(rn1<vdd/2)+(rn2<vdd/2)+(rn3<vdd/2)+(rn4<vdd/2)+(rn5<vdd/2)+(rn6<vdd/2)+(rn7<vdd/2)+(rn8<vdd/2)+(rn9<vdd/2)+(rn10<vdd/2)+(rn11<vdd/2)+(rn12<vdd/2)+(rn13<vdd/2)+(rn14<vdd/2)+(rn15<vdd/2)'
.meas tran bit_errors param='read_errors_pattern+reference_errors'

* rails over the first run of accesses
* Both are peak to peak from the first access to the last one before the
* second standby, so a rail still settling from its wake counts too.
.meas tran vwl_max max v(xdut.xcore.xperiphery.vwl) from={taccess} to={tstandby}
.meas tran vwl_min min v(xdut.xcore.xperiphery.vwl) from={taccess} to={tstandby}
.meas tran vwl_droop_mv param='(vwl_max-vwl_min)*1e3'
.meas tran vbl_max max v(xdut.xcore.vbl) from={taccess} to={tstandby}
.meas tran vbl_min min v(xdut.xcore.vbl) from={taccess} to={tstandby}
.meas tran vbl_rise_mv param='(vbl_max-vbl_min)*1e3'
.meas tran vwl_v find v(xdut.xcore.xperiphery.vwl) at={tstop-1n}
.meas tran vbl_v find v(xdut.xcore.vbl) at={tstop-1n}
.meas tran vrd_v find v(xdut.xcore.xperiphery.vrd) at={tstop-1n}

* supply charge of the second write and the second read cycle, and the static
* current in the quiet tail of that read cycle, after the pulse timer is done
.meas tran write_q integ i(vdd) from={twrite} to={twrite+20n}
.meas tran write_pc param='-write_q*1e12'
.meas tran read_q integ i(vdd) from={tread} to={tread+20n}
.meas tran read_pc param='-read_q*1e12'
.meas tran idle_i avg i(vdd) from={tread+15n} to={tread+19.5n}
.meas tran idle_ma param='-idle_i*1e3'

.end
