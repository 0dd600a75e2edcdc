vrd_loop  phase margin of the read level rail
* ==============================================================================
* vrd_loop.sp  phase margin of the read level rail
* ==============================================================================

.include ../build/netlist/sense_bias_open.spice

* ------------------------------------------------------------------------------
* Supplies and shared blocks
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
xvbl en vbl ibw ibr vdd 0 vbl_gen
xvwl en vbl vrd ibw vwl vdd 0 vwl_gen

* ------------------------------------------------------------------------------
* Loop broken at the gate of MN1
* ------------------------------------------------------------------------------
xbias en ibr vrd vpc vbi vbp vdd 0 srd fb sense_bias_open
lbreak srd fb 1e12
cinject fb drive 1
vdrive drive 0 0 ac 1

* ------------------------------------------------------------------------------
* Load: read replicas of vwl_gen above, and 16 idle csa on VBP, VBI and VPC
* ------------------------------------------------------------------------------
* The csa stand without their cells, whose latches stop the operating point
* from converging at ss; the VPC side is no part of this loop.
xcsa0 bl0 blb0 0 0 0 vbi vbp vpc cso0 csob0 vdd 0 csa
xcsa1 bl1 blb1 0 0 0 vbi vbp vpc cso1 csob1 vdd 0 csa
xcsa2 bl2 blb2 0 0 0 vbi vbp vpc cso2 csob2 vdd 0 csa
xcsa3 bl3 blb3 0 0 0 vbi vbp vpc cso3 csob3 vdd 0 csa
xcsa4 bl4 blb4 0 0 0 vbi vbp vpc cso4 csob4 vdd 0 csa
xcsa5 bl5 blb5 0 0 0 vbi vbp vpc cso5 csob5 vdd 0 csa
xcsa6 bl6 blb6 0 0 0 vbi vbp vpc cso6 csob6 vdd 0 csa
xcsa7 bl7 blb7 0 0 0 vbi vbp vpc cso7 csob7 vdd 0 csa
xcsa8 bl8 blb8 0 0 0 vbi vbp vpc cso8 csob8 vdd 0 csa
xcsa9 bl9 blb9 0 0 0 vbi vbp vpc cso9 csob9 vdd 0 csa
xcsa10 bl10 blb10 0 0 0 vbi vbp vpc cso10 csob10 vdd 0 csa
xcsa11 bl11 blb11 0 0 0 vbi vbp vpc cso11 csob11 vdd 0 csa
xcsa12 bl12 blb12 0 0 0 vbi vbp vpc cso12 csob12 vdd 0 csa
xcsa13 bl13 blb13 0 0 0 vbi vbp vpc cso13 csob13 vdd 0 csa
xcsa14 bl14 blb14 0 0 0 vbi vbp vpc cso14 csob14 vdd 0 csa
xcsa15 bl15 blb15 0 0 0 vbi vbp vpc cso15 csob15 vdd 0 csa

.control
set num_threads=1
let phase_margin_deg = -999
let unity_hz = -1
op
let loop_open = abs(v(srd) - v(fb))
if loop_open > 1m
  echo "error: no DC operating point, the loop break is $&loop_open V open"
  quit 1
end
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
