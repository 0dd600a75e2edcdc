rails  V_WL droop and V_BL rise over back-to-back accesses
* ==============================================================================
* rails.sp  V_WL droop and V_BL rise over back-to-back accesses
* ==============================================================================

.include ../spice/column.spice
.include ../build/logic/pulse_timer.spice

.param vdd=1.2
.param tstop=410n

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Shared blocks, enabled from the start
* ------------------------------------------------------------------------------

xvbl  vdd vbl ibw ibr vdd 0 vbl_gen
xvwl  vdd vbl vrd ibw vwl vdd 0 vwl_gen
xbias vdd ibr vrd vpc vbi vbp vdd 0 sense_bias
xfoot vdd vssa vdd 0 array_foot
xpor  rset vssa refset rst_n vdd 0 por

* ------------------------------------------------------------------------------
* Timing: 16 writes, then 4 reads, at 50 MHz
* ------------------------------------------------------------------------------
* The timer and its buffers are powered from vddl, which rises in the first
* 2 ns, so the operating point is solved with the kit flops unpowered.

vddl vddl 0 pwl(0 0 2n {vdd})

vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 100
vreq req_src 0 {vdd}
rreq req_src req 100
vwen wen_src 0 pwl(0 0 328n 0 328.1n {vdd})
rwen wen_src wen 100
vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_src rst 100
xtimer vddl 0 clk rst req wen read_pulse equalize_pulse row_pulse reference_pulse
+ word_pulse sense_pulse stop_pulse write_pulse pulse_timer

* output buffers as in the logic
xbrd rd_en read_pulse vddl 0 sg13g2_buf_4
xbeq eqs equalize_pulse vddl 0 sg13g2_buf_4
xbrw rw_en row_pulse vddl 0 sg13g2_buf_4
xbrf ref_en reference_pulse vddl 0 sg13g2_buf_4
xbsa sae sense_pulse vddl 0 sg13g2_buf_4
xbwr wr_en write_pulse vddl 0 sg13g2_buf_4
xbwe w_en word_pulse vddl 0 sg13g2_buf_4
xbst rset stop_pulse vddl 0 sg13g2_buf_1

* row 15 selected, the others held off
vsel sel_src 0 {vdd}
rsel sel_src select 100
xbsel sel15 select vddl 0 sg13g2_buf_1
rsel0 sel0 0 100
rsel1 sel1 0 100
rsel2 sel2 0 100
rsel3 sel3 0 100
rsel4 sel4 0 100
rsel5 sel5 0 100
rsel6 sel6 0 100
rsel7 sel7 0 100
rsel8 sel8 0 100
rsel9 sel9 0 100
rsel10 sel10 0 100
rsel11 sel11 0 100
rsel12 sel12 0 100
rsel13 sel13 0 100
rsel14 sel14 0 100

* checkerboard and its inverse in turn, each write flips every cell
vdeven even_src 0 pulse(0 {vdd} 8n 100p 100p 19.9n 40n)
rdeven even_src data_even 100
vdodd odd_src 0 pulse({vdd} 0 8n 100p 100p 19.9n 40n)
rdodd odd_src data_odd 100
xbwd0 wd0 data_even vddl 0 sg13g2_buf_1
xbwd1 wd1 data_odd vddl 0 sg13g2_buf_1
xbwd2 wd2 data_even vddl 0 sg13g2_buf_1
xbwd3 wd3 data_odd vddl 0 sg13g2_buf_1
xbwd4 wd4 data_even vddl 0 sg13g2_buf_1
xbwd5 wd5 data_odd vddl 0 sg13g2_buf_1
xbwd6 wd6 data_even vddl 0 sg13g2_buf_1
xbwd7 wd7 data_odd vddl 0 sg13g2_buf_1
xbwd8 wd8 data_even vddl 0 sg13g2_buf_1
xbwd9 wd9 data_odd vddl 0 sg13g2_buf_1
xbwd10 wd10 data_even vddl 0 sg13g2_buf_1
xbwd11 wd11 data_odd vddl 0 sg13g2_buf_1
xbwd12 wd12 data_even vddl 0 sg13g2_buf_1
xbwd13 wd13 data_odd vddl 0 sg13g2_buf_1
xbwd14 wd14 data_even vddl 0 sg13g2_buf_1
xbwd15 wd15 data_odd vddl 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Wordline drivers and their rows
* ------------------------------------------------------------------------------

