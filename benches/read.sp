* moclatch read bench: reads of 0 and 1 on the critical row, other cells all 0 or all 1

.include ../build/logic/pulse_timer.spice

.param vdd=1.2

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Shared blocks, enabled from the start
* ------------------------------------------------------------------------------
* The generators start from their operating point, so the bench spends no
* time on their wake-up, which the wake bench covers.

xvbl  vdd vbl ibw ibr vdd 0 vbl_gen
xvwl  vdd vbl vrd ibw vwl vdd 0 vwl_gen
xbias vdd ibr vrd vpc vbi vbp vdd 0 sense_bias
xfoot vdd vssa vdd 0 array_foot
xpor  rset vssa refset rst_n vdd 0 por

* ------------------------------------------------------------------------------
* Timing: one read of the kit-cell pulse timer
* ------------------------------------------------------------------------------
* The timer and its buffers are powered from vddl, which rises in the first
* 2 ns, so the operating point is solved with the kit flops unpowered. The
* first clock edge comes at 15 ns, after the wave of the start flops'
* power-up glitch has left the delay chain at ff and 105 C.

.param tstart=15n
vddl vddl 0 pwl(0 0 2n {vdd})

vclk clk_src 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd} {tstart+10n} {vdd} {tstart+10.1n} 0)
rclk clk_src clk 100
vreq req_src 0 {vdd}
rreq req_src req 100
vwen wen_src 0 {vdd}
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

* critical row and REF drivers; the row also carries one lumped row of cells
xrow vdd rw_en w_en vwl vssa WLRW15 WLW15 vdd 0 wl_driver
xref vdd ref_en 0 vwl vssa ref refw vdd 0 wl_driver
xrowload vdd vdd WLRW15 WLW15 vdd 0 array_load
xwrw WLRW15 0 cparasitic c=15f
xww  WLW15 0 cparasitic c=15f
xwref ref 0 cparasitic c=15f

* ------------------------------------------------------------------------------
* Four columns: 0 on zeros, 0 on ones, 1 on zeros, 1 on ones
* ------------------------------------------------------------------------------
xa bl_a blb_a WLRW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ WLW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_a csb_a qa vdd 0 sense_column
xwa 0 wr_en bl_a blb_a vbl vdd 0 write_driver
xcqa qa 0 cap_cmim w=4u l=4u
xb bl_b blb_b WLRW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ WLW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_b csb_b qb vdd 0 sense_column
xwb 0 wr_en bl_b blb_b vbl vdd 0 write_driver
xcqb qb 0 cap_cmim w=4u l=4u
xc bl_c blb_c WLRW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ WLW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_c csb_c qc vdd 0 sense_column
xwc 0 wr_en bl_c blb_c vbl vdd 0 write_driver
xcqc qc 0 cap_cmim w=4u l=4u
xd bl_d blb_d WLRW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ WLW15 VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_d csb_d qd vdd 0 sense_column
xwd 0 wr_en bl_d blb_d vbl vdd 0 write_driver
xcqd qd 0 cap_cmim w=4u l=4u

