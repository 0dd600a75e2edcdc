vwl_loop  phase margin of the wordline level loop
* ==============================================================================
* vwl_loop.sp  phase margin of the wordline level loop
* ==============================================================================

* Supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
vmid midsrc 0 {0.30*vdd}
rmid midsrc mid 750k
xbias en vbl ibw ibr vdd 0 vbl_gen
xibr ibr ibr 0 0 sg13_lv_nmos w=2u l=2u ng=1

* Loop broken at the inverting input
xota mid fb vwl en ibw vdd 0 ota
lbreak vwl fb 1e12
cinject fb drive 1
vdrive drive 0 0 ac 1

* Rail load: decoupling capacitor of vwl_gen and the drain area of 17 drivers
xdec vwl 0 cap_cmim w=130u l=130u
cdrivers vwl 0 1p

.control
set num_threads=1
let phase_margin_deg = -999
let unity_hz = -1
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
