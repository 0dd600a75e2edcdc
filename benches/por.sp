* moclatch power detector bench: REFSET release and reference preset on a supply ramp

.param vdd=1.2 ramp_us=1

* supply ramp, then 2 us flat for the quiescent current
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd} {ramp_us*1u+1.5u} {vdd} {ramp_us*1u+2u} {vdd})
vpor vdd vdd_por 0

* footer off at power-up, so VSSA sits at its clamp
xfoot 0 vssa vdd 0 array_foot
xpor 0 vssa refset rst_n vdd_por 0 por

* reference row: bitlines exchanged and held at VDD, REF low
xref0  vdd vdd vssa refset vdd 0 cell4t
xref1  vdd vdd vssa refset vdd 0 cell4t
xref2  vdd vdd vssa refset vdd 0 cell4t
xref3  vdd vdd vssa refset vdd 0 cell4t
xref4  vdd vdd vssa refset vdd 0 cell4t
xref5  vdd vdd vssa refset vdd 0 cell4t
xref6  vdd vdd vssa refset vdd 0 cell4t
xref7  vdd vdd vssa refset vdd 0 cell4t
xref8  vdd vdd vssa refset vdd 0 cell4t
xref9  vdd vdd vssa refset vdd 0 cell4t
xref10 vdd vdd vssa refset vdd 0 cell4t
xref11 vdd vdd vssa refset vdd 0 cell4t
xref12 vdd vdd vssa refset vdd 0 cell4t
xref13 vdd vdd vssa refset vdd 0 cell4t
xref14 vdd vdd vssa refset vdd 0 cell4t
xref15 vdd vdd vssa refset vdd 0 cell4t

* idle rows of the sixteen columns on VSSA, bitlines at VDD
xarray0 vdd vdd vssa vssa vdd 0 array_load
xarray1 vdd vdd vssa vssa vdd 0 array_load
xarray2 vdd vdd vssa vssa vdd 0 array_load
xarray3 vdd vdd vssa vssa vdd 0 array_load
xarray4 vdd vdd vssa vssa vdd 0 array_load
xarray5 vdd vdd vssa vssa vdd 0 array_load
xarray6 vdd vdd vssa vssa vdd 0 array_load
xarray7 vdd vdd vssa vssa vdd 0 array_load
xarray8 vdd vdd vssa vssa vdd 0 array_load
xarray9 vdd vdd vssa vssa vdd 0 array_load
xarray10 vdd vdd vssa vssa vdd 0 array_load
xarray11 vdd vdd vssa vssa vdd 0 array_load
xarray12 vdd vdd vssa vssa vdd 0 array_load
xarray13 vdd vdd vssa vssa vdd 0 array_load
xarray14 vdd vdd vssa vssa vdd 0 array_load
xarray15 vdd vdd vssa vssa vdd 0 array_load

* logic reset pins, about 25 kit flops
xload rst_n 0 cap_cmim w=2u l=2u

.tran 1n {ramp_us*1u+2u} 0 {ramp_us*0.5n}
.csparam ramp_end={ramp_us*1u}
.csparam vdd_final={vdd}

.control
set num_threads=1
run

* the transient must reach its end
let t_end = time[length(time)-1]
if t_end < ramp_end + 1.99u
  echo "error: transient stopped at $&t_end s"
  quit 1
end

* release: REFSET a tenth of the way from VDD to VSSA, once the supply is up
let t_up = -1
meas tran t_up when v(vdd)=0.35 rise=1
if t_up < 0
  echo "error: supply never reached 0.35 V"
  quit 1
end
let gap = v(vdd) - v(refset) - 0.1*(v(vdd) - v(vssa))
let t_release = -1
meas tran t_release when gap=0 rise=1 from=$&t_up
if t_release < 0
  echo "error: REFSET never released"
  quit 1
end
let release_v = -1
meas tran release_v find v(vdd) at=$&t_release
let release_edges = 1
let t_again = -1
meas tran t_again when gap=0 fall=1 from=$&t_release
if t_again > 0
  let release_edges = release_edges + 1
end
let t_again = -1
meas tran t_again when gap=0 rise=2 from=$&t_up
if t_again > 0
  let release_edges = release_edges + 1
end

* logic reset: RST_N above half the supply, after the release
let reset_gap = v(rst_n) - v(vdd)/2
let t_reset = -1
meas tran t_reset when reset_gap=0 rise=last
if t_reset < 0
  echo "error: RST_N never released"
  quit 1
end
let reset_lag_ns = (t_reset - t_release)*1e9
let reset_v = -1
meas tran reset_v find v(vdd) at=$&t_reset
let low_before = 1
meas tran low_before max reset_gap from=$&t_up to=$&t_release
let reset_edges = 1
if low_before > 0
  let reset_edges = reset_edges + 1
end

* reference preset: DNB above DN by half the cell supply at the release
let vssa_release = -1
meas tran vssa_release find v(vssa) at=$&t_release
let preset_errors = 0
let preset_lost = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let split = 0*time - 1
  let split = v(xref{$k}.dnb) - v(xref{$k}.dn)
  let split_release = -1
  meas tran split_release find split at=$&t_release
  if split_release < (release_v - vssa_release)/2
    let preset_errors = preset_errors + 1
  end
  if split[length(time)-1] < (vdd_final - v(vssa)[length(time)-1])/2
    let preset_lost = preset_lost + 1
  end
end

* detector supply current, settled, 1.5 to 2 us after the ramp
let iq_from = ramp_end + 1.5u
let iq_to = ramp_end + 2u
let iq_avg = -1
meas tran iq_avg avg i(vpor) from=$&iq_from to=$&iq_to
if iq_avg < 0
  echo "error: detector supply current not measured"
  quit 1
end
let iq_ua = iq_avg*1e6

echo "release_v = $&release_v"
echo "release_edges = $&release_edges"
echo "reset_v = $&reset_v"
echo "reset_lag_ns = $&reset_lag_ns"
echo "reset_edges = $&reset_edges"
echo "preset_errors = $&preset_errors"
echo "preset_lost = $&preset_lost"
echo "iq_ua = $&iq_ua"
quit 0
.endc

.end
