* moclatch column bench: data-dependent writes of the critical row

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
* Timing: one write of the kit-cell pulse timer
* ------------------------------------------------------------------------------
* The timer and its buffers are powered from vddl, which rises in the first
* 2 ns, so the operating point is solved with the kit flops unpowered. The
* start flops glitch while vddl rises, and at ff and 105 C that wave was still
* in the write chain at 5 ns, where its last tap held the start flop cleared
* and the first clock edge was lost. The first edge is therefore at tstart,
* after the chains have drained.

.param tstart=15n
vddl vddl 0 pwl(0 0 2n {vdd})

vclk clk_src 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd} {tstart+10n} {vdd} {tstart+10.1n} 0)
rclk clk_src clk 100
vreq req_src 0 {vdd}
rreq req_src req 100
vwen wen_src 0 0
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
* Four columns
* ------------------------------------------------------------------------------
* 0 into a column of zeros
vwda wda 0 0
xa bl_a blb_a WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ WLW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_a csb_a qa vdd 0 sense_column
xwa wda wr_en bl_a blb_a vbl vdd 0 write_driver
xcqa qa 0 cap_cmim w=4u l=4u

* 0 into a column of ones
vwdb wdb 0 0
xb bl_b blb_b WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ WLW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_b csb_b qb vdd 0 sense_column
xwb wdb wr_en bl_b blb_b vbl vdd 0 write_driver
xcqb qb 0 cap_cmim w=4u l=4u

* a lone 1 among zeros
vwdc wdc 0 {vdd}
xc bl_c blb_c WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ WLW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_c csb_c qc vdd 0 sense_column
xwc wdc wr_en bl_c blb_c vbl vdd 0 write_driver
xcqc qc 0 cap_cmim w=4u l=4u

* 1 over 1
vwdd wdd 0 {vdd}
xd bl_d blb_d WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ WLW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref refset rd_en wr_en eqs sae vbi vbp vpc cs_d csb_d qd vdd 0 sense_column
xwd wdd wr_en bl_d blb_d vbl vdd 0 write_driver
xcqd qd 0 cap_cmim w=4u l=4u

