bias_start  start-up of the vbl_gen bias reference on a supply ramp
* ==============================================================================
* bias_start.sp  start-up of the vbl_gen bias reference on a supply ramp
* ==============================================================================

.param vdd=1.2 ramp_us=1
.param tstop={ramp_us*1u + 2u}

* ------------------------------------------------------------------------------
* Supply ramp from a dead supply, enable following the supply
* ------------------------------------------------------------------------------
* With the enable high from the start there is no wake edge, so the kicks do
* nothing and the start-up branch alone must bring the reference up.
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
ren vdd en 100

* ------------------------------------------------------------------------------
* Reference, loaded by the three blocks that take its currents
* ------------------------------------------------------------------------------
vibr ibr ibr_in 0
xvbl  en vbl ibw ibr_in vdd 0 vbl_gen
xvwl  en vbl vrd ibw vwl vdd 0 vwl_gen
xbias en ibr vrd vpc vbi vbp vdd 0 sense_bias

.tran 1n {tstop} 0 {min(ramp_us*2n, 20n)}

.control
set num_threads=1
run

* the ramp ends 2 us before the end of the run
let end_to = time[length(time)-1]
let end_from = end_to - 0.2e-6
let ramp_end = end_to - 2e-6

* reference current into sense_bias over the last 0.2 us
let ibr_final = 1
meas tran ibr_final avg i(vibr) from=$&end_from to=$&end_to
if ibr_final > 0
  echo "error: reference current not measured"
  quit 1
end
let ibr_ua = -ibr_final*1e6
if ibr_ua < 0.3
  echo "error: the bias reference did not start ($&ibr_ua uA into IBR)"
  quit 1
end

* start time, from the end of the ramp to the last crossing of 90% of final
let ibr_level = -i(vibr)*1e6
let threshold = 0.9*ibr_ua
let t_start = -1
meas tran t_start when ibr_level=$&threshold cross=last
if t_start < 0
  echo "error: start time not measured"
  quit 1
end
let start_ns = (t_start - ramp_end)*1e9
if start_ns < 0
  let start_ns = 0
end
let vbl_final = -1
meas tran vbl_final avg v(vbl) from=$&end_from to=$&end_to
if vbl_final < 0
  echo "error: V_BL not measured"
  quit 1
end
echo "ibr_ua = $&ibr_ua"
echo "start_ns = $&start_ns"
echo "vbl_v = $&vbl_final"
quit 0
.endc
.end
