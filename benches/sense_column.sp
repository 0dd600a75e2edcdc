* sense column bench: reads of 0 and 1 through the drawn sense column alone

* The bias rails, V_WL and the read timing are those that sense_bias, vwl_gen
* and pulse_timer give at the corner in the read bench (schematic); the
* configuration sets them for each corner. Defaults are the typical corner.
.param vdd=1.2
.param vwl=0.335 vbi=0.335 vbp=0.346 vpc=1.045
.param t_eq_rise=5.53n t_eq_fall=8.63n t_rd_rise=5.59n t_rd_fall=13.25n
.param t_wl_rise=7.43n t_wl_fall=13.32n t_ref_rise=7.41n t_ref_fall=13.29n
.param t_sae_rise=12.46n t_sae_fall=13.17n
.param edge=100p

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias rails
* ------------------------------------------------------------------------------
* Each rail is fed through the output resistance of its generator.

vvbi vbi_src 0 {vbi}
rvbi vbi_src vbi 2k
vvbp vbp_src 0 {vbp}
rvbp vbp_src vbp 2k
vvpc vpc_src 0 {vpc}
rvpc vpc_src vpc 500
vvssa vssa_src 0 0
rvssa vssa_src vssa 10

* ------------------------------------------------------------------------------
* Read timing
* ------------------------------------------------------------------------------
* Wordlines come from the V_WL rail through a driver of about 1 kOhm; the
* logic lines through 100 Ohm, as from the kit buffers.

vwl wl_src 0 pwl(0 0 {t_wl_rise-edge/2} 0 {t_wl_rise+edge/2} {vwl} {t_wl_fall-edge/2} {vwl} {t_wl_fall+edge/2} 0)
rwl wl_src WLRW15 1k
vref ref_src 0 pwl(0 0 {t_ref_rise-edge/2} 0 {t_ref_rise+edge/2} {vwl} {t_ref_fall-edge/2} {vwl} {t_ref_fall+edge/2} 0)
rref ref_src ref 1k
veq eq_src 0 pwl(0 0 {t_eq_rise-edge/2} 0 {t_eq_rise+edge/2} {vdd} {t_eq_fall-edge/2} {vdd} {t_eq_fall+edge/2} 0)
req eq_src eqs 100
vrd rd_src 0 pwl(0 0 {t_rd_rise-edge/2} 0 {t_rd_rise+edge/2} {vdd} {t_rd_fall-edge/2} {vdd} {t_rd_fall+edge/2} 0)
rrd rd_src rd_en 100
vsae sae_src 0 pwl(0 0 {t_sae_rise-edge/2} 0 {t_sae_rise+edge/2} {vdd} {t_sae_fall-edge/2} {vdd} {t_sae_fall+edge/2} 0)
rsae sae_src sae 100
vwr wr_src 0 0
rwr wr_src wr_en 100

* ------------------------------------------------------------------------------
* Four columns: 0 on zeros, 0 on ones, 1 on zeros, 1 on ones
* ------------------------------------------------------------------------------
* The write drivers are not drawn, so they stay out; their bitline switches
* are off in a read.

xa bl_a blb_a WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref vssa rd_en wr_en eqs sae vbi vbp vpc cs_a csb_a qa vdd 0 sense_column
xcqa qa 0 cap_cmim w=4u l=4u
xb bl_b blb_b WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref vssa rd_en wr_en eqs sae vbi vbp vpc cs_b csb_b qb vdd 0 sense_column
xcqb qb 0 cap_cmim w=4u l=4u
xc bl_c blb_c WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref vssa rd_en wr_en eqs sae vbi vbp vpc cs_c csb_c qc vdd 0 sense_column
xcqc qc 0 cap_cmim w=4u l=4u
xd bl_d blb_d WLRW15 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ ref vssa rd_en wr_en eqs sae vbi vbp vpc cs_d csb_d qd vdd 0 sense_column
xcqd qd 0 cap_cmim w=4u l=4u

* cell states, and each output latch holding the other value
.ic v(xa.xc15.dn)=0 v(xa.xc15.dnb)={vdd}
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
.ic v(xa.xref.dnb)={vdd} v(xa.xref.dn)=0
.ic v(xa.xvsa.qi)={vdd} v(xa.xvsa.qib)=0
.ic v(xb.xc15.dn)=0 v(xb.xc15.dnb)={vdd}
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
.ic v(xb.xref.dnb)={vdd} v(xb.xref.dn)=0
.ic v(xb.xvsa.qi)={vdd} v(xb.xvsa.qib)=0
.ic v(xc.xc15.dn)={vdd} v(xc.xc15.dnb)=0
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
.ic v(xc.xref.dnb)={vdd} v(xc.xref.dn)=0
.ic v(xc.xvsa.qi)=0 v(xc.xvsa.qib)={vdd}
.ic v(xd.xc15.dn)={vdd} v(xd.xc15.dnb)=0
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
.ic v(xd.xref.dnb)={vdd} v(xd.xref.dn)=0
.ic v(xd.xvsa.qi)=0 v(xd.xvsa.qib)={vdd}

.tran 20p 20n 0 0.5n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran t_wl when v(WLRW15)='vdd/8' rise=1
.meas tran t_sae when v(sae)='vdd/2' rise=1 td=4n
.meas tran cso_a find v(cs_a) when v(sae)='vdd/10' rise=1 td=4n
.meas tran csob_a find v(csb_a) when v(sae)='vdd/10' rise=1 td=4n
.meas tran q_a find v(qa) at=19.5n
.meas tran cso_b find v(cs_b) when v(sae)='vdd/10' rise=1 td=4n
.meas tran csob_b find v(csb_b) when v(sae)='vdd/10' rise=1 td=4n
.meas tran q_b find v(qb) at=19.5n
.meas tran cso_c find v(cs_c) when v(sae)='vdd/10' rise=1 td=4n
.meas tran csob_c find v(csb_c) when v(sae)='vdd/10' rise=1 td=4n
.meas tran q_c find v(qc) at=19.5n
.meas tran cso_d find v(cs_d) when v(sae)='vdd/10' rise=1 td=4n
.meas tran csob_d find v(csb_d) when v(sae)='vdd/10' rise=1 td=4n
.meas tran q_d find v(qd) at=19.5n
.meas tran read_errors param='(q_a>vdd/2)+(q_b>vdd/2)+(q_c<vdd/2)+(q_d<vdd/2)'
.meas tran sense0_mv param='min(csob_a-cso_a,csob_b-cso_b)*1e3'
.meas tran sense1_mv param='min(cso_c-csob_c,cso_d-csob_d)*1e3'
.meas tran sense_mv param='min(sense0_mv,sense1_mv)'

.end
