vbl_loop  phase margin of the write bitline level loop
* ==============================================================================
* vbl_loop.sp  phase margin of the write bitline level loop
* ==============================================================================

.include ../build/netlist/vbl_gen_open.spice

* ------------------------------------------------------------------------------
* Supplies and shared blocks
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
xvwl  en vbl vrd ibw vwl vdd 0 vwl_gen
xbias en ibr vrd vpc vbi vbp vdd 0 sense_bias

* ------------------------------------------------------------------------------
* Loop broken at the inverting input of the ota, behind the divider
* ------------------------------------------------------------------------------
* The rail keeps its reservoir, its wake capacitor and the compensated divider.
xvbl en vbl ibw ibr vdd 0 fb fbo vbl_gen_open
lbreak fb fbo 1e12
cinject fbo drive 1
vdrive drive 0 0 ac 1

* KLU finds no operating point of this loop at ss; the sparse solver does.
.option sparse

* ------------------------------------------------------------------------------
* Rail load: 16 idle write drivers and the write replica of vwl_gen
* ------------------------------------------------------------------------------
xwd0 0 0 vdd vdd vbl vdd 0 write_driver
xwd1 0 0 vdd vdd vbl vdd 0 write_driver
xwd2 0 0 vdd vdd vbl vdd 0 write_driver
xwd3 0 0 vdd vdd vbl vdd 0 write_driver
xwd4 0 0 vdd vdd vbl vdd 0 write_driver
xwd5 0 0 vdd vdd vbl vdd 0 write_driver
xwd6 0 0 vdd vdd vbl vdd 0 write_driver
xwd7 0 0 vdd vdd vbl vdd 0 write_driver
xwd8 0 0 vdd vdd vbl vdd 0 write_driver
xwd9 0 0 vdd vdd vbl vdd 0 write_driver
xwd10 0 0 vdd vdd vbl vdd 0 write_driver
xwd11 0 0 vdd vdd vbl vdd 0 write_driver
xwd12 0 0 vdd vdd vbl vdd 0 write_driver
xwd13 0 0 vdd vdd vbl vdd 0 write_driver
xwd14 0 0 vdd vdd vbl vdd 0 write_driver
xwd15 0 0 vdd vdd vbl vdd 0 write_driver

.control
set num_threads=1
let phase_margin_deg = -999
let unity_hz = -1
op
let loop_open = abs(v(fb) - v(fbo))
if loop_open > 1m
  echo "error: no DC operating point, the loop break is $&loop_open V open"
  quit 1
end
ac dec 40 0.01 1g
let gain_db = vdb(fb)
let phase = 180 + 180/pi*cph(-v(fb))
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
