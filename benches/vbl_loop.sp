vbl_loop  phase margin of the write bitline level loop
* ==============================================================================
* vbl_loop.sp  phase margin of the write bitline level loop
* ==============================================================================

* Supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrd rdsrc 0 {vdd-0.04}
rrd rdsrc vrd 10
vref refsrc 0 {0.325*vdd}
rref refsrc ref 100k
xbias en vblspare ibw ibr vdd 0 vbl_gen

* Loop broken at the inverting input, behind the gain-of-two divider
xota ref fb vbl en ibr vdd 0 ota
xtop vbl tap 0 rhigh w=0.5u l=100u m=1 b=0
xbot tap 0 0 rhigh w=0.5u l=100u m=1 b=0
lbreak tap fb 1e12
cinject fb drive 1
vdrive drive 0 0 ac 1

* Rail load: reservoir of vbl_gen, the write replica of vwl_gen and 16 write drivers
xres vbl 0 cap_cmim w=100u l=100u
xgen en vbl vrd ibw vwl vdd 0 vwl_gen
cdrivers vbl 0 1p

.control
set num_threads=1
let phase_margin_deg = -999
let unity_hz = -1
ac dec 40 0.01 1g
let gain_db = vdb(tap)
let phase = 180 + 180/pi*cph(-v(tap))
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