xrow0 sel0 rw_en w_en vwl vssa wlrw0 wlw0 vdd 0 wl_driver
xrow1 sel1 rw_en w_en vwl vssa wlrw1 wlw1 vdd 0 wl_driver
xrow2 sel2 rw_en w_en vwl vssa wlrw2 wlw2 vdd 0 wl_driver
xrow3 sel3 rw_en w_en vwl vssa wlrw3 wlw3 vdd 0 wl_driver
xrow4 sel4 rw_en w_en vwl vssa wlrw4 wlw4 vdd 0 wl_driver
xrow5 sel5 rw_en w_en vwl vssa wlrw5 wlw5 vdd 0 wl_driver
xrow6 sel6 rw_en w_en vwl vssa wlrw6 wlw6 vdd 0 wl_driver
xrow7 sel7 rw_en w_en vwl vssa wlrw7 wlw7 vdd 0 wl_driver
xrow8 sel8 rw_en w_en vwl vssa wlrw8 wlw8 vdd 0 wl_driver
xrow9 sel9 rw_en w_en vwl vssa wlrw9 wlw9 vdd 0 wl_driver
xrow10 sel10 rw_en w_en vwl vssa wlrw10 wlw10 vdd 0 wl_driver
xrow11 sel11 rw_en w_en vwl vssa wlrw11 wlw11 vdd 0 wl_driver
xrow12 sel12 rw_en w_en vwl vssa wlrw12 wlw12 vdd 0 wl_driver
xrow13 sel13 rw_en w_en vwl vssa wlrw13 wlw13 vdd 0 wl_driver
xrow14 sel14 rw_en w_en vwl vssa wlrw14 wlw14 vdd 0 wl_driver
xrow15 sel15 rw_en w_en vwl vssa wlrw15 wlw15 vdd 0 wl_driver
xrowref vdd ref_en 0 vwl vssa ref refw vdd 0 wl_driver

xwrw0 wlrw0 0 cparasitic c=15f
xww0 wlw0 0 cparasitic c=15f
xwrw1 wlrw1 0 cparasitic c=15f
xww1 wlw1 0 cparasitic c=15f
xwrw2 wlrw2 0 cparasitic c=15f
xww2 wlw2 0 cparasitic c=15f
xwrw3 wlrw3 0 cparasitic c=15f
xww3 wlw3 0 cparasitic c=15f
xwrw4 wlrw4 0 cparasitic c=15f
xww4 wlw4 0 cparasitic c=15f
xwrw5 wlrw5 0 cparasitic c=15f
xww5 wlw5 0 cparasitic c=15f
xwrw6 wlrw6 0 cparasitic c=15f
xww6 wlw6 0 cparasitic c=15f
xwrw7 wlrw7 0 cparasitic c=15f
xww7 wlw7 0 cparasitic c=15f
xwrw8 wlrw8 0 cparasitic c=15f
xww8 wlw8 0 cparasitic c=15f
xwrw9 wlrw9 0 cparasitic c=15f
xww9 wlw9 0 cparasitic c=15f
xwrw10 wlrw10 0 cparasitic c=15f
xww10 wlw10 0 cparasitic c=15f
xwrw11 wlrw11 0 cparasitic c=15f
xww11 wlw11 0 cparasitic c=15f
xwrw12 wlrw12 0 cparasitic c=15f
xww12 wlw12 0 cparasitic c=15f
xwrw13 wlrw13 0 cparasitic c=15f
xww13 wlw13 0 cparasitic c=15f
xwrw14 wlrw14 0 cparasitic c=15f
xww14 wlw14 0 cparasitic c=15f
xwrw15 wlrw15 0 cparasitic c=15f
xww15 wlw15 0 cparasitic c=15f
xwref ref 0 cparasitic c=15f