* cell states, and each output latch holding the other value
* High cell nodes start at the read level, not at VDD. A cell node held at
* VDD through the operating point lifts its bitline and, through the
* precharge switches, VPC, so the sense bias loop starts with VBP far below
* its settled level and takes about 150 ns to recover.
.param vcell={0.92*vdd}
.ic v(xa.xc15.dn)=0 v(xa.xc15.dnb)={vcell}
.ic v(xa.xc0.dn)=0 v(xa.xc0.dnb)={vcell}
.ic v(xa.xc1.dn)=0 v(xa.xc1.dnb)={vcell}
.ic v(xa.xc2.dn)=0 v(xa.xc2.dnb)={vcell}
.ic v(xa.xc3.dn)=0 v(xa.xc3.dnb)={vcell}
.ic v(xa.xc4.dn)=0 v(xa.xc4.dnb)={vcell}
.ic v(xa.xc5.dn)=0 v(xa.xc5.dnb)={vcell}
.ic v(xa.xc6.dn)=0 v(xa.xc6.dnb)={vcell}
.ic v(xa.xc7.dn)=0 v(xa.xc7.dnb)={vcell}
.ic v(xa.xc8.dn)=0 v(xa.xc8.dnb)={vcell}
.ic v(xa.xc9.dn)=0 v(xa.xc9.dnb)={vcell}
.ic v(xa.xc10.dn)=0 v(xa.xc10.dnb)={vcell}
.ic v(xa.xc11.dn)=0 v(xa.xc11.dnb)={vcell}
.ic v(xa.xc12.dn)=0 v(xa.xc12.dnb)={vcell}
.ic v(xa.xc13.dn)=0 v(xa.xc13.dnb)={vcell}
.ic v(xa.xc14.dn)=0 v(xa.xc14.dnb)={vcell}
.ic v(xa.xref.dnb)={vcell} v(xa.xref.dn)=0
.ic v(xa.xvsa.qi)={vdd} v(xa.xvsa.qib)=0
.ic v(xb.xc15.dn)=0 v(xb.xc15.dnb)={vcell}
.ic v(xb.xc0.dn)={vcell} v(xb.xc0.dnb)=0
.ic v(xb.xc1.dn)={vcell} v(xb.xc1.dnb)=0
.ic v(xb.xc2.dn)={vcell} v(xb.xc2.dnb)=0
.ic v(xb.xc3.dn)={vcell} v(xb.xc3.dnb)=0
.ic v(xb.xc4.dn)={vcell} v(xb.xc4.dnb)=0
.ic v(xb.xc5.dn)={vcell} v(xb.xc5.dnb)=0
.ic v(xb.xc6.dn)={vcell} v(xb.xc6.dnb)=0
.ic v(xb.xc7.dn)={vcell} v(xb.xc7.dnb)=0
.ic v(xb.xc8.dn)={vcell} v(xb.xc8.dnb)=0
.ic v(xb.xc9.dn)={vcell} v(xb.xc9.dnb)=0
.ic v(xb.xc10.dn)={vcell} v(xb.xc10.dnb)=0
.ic v(xb.xc11.dn)={vcell} v(xb.xc11.dnb)=0
.ic v(xb.xc12.dn)={vcell} v(xb.xc12.dnb)=0
.ic v(xb.xc13.dn)={vcell} v(xb.xc13.dnb)=0
.ic v(xb.xc14.dn)={vcell} v(xb.xc14.dnb)=0
.ic v(xb.xref.dnb)={vcell} v(xb.xref.dn)=0
.ic v(xb.xvsa.qi)={vdd} v(xb.xvsa.qib)=0
.ic v(xc.xc15.dn)={vcell} v(xc.xc15.dnb)=0
.ic v(xc.xc0.dn)=0 v(xc.xc0.dnb)={vcell}
.ic v(xc.xc1.dn)=0 v(xc.xc1.dnb)={vcell}
.ic v(xc.xc2.dn)=0 v(xc.xc2.dnb)={vcell}
.ic v(xc.xc3.dn)=0 v(xc.xc3.dnb)={vcell}
.ic v(xc.xc4.dn)=0 v(xc.xc4.dnb)={vcell}
.ic v(xc.xc5.dn)=0 v(xc.xc5.dnb)={vcell}
.ic v(xc.xc6.dn)=0 v(xc.xc6.dnb)={vcell}
.ic v(xc.xc7.dn)=0 v(xc.xc7.dnb)={vcell}
.ic v(xc.xc8.dn)=0 v(xc.xc8.dnb)={vcell}
.ic v(xc.xc9.dn)=0 v(xc.xc9.dnb)={vcell}
.ic v(xc.xc10.dn)=0 v(xc.xc10.dnb)={vcell}
.ic v(xc.xc11.dn)=0 v(xc.xc11.dnb)={vcell}
.ic v(xc.xc12.dn)=0 v(xc.xc12.dnb)={vcell}
.ic v(xc.xc13.dn)=0 v(xc.xc13.dnb)={vcell}
.ic v(xc.xc14.dn)=0 v(xc.xc14.dnb)={vcell}
.ic v(xc.xref.dnb)={vcell} v(xc.xref.dn)=0
.ic v(xc.xvsa.qi)=0 v(xc.xvsa.qib)={vdd}
.ic v(xd.xc15.dn)={vcell} v(xd.xc15.dnb)=0
.ic v(xd.xc0.dn)={vcell} v(xd.xc0.dnb)=0
.ic v(xd.xc1.dn)={vcell} v(xd.xc1.dnb)=0
.ic v(xd.xc2.dn)={vcell} v(xd.xc2.dnb)=0
.ic v(xd.xc3.dn)={vcell} v(xd.xc3.dnb)=0
.ic v(xd.xc4.dn)={vcell} v(xd.xc4.dnb)=0
.ic v(xd.xc5.dn)={vcell} v(xd.xc5.dnb)=0
.ic v(xd.xc6.dn)={vcell} v(xd.xc6.dnb)=0
.ic v(xd.xc7.dn)={vcell} v(xd.xc7.dnb)=0
.ic v(xd.xc8.dn)={vcell} v(xd.xc8.dnb)=0
.ic v(xd.xc9.dn)={vcell} v(xd.xc9.dnb)=0
.ic v(xd.xc10.dn)={vcell} v(xd.xc10.dnb)=0
.ic v(xd.xc11.dn)={vcell} v(xd.xc11.dnb)=0
.ic v(xd.xc12.dn)={vcell} v(xd.xc12.dnb)=0
.ic v(xd.xc13.dn)={vcell} v(xd.xc13.dnb)=0
.ic v(xd.xc14.dn)={vcell} v(xd.xc14.dnb)=0
.ic v(xd.xref.dnb)={vcell} v(xd.xref.dn)=0
.ic v(xd.xvsa.qi)=0 v(xd.xvsa.qib)={vdd}

