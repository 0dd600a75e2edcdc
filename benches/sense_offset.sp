sense_offset  offset of the sense path with no cell or reference current
* ==============================================================================
* sense_offset.sp  offset of the sense path with no cell or reference current
* ==============================================================================

.param vdd=1.2

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Shared blocks, enabled from the start
* ------------------------------------------------------------------------------
xvbl  vdd vbl ibw ibr vdd 0 vbl_gen
xvwl  vdd vbl vrd ibw vwl vdd 0 vwl_gen
xbias vdd ibr vrd vpc vbi vbp vdd 0 sense_bias

* ------------------------------------------------------------------------------
* Read timing
* ------------------------------------------------------------------------------
* The window of the read bench at ss, -40 C, 1.08 V (RD_EN to EQ fall 4.1 ns,
* EQ fall to SAE 4.6 ns) at every corner, so the offset is integrated over
* the longest window. The logic lines come through 100 Ohm, as from the kit
* buffers.
.param t_rd=2n t_eq=6.1n t_sae=10.7n edge=100p
vrd rd_src 0 pwl(0 0 {t_rd} 0 {t_rd+edge} {vdd})
rrd rd_src rd_en 100
veq eq_src 0 pwl(0 0 {t_rd} 0 {t_rd+edge} {vdd} {t_eq} {vdd} {t_eq+edge} 0)
req eq_src eqs 100
vsae sae_src 0 pwl(0 0 {t_sae} 0 {t_sae+edge} {vdd})
rsae sae_src sae 100
vwr wr_src 0 0
rwr wr_src wr_en 100

* ------------------------------------------------------------------------------
* One column, checkerboard data, every wordline and REF low
* ------------------------------------------------------------------------------
* With no cell and no reference current the two sides carry equal currents,
* so CSO - CSOB at SAE is the offset of the I0 sources, MP5 to MP8 and MN5 to
* MN8 integrated over the window. The checkerboard loads both bitlines alike.
xa bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 rd_en wr_en eqs sae vbi vbp vpc cso csob q vdd 0 sense_column
xwa 0 wr_en bl blb vbl vdd 0 write_driver
xcq q 0 cap_cmim w=4u l=4u

.param vcell={0.92*vdd}
.ic v(xa.xc0.dn)=0 v(xa.xc0.dnb)={vcell}
.ic v(xa.xc1.dn)={vcell} v(xa.xc1.dnb)=0
.ic v(xa.xc2.dn)=0 v(xa.xc2.dnb)={vcell}
.ic v(xa.xc3.dn)={vcell} v(xa.xc3.dnb)=0
.ic v(xa.xc4.dn)=0 v(xa.xc4.dnb)={vcell}
.ic v(xa.xc5.dn)={vcell} v(xa.xc5.dnb)=0
.ic v(xa.xc6.dn)=0 v(xa.xc6.dnb)={vcell}
.ic v(xa.xc7.dn)={vcell} v(xa.xc7.dnb)=0
.ic v(xa.xc8.dn)=0 v(xa.xc8.dnb)={vcell}
.ic v(xa.xc9.dn)={vcell} v(xa.xc9.dnb)=0
.ic v(xa.xc10.dn)=0 v(xa.xc10.dnb)={vcell}
.ic v(xa.xc11.dn)={vcell} v(xa.xc11.dnb)=0
.ic v(xa.xc12.dn)=0 v(xa.xc12.dnb)={vcell}
.ic v(xa.xc13.dn)={vcell} v(xa.xc13.dnb)=0
.ic v(xa.xc14.dn)=0 v(xa.xc14.dnb)={vcell}
.ic v(xa.xc15.dn)={vcell} v(xa.xc15.dnb)=0
.ic v(xa.xref.dnb)={vcell} v(xa.xref.dn)=0

.tran 50p {t_sae+0.5n} 0 0.5n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran cso_sae find v(cso) when v(sae)='vdd/10' rise=1
.meas tran csob_sae find v(csob) when v(sae)='vdd/10' rise=1
.meas tran offset_mv param='(cso_sae-csob_sae)*1e3'

.end
