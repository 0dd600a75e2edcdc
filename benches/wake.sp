wake  rails from the standby state to 10 mV of final
* ==============================================================================
* wake.sp  V_WL and V_BL settling after CEN is sampled low
* ==============================================================================

.param vdd=1.2
.param tedge=40n
.param tstop=1.04u

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Generators and sense bias, each on its own supply ammeter
* ------------------------------------------------------------------------------

vibl vdd vddbl 0
vivw vdd vddwl 0
visb vdd vddsb 0
xvbl  en vbl ibw ibr vddbl 0 vbl_gen
xvwl  en vbl vrd ibw vwl vddwl 0 vwl_gen
xbias en ibr vrd vpc vbi vbp vddsb 0 sense_bias
xfoot en vssa vdd 0 array_foot

* ------------------------------------------------------------------------------
* Enable: the register that samples CEN low, then the EN buffer of the logic
* ------------------------------------------------------------------------------
* The register is held in reset until 5 ns, so the operating point and the
* first 40 ns are the standby state; the clock edge at tedge samples CEN low.

vclk clk_src 0 pulse(0 {vdd} {tedge} 100p 100p 9.9n 20n)
rclk clk_src clk 100
vcen cen_src 0 0
rcen cen_src cen 100
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst 100
xinv wake cen vdd 0 sg13g2_inv_1
xreg enable clk wake rst vdd 0 sg13g2_dfrbpq_1
xbuf en enable vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Rail loads: 17 idle wordline drivers, 16 idle write drivers and csa
* ------------------------------------------------------------------------------
* The columns stand without their cells, whose latches stop the standby
* operating point from converging at ss; the cells load none of the rails
* timed here, only the bitlines behind VPC.

xrow0 0 0 0 vwl vssa wlrw0 wlw0 vdd 0 wl_driver
xwrw0 wlrw0 0 cparasitic c=15f
xww0 wlw0 0 cparasitic c=15f
xrow1 0 0 0 vwl vssa wlrw1 wlw1 vdd 0 wl_driver
xwrw1 wlrw1 0 cparasitic c=15f
xww1 wlw1 0 cparasitic c=15f
xrow2 0 0 0 vwl vssa wlrw2 wlw2 vdd 0 wl_driver
xwrw2 wlrw2 0 cparasitic c=15f
xww2 wlw2 0 cparasitic c=15f
xrow3 0 0 0 vwl vssa wlrw3 wlw3 vdd 0 wl_driver
xwrw3 wlrw3 0 cparasitic c=15f
xww3 wlw3 0 cparasitic c=15f
xrow4 0 0 0 vwl vssa wlrw4 wlw4 vdd 0 wl_driver
xwrw4 wlrw4 0 cparasitic c=15f
xww4 wlw4 0 cparasitic c=15f
xrow5 0 0 0 vwl vssa wlrw5 wlw5 vdd 0 wl_driver
xwrw5 wlrw5 0 cparasitic c=15f
xww5 wlw5 0 cparasitic c=15f
xrow6 0 0 0 vwl vssa wlrw6 wlw6 vdd 0 wl_driver
xwrw6 wlrw6 0 cparasitic c=15f
xww6 wlw6 0 cparasitic c=15f
xrow7 0 0 0 vwl vssa wlrw7 wlw7 vdd 0 wl_driver
xwrw7 wlrw7 0 cparasitic c=15f
xww7 wlw7 0 cparasitic c=15f
xrow8 0 0 0 vwl vssa wlrw8 wlw8 vdd 0 wl_driver
xwrw8 wlrw8 0 cparasitic c=15f
xww8 wlw8 0 cparasitic c=15f
xrow9 0 0 0 vwl vssa wlrw9 wlw9 vdd 0 wl_driver
xwrw9 wlrw9 0 cparasitic c=15f
xww9 wlw9 0 cparasitic c=15f
xrow10 0 0 0 vwl vssa wlrw10 wlw10 vdd 0 wl_driver
xwrw10 wlrw10 0 cparasitic c=15f
xww10 wlw10 0 cparasitic c=15f
xrow11 0 0 0 vwl vssa wlrw11 wlw11 vdd 0 wl_driver
xwrw11 wlrw11 0 cparasitic c=15f
xww11 wlw11 0 cparasitic c=15f
xrow12 0 0 0 vwl vssa wlrw12 wlw12 vdd 0 wl_driver
xwrw12 wlrw12 0 cparasitic c=15f
xww12 wlw12 0 cparasitic c=15f
xrow13 0 0 0 vwl vssa wlrw13 wlw13 vdd 0 wl_driver
xwrw13 wlrw13 0 cparasitic c=15f
xww13 wlw13 0 cparasitic c=15f
xrow14 0 0 0 vwl vssa wlrw14 wlw14 vdd 0 wl_driver
xwrw14 wlrw14 0 cparasitic c=15f
xww14 wlw14 0 cparasitic c=15f
xrow15 0 0 0 vwl vssa wlrw15 wlw15 vdd 0 wl_driver
xwrw15 wlrw15 0 cparasitic c=15f
xww15 wlw15 0 cparasitic c=15f
xrowref 0 0 0 vwl vssa ref refw vdd 0 wl_driver
xwref ref 0 cparasitic c=15f



