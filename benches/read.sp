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
* The timer and its buffers are powered from vddl, so the operating point is
* solved with the kit flops unpowered. vddl then rises in 0.2 ns, so the
* cells of the write chain settle at full supply rather than crossing
* mid-supply together (doc/failures.rst, section 1.8). RST_N is low until
* 6 ns. The first clock edge comes at 15 ns.

.param tstart=15n
vddl vddl 0 pwl(0 0 0.2n {vdd})

vclk clk_src 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd} {tstart+10n} {vdd} {tstart+10.1n} 0)
rclk clk_src clk 100
vreq req_src 0 {vdd}
rreq req_src req 100
vwen wen_src 0 {vdd}
rwen wen_src wen 100
vrst rst_src 0 pwl(0 0 6n 0 6.1n {vdd})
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
* cell and I0 currents of column a (0 on zeros), by the extracted device
* names: X2 is MN2 of cell 15, X124 the I0 source MPB1 on BL. Magic numbers
* the devices anew with every layout change, so both names must be checked
* against the extraction (signoff extract) after one; on the schematic these
* measures fail.
.meas tran t_eq when v(eqs)='vdd/2' fall=1 td={tstart-1n}
.save all @n.xa.x2.nsg13_lv_nmos[ids] @n.xa.x124.nsg13_lv_pmos[ids]
.meas tran ic find @n.xa.x2.nsg13_lv_nmos[ids] when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran i0_sae find @n.xa.x124.nsg13_lv_pmos[ids] when v(sae)='vdd/10' rise=1 td={tstart-1n}
.meas tran i0_eq find @n.xa.x124.nsg13_lv_pmos[ids] when v(eqs)='vdd/2' fall=1 td={tstart-1n}
.meas tran ic_ua param='ic*1e6'
.meas tran i0_sae_ua param='abs(i0_sae)*1e6'
.meas tran i0_eq_ua param='abs(i0_eq)*1e6'
.meas tran i0_ratio_sae param='i0_sae_ua/ic_ua'
.meas tran i0_ratio_eq param='i0_eq_ua/ic_ua'

* low sides at SAE
.meas tran wlw find v(WLW15) when v(sae)='vdd/10' rise=1 td={tstart-1n}
* REFSET rises to stop the reference at the end of T1, so its low side is
* taken at EQ fall, while the reference cells conduct
.meas tran refset_low find v(refset) when v(eqs)='vdd/2' fall=1 td={tstart-1n}
.meas tran vssa_low find v(vssa) when v(sae)='vdd/10' rise=1 td={tstart-1n}

* ngspice's max() takes a failed measure as 1, so the edges are also added
* with a zero weight, which makes the access time fail with any of them.
.meas tran access_ns param='max(max(t_a,t_b),max(t_c,t_d))*1e9-t_wl*1e9+0*(t_a+t_b+t_c+t_d)'
.meas tran read_errors param='(q_a>vdd/2)+(q_b>vdd/2)+(q_c<vdd/2)+(q_d<vdd/2)'
.meas tran sense0_mv param='min(csob_a-cso_a,csob_b-cso_b)*1e3'
.meas tran sense1_mv param='min(cso_c-csob_c,cso_d-csob_d)*1e3'
.meas tran sense_mv param='min(sense0_mv,sense1_mv)'
.meas tran wlw_mv param='wlw*1e3'
.meas tran refset_mv param='refset_low*1e3'
.meas tran vssa_mv param='vssa_low*1e3'

* ------------------------------------------------------------------------------
* Equaliser release kick
* ------------------------------------------------------------------------------
* The kick of each column is the step of CSO - CSOB in the 0.5 ns after EQ
* falls less the step of the 0.5 ns that follow, which the integration alone
* makes. It is printed over the smaller signal at SAE. The times of EQ fall
* and SAE are taken again here, because the measures above are not vectors.
.control
let kick_pct = -999
run
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
meas tran t_release when v(eqs)=$&half fall=1 td=14n
meas tran t_sense when v(sae)=$&tenth rise=1 td=14n
let da = v(cs_a) - v(csb_a)
let db = v(cs_b) - v(csb_b)
let dc = v(cs_c) - v(csb_c)
let dd = v(cs_d) - v(csb_d)
let t_half = t_release + 0.5n
let t_full = t_release + 1n
meas tran ka0 find da at=$&t_release
meas tran ka1 find da at=$&t_half
meas tran ka2 find da at=$&t_full
meas tran kb0 find db at=$&t_release
meas tran kb1 find db at=$&t_half
meas tran kb2 find db at=$&t_full
meas tran kc0 find dc at=$&t_release
meas tran kc1 find dc at=$&t_half
meas tran kc2 find dc at=$&t_full
meas tran kd0 find dd at=$&t_release
meas tran kd1 find dd at=$&t_half
meas tran kd2 find dd at=$&t_full
meas tran sa find da at=$&t_sense
meas tran sb find db at=$&t_sense
meas tran sc find dc at=$&t_sense
meas tran sd find dd at=$&t_sense
let kick_a = abs(2*ka1 - ka0 - ka2)
let kick_b = abs(2*kb1 - kb0 - kb2)
let kick_c = abs(2*kc1 - kc0 - kc2)
let kick_d = abs(2*kd1 - kd0 - kd2)
let kick_ab = (kick_a + kick_b + abs(kick_a - kick_b))/2
let kick_cd = (kick_c + kick_d + abs(kick_c - kick_d))/2
let kick_mv = 1e3*(kick_ab + kick_cd + abs(kick_ab - kick_cd))/2
let small_ab = (abs(sa) + abs(sb) - abs(abs(sa) - abs(sb)))/2
let small_cd = (abs(sc) + abs(sd) - abs(abs(sc) - abs(sd)))/2
let small_mv = 1e3*(small_ab + small_cd - abs(small_ab - small_cd))/2
let kick_pct = 100*kick_mv/small_mv
if kick_pct < -900
  echo "error: release kick not measured"
  quit 1
end
echo "kick_mv = $&kick_mv"
echo "kick_pct = $&kick_pct"
quit 0
.endc

.end