* cell states
.ic v(xa.xc0.dn)=0 v(xa.xc0.dnb)={vdd}
.ic v(xa.xc1.dn)=0 v(xa.xc1.dnb)={vdd}
.ic v(xa.xc2.dn)=0 v(xa.xc2.dnb)={vdd}
.ic v(xa.xc3.dn)=0 v(xa.xc3.dnb)={vdd}
.ic v(xa.xc4.dn)=0 v(xa.xc4.dnb)={vdd}
.ic v(xa.xc5.dn)=0 v(xa.xc5.dnb)={vdd}
.ic v(xa.xc6.dn)=0 v(xa.xc6.dnb)={vdd}
.ic v(xa.xc7.dn)=0 v(xa.xc7.dnb)={vdd}
.ic v(xa.xc8.dn)=0 v(xa.xc8.dnb)={vdd}
.ic v(xa.xc9.dn)=0 v(xa.xc9.dnb)={vdd}
.ic v(xa.xc10.dn)=0 v(xa.xc10.dnb)={vdd}
.ic v(xa.xc11.dn)=0 v(xa.xc11.dnb)={vdd}
.ic v(xa.xc12.dn)=0 v(xa.xc12.dnb)={vdd}
.ic v(xa.xc13.dn)=0 v(xa.xc13.dnb)={vdd}
.ic v(xa.xc14.dn)=0 v(xa.xc14.dnb)={vdd}
.ic v(xa.xc15.dn)=0 v(xa.xc15.dnb)={vdd}
.ic v(xa.xref.dnb)={vdd} v(xa.xref.dn)=0
.ic v(xb.xc0.dn)={vdd} v(xb.xc0.dnb)=0
.ic v(xb.xc1.dn)={vdd} v(xb.xc1.dnb)=0
.ic v(xb.xc2.dn)={vdd} v(xb.xc2.dnb)=0
.ic v(xb.xc3.dn)={vdd} v(xb.xc3.dnb)=0
.ic v(xb.xc4.dn)={vdd} v(xb.xc4.dnb)=0
.ic v(xb.xc5.dn)={vdd} v(xb.xc5.dnb)=0
.ic v(xb.xc6.dn)={vdd} v(xb.xc6.dnb)=0
.ic v(xb.xc7.dn)={vdd} v(xb.xc7.dnb)=0
.ic v(xb.xc8.dn)={vdd} v(xb.xc8.dnb)=0
.ic v(xb.xc9.dn)={vdd} v(xb.xc9.dnb)=0
.ic v(xb.xc10.dn)={vdd} v(xb.xc10.dnb)=0
.ic v(xb.xc11.dn)={vdd} v(xb.xc11.dnb)=0
.ic v(xb.xc12.dn)={vdd} v(xb.xc12.dnb)=0
.ic v(xb.xc13.dn)={vdd} v(xb.xc13.dnb)=0
.ic v(xb.xc14.dn)={vdd} v(xb.xc14.dnb)=0
.ic v(xb.xc15.dn)={vdd} v(xb.xc15.dnb)=0
.ic v(xb.xref.dnb)={vdd} v(xb.xref.dn)=0
.ic v(xc.xc0.dn)=0 v(xc.xc0.dnb)={vdd}
.ic v(xc.xc1.dn)=0 v(xc.xc1.dnb)={vdd}
.ic v(xc.xc2.dn)=0 v(xc.xc2.dnb)={vdd}
.ic v(xc.xc3.dn)=0 v(xc.xc3.dnb)={vdd}
.ic v(xc.xc4.dn)=0 v(xc.xc4.dnb)={vdd}
.ic v(xc.xc5.dn)=0 v(xc.xc5.dnb)={vdd}
.ic v(xc.xc6.dn)=0 v(xc.xc6.dnb)={vdd}
.ic v(xc.xc7.dn)=0 v(xc.xc7.dnb)={vdd}
.ic v(xc.xc8.dn)=0 v(xc.xc8.dnb)={vdd}
.ic v(xc.xc9.dn)=0 v(xc.xc9.dnb)={vdd}
.ic v(xc.xc10.dn)=0 v(xc.xc10.dnb)={vdd}
.ic v(xc.xc11.dn)=0 v(xc.xc11.dnb)={vdd}
.ic v(xc.xc12.dn)=0 v(xc.xc12.dnb)={vdd}
.ic v(xc.xc13.dn)=0 v(xc.xc13.dnb)={vdd}
.ic v(xc.xc14.dn)=0 v(xc.xc14.dnb)={vdd}
.ic v(xc.xc15.dn)=0 v(xc.xc15.dnb)={vdd}
.ic v(xc.xref.dnb)={vdd} v(xc.xref.dn)=0
.ic v(xd.xc0.dn)={vdd} v(xd.xc0.dnb)=0
.ic v(xd.xc1.dn)={vdd} v(xd.xc1.dnb)=0
.ic v(xd.xc2.dn)={vdd} v(xd.xc2.dnb)=0
.ic v(xd.xc3.dn)={vdd} v(xd.xc3.dnb)=0
.ic v(xd.xc4.dn)={vdd} v(xd.xc4.dnb)=0
.ic v(xd.xc5.dn)={vdd} v(xd.xc5.dnb)=0
.ic v(xd.xc6.dn)={vdd} v(xd.xc6.dnb)=0
.ic v(xd.xc7.dn)={vdd} v(xd.xc7.dnb)=0
.ic v(xd.xc8.dn)={vdd} v(xd.xc8.dnb)=0
.ic v(xd.xc9.dn)={vdd} v(xd.xc9.dnb)=0
.ic v(xd.xc10.dn)={vdd} v(xd.xc10.dnb)=0
.ic v(xd.xc11.dn)={vdd} v(xd.xc11.dnb)=0
.ic v(xd.xc12.dn)={vdd} v(xd.xc12.dnb)=0
.ic v(xd.xc13.dn)={vdd} v(xd.xc13.dnb)=0
.ic v(xd.xc14.dn)={vdd} v(xd.xc14.dnb)=0
.ic v(xd.xc15.dn)={vdd} v(xd.xc15.dnb)=0
.ic v(xd.xref.dnb)={vdd} v(xd.xref.dn)=0

