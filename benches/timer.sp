* moclatch timer bench: pulse widths of reads and writes in consecutive cycles
* ==============================================================================
* timer.sp  pulse_timer on kit cells through a read and write sequence
* ==============================================================================

.include ../build/logic/pulse_timer.spice

.param vdd=1.2

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* Accesses at 50 MHz from 20 ns in the order W W W R R W, so that a write
* follows one and two writes and a read, and a read a write and a read. WEN
* changes at the falling edge before each access edge.

vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
xbrst rst rst_src vdd 0 sg13g2_buf_1
vreq req_src 0 {vdd}
xbreq req req_src vdd 0 sg13g2_buf_1
vclk clk_src 0 pulse(0 {vdd} 19.95n 100p 100p 9.9n 20n)
xbclk clk clk_src vdd 0 sg13g2_buf_2
vwen wen_src 0 pwl(0 0 69.95n 0 70.05n {vdd} 109.95n {vdd} 110.05n 0)
xbwen wen wen_src vdd 0 sg13g2_buf_1

xtimer vdd 0 clk rst req wen read_pulse equalize_pulse row_pulse reference_pulse
+ word_pulse sense_pulse stop_pulse write_pulse pulse_timer

* clamp stage of the logic
xbrd rd_en read_pulse vdd 0 sg13g2_buf_4
xbeq eq equalize_pulse vdd 0 sg13g2_buf_4
xbrw rw_en row_pulse vdd 0 sg13g2_buf_4
xbrf ref_en reference_pulse vdd 0 sg13g2_buf_4
xbsa sae sense_pulse vdd 0 sg13g2_buf_4
xbwr wr_en write_pulse vdd 0 sg13g2_buf_4
xbwe w_en word_pulse vdd 0 sg13g2_buf_4
xbst rset stop_pulse vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each pulse's area over VDD is integrated across the cycle of each access,
* so a runt, a lost pulse or one that runs into the next cycle all show, and
* the area does not depend on where the time points fall. Every repeat is
* compared with the first access of its kind, and a ratio under 1 in either
* direction counts.

.tran 5p 141n 0 50p

.control
set num_threads=1
run

let tlast = time[length(time) - 1]
if tlast < 140n
  echo "error: the transient stopped early"
  quit 1
end

let supply = v(vdd)[length(time) - 1]

* cycle start times of the writes and of the reads
compose write_edges values 20n 40n 60n 120n
compose read_edges values 80n 100n

* RW_EN carries WL_RW in both kinds of access
set signals = ( wr_en rw_en w_en rd_en rw_en ref_en sae )
compose in_write values 1 1 1 0 0 0 0

let write_repeat = 10
let read_repeat = 10
foreach i 1 2 3 4 5 6 7
  set signal = $signals[$i]
  let index = $i - 1
  if in_write[index] = 1
    set access = write
    let edges = write_edges
  else
    set access = read
    let edges = read_edges
  end
  let first = -1
  foreach k 0 1 2 3
    if $k < length(edges)
      let start = edges[$k]
      let stop = start + 20n
      let area = -1
      meas tran area integ v($signal) from=$&start to=$&stop
      if area < 0
        echo "error: $signal was not measured in $access $k"
        quit 1
      end
      let width_ns = area / supply * 1e9
      echo "{$signal}_{$access}{$k}_ns = $&width_ns"
      if first < 0
        let first = width_ns
        if first <= 0
          echo "error: no $signal pulse in the first $access"
          quit 1
        end
      else
        let ratio = min(width_ns / first, first / max(width_ns, 1e-6))
        if in_write[index] = 1
          let write_repeat = min(write_repeat, ratio)
        else
          let read_repeat = min(read_repeat, ratio)
        end
      end
    end
  end
end
echo "write_repeat = $&write_repeat"
echo "read_repeat = $&read_repeat"
quit 0
.endc

.end
