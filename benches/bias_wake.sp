bias_wake  wake of the sense bias from the standby state
* ==============================================================================
* bias_wake.sp  wake of the sense bias from the standby state
* ==============================================================================

.include ../spice/column.spice

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* sense_bias has a supply of its own, so its current can be read. The enable
* source steps up through vstep for the operating point that gives the final
* levels, and is stepped down again for the transient.
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
vstep en_src step 0
ven  step 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en_in 100
xben en en_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Shared blocks
* ------------------------------------------------------------------------------
xvbl  en vbl ibw ibr vdd 0 vbl_gen
xvwl  en vbl vrd ibw vwl vdd 0 vwl_gen
xbias en ibr vrd vpc vbi vbp vddb 0 sense_bias
xfoot en vssa vdd 0 array_foot

* ------------------------------------------------------------------------------
* Load: 16 idle columns, wordlines at the array low rail
* ------------------------------------------------------------------------------
* WLW and REFSET go to VDD for the operating point of the final levels, which
* otherwise finds every cell metastable.
vhold hold 0 0
xcol0 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q0 vdd 0 slice
xcol1 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q1 vdd 0 slice
xcol2 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q2 vdd 0 slice
xcol3 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q3 vdd 0 slice
xcol4 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q4 vdd 0 slice
xcol5 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q5 vdd 0 slice
xcol6 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q6 vdd 0 slice
xcol7 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q7 vdd 0 slice
xcol8 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q8 vdd 0 slice
xcol9 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q9 vdd 0 slice
xcol10 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q10 vdd 0 slice
xcol11 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q11 vdd 0 slice
xcol12 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q12 vdd 0 slice
xcol13 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q13 vdd 0 slice
xcol14 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q14 vdd 0 slice
xcol15 vssa hold vssa vssa hold 0 0 0 0 0 vbi vbp vpc vbl q15 vdd 0 slice

* cell states
.ic v(xcol0.xc.dn)=0 v(xcol0.xc.dnb)={vdd} v(xcol0.xref.dn)=0 v(xcol0.xref.dnb)={vdd}
.ic v(xcol1.xc.dn)=0 v(xcol1.xc.dnb)={vdd} v(xcol1.xref.dn)=0 v(xcol1.xref.dnb)={vdd}
.ic v(xcol2.xc.dn)=0 v(xcol2.xc.dnb)={vdd} v(xcol2.xref.dn)=0 v(xcol2.xref.dnb)={vdd}
.ic v(xcol3.xc.dn)=0 v(xcol3.xc.dnb)={vdd} v(xcol3.xref.dn)=0 v(xcol3.xref.dnb)={vdd}
.ic v(xcol4.xc.dn)=0 v(xcol4.xc.dnb)={vdd} v(xcol4.xref.dn)=0 v(xcol4.xref.dnb)={vdd}
.ic v(xcol5.xc.dn)=0 v(xcol5.xc.dnb)={vdd} v(xcol5.xref.dn)=0 v(xcol5.xref.dnb)={vdd}
.ic v(xcol6.xc.dn)=0 v(xcol6.xc.dnb)={vdd} v(xcol6.xref.dn)=0 v(xcol6.xref.dnb)={vdd}
.ic v(xcol7.xc.dn)=0 v(xcol7.xc.dnb)={vdd} v(xcol7.xref.dn)=0 v(xcol7.xref.dnb)={vdd}
.ic v(xcol8.xc.dn)=0 v(xcol8.xc.dnb)={vdd} v(xcol8.xref.dn)=0 v(xcol8.xref.dnb)={vdd}
.ic v(xcol9.xc.dn)=0 v(xcol9.xc.dnb)={vdd} v(xcol9.xref.dn)=0 v(xcol9.xref.dnb)={vdd}
.ic v(xcol10.xc.dn)=0 v(xcol10.xc.dnb)={vdd} v(xcol10.xref.dn)=0 v(xcol10.xref.dnb)={vdd}
.ic v(xcol11.xc.dn)=0 v(xcol11.xc.dnb)={vdd} v(xcol11.xref.dn)=0 v(xcol11.xref.dnb)={vdd}
.ic v(xcol12.xc.dn)=0 v(xcol12.xc.dnb)={vdd} v(xcol12.xref.dn)=0 v(xcol12.xref.dnb)={vdd}
.ic v(xcol13.xc.dn)=0 v(xcol13.xc.dnb)={vdd} v(xcol13.xref.dn)=0 v(xcol13.xref.dnb)={vdd}
.ic v(xcol14.xc.dn)=0 v(xcol14.xc.dnb)={vdd} v(xcol14.xref.dn)=0 v(xcol14.xref.dnb)={vdd}
.ic v(xcol15.xc.dn)=0 v(xcol15.xc.dnb)={vdd} v(xcol15.xref.dn)=0 v(xcol15.xref.dnb)={vdd}

.control
set num_threads=1

