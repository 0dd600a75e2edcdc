vwl_loop  phase margin of the wordline level loop
* ==============================================================================
* vwl_loop.sp  phase margin of the wordline level loop
* ==============================================================================

.include ../build/netlist/vwl_gen_open.spice

* ------------------------------------------------------------------------------
* Supplies and shared blocks
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
xvbl  en vbl ibw ibr vdd 0 vbl_gen
xbias en ibr vrd vpc vbi vbp vdd 0 sense_bias
xfoot en vssa vdd 0 array_foot

* ------------------------------------------------------------------------------
* Loop broken at the inverting input of the ota
* ------------------------------------------------------------------------------
* The rail keeps its decoupling and its wake capacitor behind the share switch.
xvwl en vbl vrd ibw vwl vdd 0 fb vwl_gen_open
lbreak vwl fb 1e12
cinject fb drive 1
vdrive drive 0 0 ac 1

* ------------------------------------------------------------------------------
* Rail load: 17 idle wordline drivers
* ------------------------------------------------------------------------------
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

.control
set num_threads=1
let phase_margin_deg = -999
let unity_hz = -1
op
let loop_open = abs(v(vwl) - v(fb))
if loop_open > 1m
  echo "error: no DC operating point, the loop break is $&loop_open V open"
  quit 1
end
ac dec 40 0.01 1g
let gain_db = vdb(vwl)
let phase = 180 + 180/pi*cph(-v(vwl))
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