.tran 20p {tstart+15n} 0 0.5n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran t_wl when v(WLRW15)='vdd/8' rise=1 td={tstart-1n}
.meas tran t_sae when v(sae)='vdd/2' rise=1 td={tstart-1n}
.meas tran t_a when v(qa)='vdd/2' fall=1 td={tstart-1n}
.meas tran cso_a find v(cs_a) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran csob_a find v(csb_a) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran q_a find v(qa) at={tstart+14.5n}
.meas tran t_b when v(qb)='vdd/2' fall=1 td={tstart-1n}
.meas tran cso_b find v(cs_b) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran csob_b find v(csb_b) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran q_b find v(qb) at={tstart+14.5n}
.meas tran t_c when v(qc)='vdd/2' rise=1 td={tstart-1n}
.meas tran cso_c find v(cs_c) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran csob_c find v(csb_c) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran q_c find v(qc) at={tstart+14.5n}
.meas tran t_d when v(qd)='vdd/2' rise=1 td={tstart-1n}
.meas tran cso_d find v(cs_d) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran csob_d find v(csb_d) when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran q_d find v(qd) at={tstart+14.5n}
* ngspice's max() takes a failed measure as 1, so the edges are also added
* with a zero weight, which makes the access time fail with any of them.
.meas tran access_ns param='max(max(t_a,t_b),max(t_c,t_d))*1e9-t_wl*1e9+0*(t_a+t_b+t_c+t_d)'
.meas tran read_errors param='(q_a>vdd/2)+(q_b>vdd/2)+(q_c<vdd/2)+(q_d<vdd/2)'
.meas tran sense0_mv param='min(csob_a-cso_a,csob_b-cso_b)*1e3'
.meas tran sense1_mv param='min(cso_c-csob_c,cso_d-csob_d)*1e3'
.meas tran sense_mv param='min(sense0_mv,sense1_mv)'

.end