* final levels, with the enable high
op
let supply = v(vdd)
alter vstep dc = $&supply
alter vhold dc = $&supply
op
let level = v(ibr)
set final_ibr = "$&level"
let level = v(vrd)
set final_vrd = "$&level"
let level = v(vbp)
set final_vbp = "$&level"
let level = v(vpc)
set final_vpc = "$&level"
let level = v(vbi)
set final_vbi = "$&level"
let level = -i(vddb)
set idd_active = "$&level"
alter vstep dc = 0
alter vhold dc = 0

tran 20p 102n
let final_ibr = $final_ibr
let final_vrd = $final_vrd
let final_vbp = $final_vbp
let final_vpc = $final_vpc
let final_vbi = $final_vbi
let idd_active = $idd_active
let t_en = -1
meas tran t_en when v(en)={vdd/2} rise=1
if t_en < 0
  echo "error: enable did not rise"
  quit 1
end
let idd_standby = -1
meas tran idd_standby avg i(vddb) from=0.5n to=1.5n
let idd_standby = -idd_standby
let band = 2m
let tstop = 102n
let unsettled = 0

* ibr
let final = final_ibr
let t_last = 0
let t_high = -1
let t_low = -1
let level = final + band
meas tran t_high when v(ibr)=$&level cross=last
let level = final - band
meas tran t_low when v(ibr)=$&level cross=last
if t_high > t_last
  let t_last = t_high
end
if t_low > t_last
  let t_last = t_low
end
let error_end = abs(v(ibr)[length(v(ibr))-1] - final)
if error_end > band
  echo "error: ibr is $&error_end V from its final level at $&tstop s"
  let unsettled = unsettled + 1
else
  let settle = (t_last - t_en)*1e9
  if settle < 0
    let settle = 0
  end
  echo "ibr_settle_ns = $&settle"
end

* vrd
let final = final_vrd
let t_last = 0
let t_high = -1
let t_low = -1
let level = final + band
meas tran t_high when v(vrd)=$&level cross=last
let level = final - band
meas tran t_low when v(vrd)=$&level cross=last
if t_high > t_last
  let t_last = t_high
end
if t_low > t_last
  let t_last = t_low
end
let error_end = abs(v(vrd)[length(v(vrd))-1] - final)
if error_end > band
  echo "error: vrd is $&error_end V from its final level at $&tstop s"
  let unsettled = unsettled + 1
else
  let settle = (t_last - t_en)*1e9
  if settle < 0
    let settle = 0
  end
  echo "vrd_settle_ns = $&settle"
end

* vbp
let final = final_vbp
let t_last = 0
let t_high = -1
let t_low = -1
let level = final + band
meas tran t_high when v(vbp)=$&level cross=last
let level = final - band
meas tran t_low when v(vbp)=$&level cross=last
if t_high > t_last
  let t_last = t_high
end
if t_low > t_last
  let t_last = t_low
end
let error_end = abs(v(vbp)[length(v(vbp))-1] - final)
if error_end > band
  echo "error: vbp is $&error_end V from its final level at $&tstop s"
  let unsettled = unsettled + 1
else
  let settle = (t_last - t_en)*1e9
  if settle < 0
    let settle = 0
  end
  echo "vbp_settle_ns = $&settle"
end

* vpc
let final = final_vpc
let t_last = 0
let t_high = -1
let t_low = -1
let level = final + band
meas tran t_high when v(vpc)=$&level cross=last
let level = final - band
meas tran t_low when v(vpc)=$&level cross=last
if t_high > t_last
  let t_last = t_high
end
if t_low > t_last
  let t_last = t_low
end
let error_end = abs(v(vpc)[length(v(vpc))-1] - final)
if error_end > band
  echo "error: vpc is $&error_end V from its final level at $&tstop s"
  let unsettled = unsettled + 1
else
  let settle = (t_last - t_en)*1e9
  if settle < 0
    let settle = 0
  end
  echo "vpc_settle_ns = $&settle"
end

* vbi
let final = final_vbi
let t_last = 0
let t_high = -1
let t_low = -1
let level = final + band
meas tran t_high when v(vbi)=$&level cross=last
let level = final - band
meas tran t_low when v(vbi)=$&level cross=last
if t_high > t_last
  let t_last = t_high
end
if t_low > t_last
  let t_last = t_low
end
let error_end = abs(v(vbi)[length(v(vbi))-1] - final)
if error_end > band
  echo "error: vbi is $&error_end V from its final level at $&tstop s"
  let unsettled = unsettled + 1
else
  let settle = (t_last - t_en)*1e9
  if settle < 0
    let settle = 0
  end
  echo "vbi_settle_ns = $&settle"
end

let idd_standby_na = idd_standby*1e9
let idd_active_ua = idd_active*1e6
echo "idd_standby_na = $&idd_standby_na"
echo "idd_active_ua = $&idd_active_ua"
if unsettled > 0
  quit 1
end
quit 0
.endc
.end