* other cells of rows 0 to 14, on bitlines held near VDD
xrowload0 vdd vdd wlrw0 wlw0 vdd 0 array_load
xrowload1 vdd vdd wlrw1 wlw1 vdd 0 array_load
xrowload2 vdd vdd wlrw2 wlw2 vdd 0 array_load
xrowload3 vdd vdd wlrw3 wlw3 vdd 0 array_load
xrowload4 vdd vdd wlrw4 wlw4 vdd 0 array_load
xrowload5 vdd vdd wlrw5 wlw5 vdd 0 array_load
xrowload6 vdd vdd wlrw6 wlw6 vdd 0 array_load
xrowload7 vdd vdd wlrw7 wlw7 vdd 0 array_load
xrowload8 vdd vdd wlrw8 wlw8 vdd 0 array_load
xrowload9 vdd vdd wlrw9 wlw9 vdd 0 array_load
xrowload10 vdd vdd wlrw10 wlw10 vdd 0 array_load
xrowload11 vdd vdd wlrw11 wlw11 vdd 0 array_load
xrowload12 vdd vdd wlrw12 wlw12 vdd 0 array_load
xrowload13 vdd vdd wlrw13 wlw13 vdd 0 array_load
xrowload14 vdd vdd wlrw14 wlw14 vdd 0 array_load

* ------------------------------------------------------------------------------
* Sixteen columns: the row 15 cell, fifteen lumped cells and the periphery
* ------------------------------------------------------------------------------

xcol0 wlrw15 wlw15 vssa ref refset wd0 wr_en rd_en eqs sae vbi vbp vpc vbl q0 vdd 0 slice
xcq0 q0 0 cap_cmim w=4u l=4u
xcol1 wlrw15 wlw15 vssa ref refset wd1 wr_en rd_en eqs sae vbi vbp vpc vbl q1 vdd 0 slice
xcq1 q1 0 cap_cmim w=4u l=4u
xcol2 wlrw15 wlw15 vssa ref refset wd2 wr_en rd_en eqs sae vbi vbp vpc vbl q2 vdd 0 slice
xcq2 q2 0 cap_cmim w=4u l=4u
xcol3 wlrw15 wlw15 vssa ref refset wd3 wr_en rd_en eqs sae vbi vbp vpc vbl q3 vdd 0 slice
xcq3 q3 0 cap_cmim w=4u l=4u
xcol4 wlrw15 wlw15 vssa ref refset wd4 wr_en rd_en eqs sae vbi vbp vpc vbl q4 vdd 0 slice
xcq4 q4 0 cap_cmim w=4u l=4u
xcol5 wlrw15 wlw15 vssa ref refset wd5 wr_en rd_en eqs sae vbi vbp vpc vbl q5 vdd 0 slice
xcq5 q5 0 cap_cmim w=4u l=4u
xcol6 wlrw15 wlw15 vssa ref refset wd6 wr_en rd_en eqs sae vbi vbp vpc vbl q6 vdd 0 slice
xcq6 q6 0 cap_cmim w=4u l=4u
xcol7 wlrw15 wlw15 vssa ref refset wd7 wr_en rd_en eqs sae vbi vbp vpc vbl q7 vdd 0 slice
xcq7 q7 0 cap_cmim w=4u l=4u
xcol8 wlrw15 wlw15 vssa ref refset wd8 wr_en rd_en eqs sae vbi vbp vpc vbl q8 vdd 0 slice
xcq8 q8 0 cap_cmim w=4u l=4u
xcol9 wlrw15 wlw15 vssa ref refset wd9 wr_en rd_en eqs sae vbi vbp vpc vbl q9 vdd 0 slice
xcq9 q9 0 cap_cmim w=4u l=4u
xcol10 wlrw15 wlw15 vssa ref refset wd10 wr_en rd_en eqs sae vbi vbp vpc vbl q10 vdd 0 slice
xcq10 q10 0 cap_cmim w=4u l=4u
xcol11 wlrw15 wlw15 vssa ref refset wd11 wr_en rd_en eqs sae vbi vbp vpc vbl q11 vdd 0 slice
xcq11 q11 0 cap_cmim w=4u l=4u
xcol12 wlrw15 wlw15 vssa ref refset wd12 wr_en rd_en eqs sae vbi vbp vpc vbl q12 vdd 0 slice
xcq12 q12 0 cap_cmim w=4u l=4u
xcol13 wlrw15 wlw15 vssa ref refset wd13 wr_en rd_en eqs sae vbi vbp vpc vbl q13 vdd 0 slice
xcq13 q13 0 cap_cmim w=4u l=4u
xcol14 wlrw15 wlw15 vssa ref refset wd14 wr_en rd_en eqs sae vbi vbp vpc vbl q14 vdd 0 slice
xcq14 q14 0 cap_cmim w=4u l=4u
xcol15 wlrw15 wlw15 vssa ref refset wd15 wr_en rd_en eqs sae vbi vbp vpc vbl q15 vdd 0 slice
xcq15 q15 0 cap_cmim w=4u l=4u

