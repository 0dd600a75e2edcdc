* ==============================================================================
* retention_check.inc  cells of array_full that lost their state
* ==============================================================================
* The deck sets t_start and t_end and has run its transient. A cell is lost
* when its split at t_end has another sign than at t_start, or is under half
* of the supply across it (the lower bitline of its column over VSSA). The
* cells sit in the drawn sense column, which runs flat from its extraction,
* so their nodes are named as extracted.

.control
let tlast = time[length(time) - 1]
if tlast < t_end
  echo "error: the transient stopped before the retention check"
  quit 1
end

let retention_errors = 0
let split_min = 10
let supply_min = 10
let vssa_end = -1
meas tran vssa_end find v(vssa) at=$&t_end
if vssa_end < 0
  echo "error: VSSA was not measured"
  quit 1
end
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bl_end = -1
  let blb_end = -1
  meas tran bl_end find v(xarray.xcol{$col}.bl) at=$&t_end
  meas tran blb_end find v(xarray.xcol{$col}.blb) at=$&t_end
  if (bl_end < 0) or (blb_end < 0)
    echo "error: a bitline of column $col was not measured"
    quit 1
  end
  let supply = min(bl_end, blb_end) - vssa_end
  if supply <= 0
    echo "error: no retention supply across column $col"
    quit 1
  end
  let supply_min = min(supply_min, supply)
  foreach cell xc0 xc1 xc2 xc3 xc4 xc5 xc6 xc7 xc8 xc9 xc10 xc11 xc12 xc13 xc14 xc15 xref
    let split = v(xarray.xcol{$col}.xsc.{$cell}_dn) - v(xarray.xcol{$col}.xsc.{$cell}_dnb)
    let split_start = 10
    let split_end = 10
    meas tran split_start find split at=$&t_start
    meas tran split_end find split at=$&t_end
    if (split_start = 10) or (split_end = 10)
      echo "error: the split of $cell in column $col was not measured"
      quit 1
    end
    let ratio = abs(split_end) / supply
    if (split_start * split_end <= 0) or (ratio < 0.5)
      let retention_errors = retention_errors + 1
    end
    let split_min = min(split_min, ratio)
  end
end
let split_min_pct = split_min * 100
let retention_mv = supply_min * 1000
echo "retention_errors = $&retention_errors"
echo "split_min_pct = $&split_min_pct"
echo "retention_mv = $&retention_mv"
.endc