xwd0 0 0 bl0 blb0 vbl vdd 0 write_driver
xcsa0 bl0 blb0 0 0 0 vbi vbp vpc cso0 csob0 vdd 0 csa
xwbl0 bl0 0 cparasitic c=12f
xwblb0 blb0 0 cparasitic c=12f
xwd1 0 0 bl1 blb1 vbl vdd 0 write_driver
xcsa1 bl1 blb1 0 0 0 vbi vbp vpc cso1 csob1 vdd 0 csa
xwbl1 bl1 0 cparasitic c=12f
xwblb1 blb1 0 cparasitic c=12f
xwd2 0 0 bl2 blb2 vbl vdd 0 write_driver
xcsa2 bl2 blb2 0 0 0 vbi vbp vpc cso2 csob2 vdd 0 csa
xwbl2 bl2 0 cparasitic c=12f
xwblb2 blb2 0 cparasitic c=12f
xwd3 0 0 bl3 blb3 vbl vdd 0 write_driver
xcsa3 bl3 blb3 0 0 0 vbi vbp vpc cso3 csob3 vdd 0 csa
xwbl3 bl3 0 cparasitic c=12f
xwblb3 blb3 0 cparasitic c=12f
xwd4 0 0 bl4 blb4 vbl vdd 0 write_driver
xcsa4 bl4 blb4 0 0 0 vbi vbp vpc cso4 csob4 vdd 0 csa
xwbl4 bl4 0 cparasitic c=12f
xwblb4 blb4 0 cparasitic c=12f
xwd5 0 0 bl5 blb5 vbl vdd 0 write_driver
xcsa5 bl5 blb5 0 0 0 vbi vbp vpc cso5 csob5 vdd 0 csa
xwbl5 bl5 0 cparasitic c=12f
xwblb5 blb5 0 cparasitic c=12f
xwd6 0 0 bl6 blb6 vbl vdd 0 write_driver
xcsa6 bl6 blb6 0 0 0 vbi vbp vpc cso6 csob6 vdd 0 csa
xwbl6 bl6 0 cparasitic c=12f
xwblb6 blb6 0 cparasitic c=12f
xwd7 0 0 bl7 blb7 vbl vdd 0 write_driver
xcsa7 bl7 blb7 0 0 0 vbi vbp vpc cso7 csob7 vdd 0 csa
xwbl7 bl7 0 cparasitic c=12f
xwblb7 blb7 0 cparasitic c=12f
xwd8 0 0 bl8 blb8 vbl vdd 0 write_driver
xcsa8 bl8 blb8 0 0 0 vbi vbp vpc cso8 csob8 vdd 0 csa
xwbl8 bl8 0 cparasitic c=12f
xwblb8 blb8 0 cparasitic c=12f
xwd9 0 0 bl9 blb9 vbl vdd 0 write_driver
xcsa9 bl9 blb9 0 0 0 vbi vbp vpc cso9 csob9 vdd 0 csa
xwbl9 bl9 0 cparasitic c=12f
xwblb9 blb9 0 cparasitic c=12f
xwd10 0 0 bl10 blb10 vbl vdd 0 write_driver
xcsa10 bl10 blb10 0 0 0 vbi vbp vpc cso10 csob10 vdd 0 csa
xwbl10 bl10 0 cparasitic c=12f
xwblb10 blb10 0 cparasitic c=12f
xwd11 0 0 bl11 blb11 vbl vdd 0 write_driver
xcsa11 bl11 blb11 0 0 0 vbi vbp vpc cso11 csob11 vdd 0 csa
xwbl11 bl11 0 cparasitic c=12f
xwblb11 blb11 0 cparasitic c=12f
xwd12 0 0 bl12 blb12 vbl vdd 0 write_driver
xcsa12 bl12 blb12 0 0 0 vbi vbp vpc cso12 csob12 vdd 0 csa
xwbl12 bl12 0 cparasitic c=12f
xwblb12 blb12 0 cparasitic c=12f
xwd13 0 0 bl13 blb13 vbl vdd 0 write_driver
xcsa13 bl13 blb13 0 0 0 vbi vbp vpc cso13 csob13 vdd 0 csa
xwbl13 bl13 0 cparasitic c=12f
xwblb13 blb13 0 cparasitic c=12f
xwd14 0 0 bl14 blb14 vbl vdd 0 write_driver
xcsa14 bl14 blb14 0 0 0 vbi vbp vpc cso14 csob14 vdd 0 csa
xwbl14 bl14 0 cparasitic c=12f
xwblb14 blb14 0 cparasitic c=12f
xwd15 0 0 bl15 blb15 vbl vdd 0 write_driver
xcsa15 bl15 blb15 0 0 0 vbi vbp vpc cso15 csob15 vdd 0 csa
xwbl15 bl15 0 cparasitic c=12f
xwblb15 blb15 0 cparasitic c=12f

