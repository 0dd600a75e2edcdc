vrd_loop  phase margin of the read level rail
* ==============================================================================
* vrd_loop.sp  phase margin of the read level rail
* ==============================================================================

.include ../build/netlist/sense_bias_open.spice
.include ../spice/column.spice

* ------------------------------------------------------------------------------
* Supplies and shared blocks
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
xvbl en vbl ibw ibr vdd 0 vbl_gen
xvwl en vbl vrd ibw vwl vdd 0 vwl_gen

* ------------------------------------------------------------------------------
* Loop broken at the gate of MN1, the bias loop closed
* ------------------------------------------------------------------------------
xbias en ibr vrd vpc vbi vbp vdd 0 srl srl srd fb sense_bias_open
lbreak srd fb 1e12
cinject fb drive 1
vdrive drive 0 0 ac 1

* ------------------------------------------------------------------------------
* Load: 16 idle columns on VBP, VBI and VPC, bitlines joined to VPC
* ------------------------------------------------------------------------------
xcol0 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q0 vdd 0 slice
xcol1 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q1 vdd 0 slice
xcol2 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q2 vdd 0 slice
xcol3 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q3 vdd 0 slice
xcol4 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q4 vdd 0 slice
xcol5 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q5 vdd 0 slice
xcol6 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q6 vdd 0 slice
xcol7 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q7 vdd 0 slice
xcol8 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q8 vdd 0 slice
xcol9 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q9 vdd 0 slice
xcol10 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q10 vdd 0 slice
xcol11 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q11 vdd 0 slice
xcol12 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q12 vdd 0 slice
xcol13 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q13 vdd 0 slice
xcol14 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q14 vdd 0 slice
xcol15 0 0 0 0 0 0 0 0 0 0 vbi vbp vpc vbl q15 vdd 0 slice

* Cells hold data. Gmin stepping drops the nodesets and leaves every cell
* metastable, drawing 5 uA from each bitline, so source stepping is used.
.options gminsteps=0
.nodeset v(xcol0.xc.dn)=0 v(xcol0.xc.dnb)={vdd} v(xcol0.xref.dn)=0 v(xcol0.xref.dnb)={vdd}
.nodeset v(xcol1.xc.dn)=0 v(xcol1.xc.dnb)={vdd} v(xcol1.xref.dn)=0 v(xcol1.xref.dnb)={vdd}
.nodeset v(xcol2.xc.dn)=0 v(xcol2.xc.dnb)={vdd} v(xcol2.xref.dn)=0 v(xcol2.xref.dnb)={vdd}
.nodeset v(xcol3.xc.dn)=0 v(xcol3.xc.dnb)={vdd} v(xcol3.xref.dn)=0 v(xcol3.xref.dnb)={vdd}
.nodeset v(xcol4.xc.dn)=0 v(xcol4.xc.dnb)={vdd} v(xcol4.xref.dn)=0 v(xcol4.xref.dnb)={vdd}
.nodeset v(xcol5.xc.dn)=0 v(xcol5.xc.dnb)={vdd} v(xcol5.xref.dn)=0 v(xcol5.xref.dnb)={vdd}
.nodeset v(xcol6.xc.dn)=0 v(xcol6.xc.dnb)={vdd} v(xcol6.xref.dn)=0 v(xcol6.xref.dnb)={vdd}
.nodeset v(xcol7.xc.dn)=0 v(xcol7.xc.dnb)={vdd} v(xcol7.xref.dn)=0 v(xcol7.xref.dnb)={vdd}
.nodeset v(xcol8.xc.dn)=0 v(xcol8.xc.dnb)={vdd} v(xcol8.xref.dn)=0 v(xcol8.xref.dnb)={vdd}
.nodeset v(xcol9.xc.dn)=0 v(xcol9.xc.dnb)={vdd} v(xcol9.xref.dn)=0 v(xcol9.xref.dnb)={vdd}
.nodeset v(xcol10.xc.dn)=0 v(xcol10.xc.dnb)={vdd} v(xcol10.xref.dn)=0 v(xcol10.xref.dnb)={vdd}
.nodeset v(xcol11.xc.dn)=0 v(xcol11.xc.dnb)={vdd} v(xcol11.xref.dn)=0 v(xcol11.xref.dnb)={vdd}
.nodeset v(xcol12.xc.dn)=0 v(xcol12.xc.dnb)={vdd} v(xcol12.xref.dn)=0 v(xcol12.xref.dnb)={vdd}
.nodeset v(xcol13.xc.dn)=0 v(xcol13.xc.dnb)={vdd} v(xcol13.xref.dn)=0 v(xcol13.xref.dnb)={vdd}
.nodeset v(xcol14.xc.dn)=0 v(xcol14.xc.dnb)={vdd} v(xcol14.xref.dn)=0 v(xcol14.xref.dnb)={vdd}
.nodeset v(xcol15.xc.dn)=0 v(xcol15.xc.dnb)={vdd} v(xcol15.xref.dn)=0 v(xcol15.xref.dnb)={vdd}

.control
set num_threads=1
let phase_margin_deg = -999
let unity_hz = -1
op
let bitline_drop = v(vpc) - v(xcol0.bl)
if abs(bitline_drop) > 5m
  echo "error: cells of column 0 hold no data"
  quit 1
end
op
ac dec 40 0.01 1g
let gain_db = vdb(srd)
let phase = 180 + 180/pi*cph(-v(srd))
meas ac unity_hz when gain_db=0
meas ac phase_margin_deg find phase when gain_db=0
if unity_hz < 0
  echo "error: unity gain frequency not found"
  quit 1
end
if phase_margin_deg < -900
  echo "error: phase margin not measured"
  quit 1
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_hz = $&unity_hz"
quit 0
.endc
.end