.tran 20p {tstart+20n} 0 0.5n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The written cell, its neighbour in row 14 and the reference cell are read
* from their nodes at the end.
.meas tran dn15_a find v(xa.xc15.dn) at={tstart+19n}
.meas tran dn14_a find v(xa.xc14.dn) at={tstart+19n}
.meas tran rn_a find v(xa.xref.dnb) at={tstart+19n}
.meas tran dn15_b find v(xb.xc15.dn) at={tstart+19n}
.meas tran dn14_b find v(xb.xc14.dn) at={tstart+19n}
.meas tran rn_b find v(xb.xref.dnb) at={tstart+19n}
.meas tran dn15_c find v(xc.xc15.dn) at={tstart+19n}
.meas tran dn14_c find v(xc.xc14.dn) at={tstart+19n}
.meas tran rn_c find v(xc.xref.dnb) at={tstart+19n}
.meas tran dn15_d find v(xd.xc15.dn) at={tstart+19n}
.meas tran dn14_d find v(xd.xc14.dn) at={tstart+19n}
.meas tran rn_d find v(xd.xref.dnb) at={tstart+19n}
.meas tran bit_errors param='(dn15_a>vdd/2)+(dn14_a>vdd/2)+(rn_a<vdd/2)+(dn15_b>vdd/2)+(dn14_b<vdd/2)+(rn_b<vdd/2)+(dn15_c<vdd/2)+(dn14_c>vdd/2)+(rn_c<vdd/2)+(dn15_d<vdd/2)+(dn14_d<vdd/2)+(rn_d<vdd/2)'
.meas tran vbl_start find v(vbl) at={tstart}
.meas tran vbl_high max v(vbl) from={tstart} to={tstart+19n}
.meas tran vbl_low min v(vbl) from={tstart} to={tstart+19n}
.meas tran vbl_droop_mv param='max(vbl_high-vbl_start,vbl_start-vbl_low)*1e3'

* Fall of each lowered bitline, from WR_EN to within 20 mV of V_BL, and
* its lowest point against V_BL during the write
.meas tran fall_a trig v(wr_en) val='vdd/2' rise=1 td={tstart} targ par('v(blb_a)-v(vbl)') val=0.02 fall=1 td={tstart}
.meas tran fall_b trig v(wr_en) val='vdd/2' rise=1 td={tstart} targ par('v(blb_b)-v(vbl)') val=0.02 fall=1 td={tstart}
.meas tran fall_c trig v(wr_en) val='vdd/2' rise=1 td={tstart} targ par('v(bl_c)-v(vbl)') val=0.02 fall=1 td={tstart}
.meas tran fall_d trig v(wr_en) val='vdd/2' rise=1 td={tstart} targ par('v(bl_d)-v(vbl)') val=0.02 fall=1 td={tstart}
.meas tran under_a min par('v(blb_a)-v(vbl)') from={tstart} to={tstart+19n}
.meas tran under_b min par('v(blb_b)-v(vbl)') from={tstart} to={tstart+19n}
.meas tran under_c min par('v(bl_c)-v(vbl)') from={tstart} to={tstart+19n}
.meas tran under_d min par('v(bl_d)-v(vbl)') from={tstart} to={tstart+19n}
.meas tran bl_fall_ns param='max(max(fall_a,fall_b),max(fall_c,fall_d))*1e9+0*(fall_a+fall_b+fall_c+fall_d)'
.meas tran bl_under_mv param='-min(min(under_a,under_b),min(under_c,under_d))*1e3'

* Flip time of each written cell from its wordline edge, against that pulse.
* A 1 over 0 flips on WL_RW and a 0 over 1 on WL_W. The edges are taken at
* 0.15 VDD, about half of V_WL.
.meas tran pulse_rw trig v(wlrw15) val='0.15*vdd' rise=1 targ v(wlrw15) val='0.15*vdd' fall=1
.meas tran pulse_w  trig v(wlw15)  val='0.15*vdd' rise=1 targ v(wlw15)  val='0.15*vdd' fall=1
.meas tran flip_1   trig v(wlrw15) val='0.15*vdd' rise=1 targ v(xc.xc15.dn) val='vdd/2' rise=1
.meas tran flip_0   trig v(wlw15)  val='0.15*vdd' rise=1 targ v(xb.xc15.dn) val='vdd/2' fall=1
.meas tran pulse_rw_ns param='pulse_rw*1e9'
.meas tran pulse_w_ns  param='pulse_w*1e9'
.meas tran flip_1_ns   param='flip_1*1e9'
.meas tran flip_0_ns   param='flip_0*1e9'
* ngspice's max() takes a failed measure as 1, so both flips are also added
* with a zero weight, which makes the ratio fail with either of them.
.meas tran flip_ratio  param='max(flip_1/pulse_rw,flip_0/pulse_w)+0*(flip_1+flip_0)'

.end
