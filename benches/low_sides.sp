low_sides  wordline, REFSET and VSSA low sides with every cell of a row conducting
* ==============================================================================
* low_sides.sp  low sides with every cell of a row conducting
* ==============================================================================

.include ../build/logic/pulse_timer.spice
.include ../build/bench/low_sides.inc

* High cell nodes start at the read level, as in the read bench.
.param vcell={0.92*vdd}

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

* critical row and REF drivers
xrow vdd rw_en w_en vwl vssa WLRW15 WLW15 vdd 0 wl_driver
xref vdd ref_en 0 vwl vssa ref refw vdd 0 wl_driver
xwrw WLRW15 0 cparasitic c=15f
xww  WLW15 0 cparasitic c=15f
xwref ref 0 cparasitic c=15f

* ------------------------------------------------------------------------------
* Sixteen columns, every cell holding 0 (low_sides.inc)
* ------------------------------------------------------------------------------
.tran 20p {tstart+15n} 0 0.5n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* WL_W and VSSA are taken from the wordline edge to SAE, while the cells
* conduct; REFSET from the wordline edge until it rises to stop the reference
* at the end of T1.
.control
let low_side_mv = -999
run
let half = v(vdd)[0]/2
let edge = v(vdd)[0]/8
let tenth = v(vdd)[0]/10
meas tran t_wl when v(WLRW15)=$&edge rise=1 td=14n
meas tran t_sae when v(sae)=$&tenth rise=1 td=14n
meas tran t_refset when v(refset)=$&half rise=1 td=14n
let t_ref_end = t_refset - 0.1n
meas tran wlw_max max v(WLW15) from=$&t_wl to=$&t_sae
meas tran vssa_max max v(vssa) from=$&t_wl to=$&t_sae
meas tran refset_max max v(refset) from=$&t_wl to=$&t_ref_end
let wlw_mv = 1e3*wlw_max
let vssa_mv = 1e3*vssa_max
let refset_mv = 1e3*refset_max
let low_ab = (wlw_mv + vssa_mv + abs(wlw_mv - vssa_mv))/2
let low_side_mv = (low_ab + refset_mv + abs(low_ab - refset_mv))/2
let read_errors = 0
let t_end = t_sae + 4n
foreach column qa qb qc qd qe qf qg qh qi qj qk ql qm qn qo qp
  let q_end = -999
  meas tran q_end find v($column) at=$&t_end
  if q_end < -900
    echo "error: output $column not measured"
    quit 1
  end
  if q_end > half
    let read_errors = read_errors + 1
  end
end
if low_side_mv < -900
  echo "error: low sides not measured"
  quit 1
end
echo "wlw_mv = $&wlw_mv"
echo "vssa_mv = $&vssa_mv"
echo "refset_mv = $&refset_mv"
echo "low_side_mv = $&low_side_mv"
echo "read_errors = $&read_errors"
quit 0
.endc

.end