.ic v(xcol0.xc.dn)=0 v(xcol0.xc.dnb)={vdd}
.ic v(xcol0.xref.dnb)={vdd} v(xcol0.xref.dn)=0
.ic v(xcol1.xc.dn)={vdd} v(xcol1.xc.dnb)=0
.ic v(xcol1.xref.dnb)={vdd} v(xcol1.xref.dn)=0
.ic v(xcol2.xc.dn)=0 v(xcol2.xc.dnb)={vdd}
.ic v(xcol2.xref.dnb)={vdd} v(xcol2.xref.dn)=0
.ic v(xcol3.xc.dn)={vdd} v(xcol3.xc.dnb)=0
.ic v(xcol3.xref.dnb)={vdd} v(xcol3.xref.dn)=0
.ic v(xcol4.xc.dn)=0 v(xcol4.xc.dnb)={vdd}
.ic v(xcol4.xref.dnb)={vdd} v(xcol4.xref.dn)=0
.ic v(xcol5.xc.dn)={vdd} v(xcol5.xc.dnb)=0
.ic v(xcol5.xref.dnb)={vdd} v(xcol5.xref.dn)=0
.ic v(xcol6.xc.dn)=0 v(xcol6.xc.dnb)={vdd}
.ic v(xcol6.xref.dnb)={vdd} v(xcol6.xref.dn)=0
.ic v(xcol7.xc.dn)={vdd} v(xcol7.xc.dnb)=0
.ic v(xcol7.xref.dnb)={vdd} v(xcol7.xref.dn)=0
.ic v(xcol8.xc.dn)=0 v(xcol8.xc.dnb)={vdd}
.ic v(xcol8.xref.dnb)={vdd} v(xcol8.xref.dn)=0
.ic v(xcol9.xc.dn)={vdd} v(xcol9.xc.dnb)=0
.ic v(xcol9.xref.dnb)={vdd} v(xcol9.xref.dn)=0
.ic v(xcol10.xc.dn)=0 v(xcol10.xc.dnb)={vdd}
.ic v(xcol10.xref.dnb)={vdd} v(xcol10.xref.dn)=0
.ic v(xcol11.xc.dn)={vdd} v(xcol11.xc.dnb)=0
.ic v(xcol11.xref.dnb)={vdd} v(xcol11.xref.dn)=0
.ic v(xcol12.xc.dn)=0 v(xcol12.xc.dnb)={vdd}
.ic v(xcol12.xref.dnb)={vdd} v(xcol12.xref.dn)=0
.ic v(xcol13.xc.dn)={vdd} v(xcol13.xc.dnb)=0
.ic v(xcol13.xref.dnb)={vdd} v(xcol13.xref.dn)=0
.ic v(xcol14.xc.dn)=0 v(xcol14.xc.dnb)={vdd}
.ic v(xcol14.xref.dnb)={vdd} v(xcol14.xref.dn)=0
.ic v(xcol15.xc.dn)={vdd} v(xcol15.xc.dnb)=0
.ic v(xcol15.xref.dnb)={vdd} v(xcol15.xref.dn)=0

.tran 20p {tstop} 0 1n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Both rails are judged against their level just before the first access.

.meas tran vwl_start find v(vwl) at=9n
.meas tran vwl_low min v(vwl) from=9n to={tstop}
.meas tran vwl_end find v(vwl) at=389n
.meas tran vbl_start find v(vbl) at=9n
.meas tran vbl_high max v(vbl) from=9n to=330n
.meas tran vwl_droop_mv param='(vwl_start-vwl_low)*1e3'
.meas tran vwl_residual_mv param='(vwl_start-vwl_end)*1e3'
.meas tran vbl_rise_mv param='(vbl_high-vbl_start)*1e3'
.meas tran vwl_v param='vwl_start'
.meas tran vbl_v param='vbl_start'

.end