.tran 20p {tstop} 0 2n

.control
set num_threads=1
run

* finals: the average of the last 40 ns
meas tran vwl_final avg v(vwl) from=1.0u to=1.04u
meas tran vbl_final avg v(vbl) from=1.0u to=1.04u
meas tran vrd_final avg v(vrd) from=1.0u to=1.04u
meas tran vbp_final avg v(vbp) from=1.0u to=1.04u
meas tran vpc_final avg v(vpc) from=1.0u to=1.04u
meas tran vbi_final avg v(vbi) from=1.0u to=1.04u
if (vwl_final < 0.1) or (vbl_final < 0.3)
  echo "error: the rails did not come up"
  quit 1
end

* settling from the clock edge at 40 ns; each rail starts more than 10 mV away
let wl_error = abs(v(vwl) - vwl_final)
let bl_error = abs(v(vbl) - vbl_final)
let rd_error = abs(v(vrd) - vrd_final)
let bp_error = abs(v(vbp) - vbp_final)
let pc_error = abs(v(vpc) - vpc_final)
let bi_error = abs(v(vbi) - vbi_final)
let wl_settle = -1
let bl_settle = -1
let rd_settle = -1
let bp_settle = -1
let pc_settle = -1
let bi_settle = -1
let en_time = -1
meas tran wl_settle when wl_error=0.01 cross=last
meas tran bl_settle when bl_error=0.01 cross=last
meas tran rd_settle when rd_error=0.01 cross=last
meas tran bp_settle when bp_error=0.01 cross=last
meas tran pc_settle when pc_error=0.01 cross=last
meas tran bi_settle when bi_error=0.01 cross=last
let en_half = 0.5 * v(vdd)[0]
meas tran en_time when v(en)=$&en_half rise=1
if (wl_settle < 0) or (bl_settle < 0) or (rd_settle < 0) or (bp_settle < 0) or (pc_settle < 0) or (bi_settle < 0) or (en_time < 0)
  echo "error: a settling time was not measured"
  quit 1
end
let last_settle = wl_settle
if bl_settle > wl_settle
  let last_settle = bl_settle
end
let settle_ns = (last_settle - 40e-9) * 1e9
let vwl_settle_ns = (wl_settle - 40e-9) * 1e9
let vbl_settle_ns = (bl_settle - 40e-9) * 1e9
let vrd_settle_ns = (rd_settle - 40e-9) * 1e9
let vbp_settle_ns = (bp_settle - 40e-9) * 1e9
let vpc_settle_ns = (pc_settle - 40e-9) * 1e9
let vbi_settle_ns = (bi_settle - 40e-9) * 1e9
let en_ns = (en_time - 40e-9) * 1e9

* supply currents of each block, in standby and settled
meas tran sby_bl avg i(vibl) from=20n to=40n
meas tran sby_wl avg i(vivw) from=20n to=40n
meas tran sby_sb avg i(visb) from=20n to=40n
meas tran on_bl avg i(vibl) from=1.0u to=1.04u
meas tran on_wl avg i(vivw) from=1.0u to=1.04u
meas tran on_sb avg i(visb) from=1.0u to=1.04u
let standby_vbl_na = sby_bl * 1e9
let standby_vwl_na = sby_wl * 1e9
let standby_sense_na = sby_sb * 1e9
let idd_vbl_ua = on_bl * 1e6
let idd_vwl_ua = on_wl * 1e6
let idd_sense_ua = on_sb * 1e6

echo "settle_ns = $&settle_ns"
echo "vwl_settle_ns = $&vwl_settle_ns"
echo "vbl_settle_ns = $&vbl_settle_ns"
echo "vrd_settle_ns = $&vrd_settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vpc_settle_ns = $&vpc_settle_ns"
echo "vbi_settle_ns = $&vbi_settle_ns"
echo "en_ns = $&en_ns"
echo "vwl_v = $&vwl_final"
echo "vbl_v = $&vbl_final"
echo "standby_vbl_na = $&standby_vbl_na"
echo "standby_vwl_na = $&standby_vwl_na"
echo "standby_sense_na = $&standby_sense_na"
echo "idd_vbl_ua = $&idd_vbl_ua"
echo "idd_vwl_ua = $&idd_vwl_ua"
echo "idd_sense_ua = $&idd_sense_ua"
quit 0
.endc
.end
