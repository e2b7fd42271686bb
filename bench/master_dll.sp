master dll lock from both ends and around lock, and its lock flag
.include spice/master_dll.sp
.include spice/dline.sp
.param ui=625p edge=40p release=10n vstart=0.9 reset_level=0

* clock from a complementary pair of inverters
* B sources of time set no breakpoints, which would cut the step after every edge
bclkp clkp_s 0 v={vdd/2}*(1+tanh(7*sin(6.283185307*(time-1e-9)/{ui})))
bclkn clkn_s 0 v={vdd/2}*(1-tanh(7*sin(6.283185307*(time-1e-9)/{ui})))
rclkp clkp_s clkp_in 100
rclkn clkn_s clkn_in 100
xclk_p clk clkn_in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclk_n clk clkn_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclkb_p clk_b clkp_in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclkb_n clk_b clkp_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
vdd vdd 0 {vdd}

* reset, held for the short-end start only
vrst rst_s 0 pwl(0 {reset_level} {release} {reset_level} {release+edge} 0)
rrst rst_s rst 150

xdut clk clk_b rst vpark lock vdd 0 master_dll

* lane load
* A released lane's pump hangs only its follower's input device on vpark. The follower stays biased,
* so the bench carries that device on half the tail, as in the balanced pair, with the follower's own
* reference.
xlane_ref lane_bias 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlane_diode lane_bias lane_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlane_inp vdd vpark lane_tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlane_tail lane_tail lane_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ic v(vpark)={vstart}
.option method=gear chgtol=1e-15 klu
.csparam supply_level={vdd}
.save v(vpark) v(lock) v(xdut.start) v(xdut.data) v(xdut.window)

.control
set num_threads=1
let supply = supply_level
let ui = 625e-12
let period = 4 * ui
let updates = 30
let starts = 4
let results = 0 * vector(starts)
let locked = 0 * vector(starts)
let lock_times = 0 * vector(starts)
let flag_high = 0 * vector(starts)
let flag_low = 0 * vector(starts)
let entries = 0 * vector(starts)
let finals = 0 * vector(starts)
let delays = 0 * vector(updates)
let vlock_kept = 0 * vector(2)
let stops = 200e-9 + 0 * vector(starts)
let k = 0

* starts: the short end by reset, the long end (vpark at vss), and the lock point plus and minus 0.3 v.
* The ends run 200 ns and the others 150 ns, at least 50 ns past the slowest lock time of each.
let stops[2] = 150e-9
let stops[3] = 150e-9
while k lt starts
  if k eq 0
    alterparam reset_level = $&supply
    alterparam vstart = 0
  end
  if k eq 1
    alterparam reset_level = 0
    alterparam vstart = 0
  end
  if k eq 2
    let trial = vlock_kept[0] + 0.3
    alterparam vstart = $&trial
  end
  if k eq 3
    let trial = vlock_kept[0] - 0.3
    alterparam vstart = $&trial
  end
  reset
  let stop = stops[k]
  tran 20p $&stop 0 20p
  let half = supply / 2
  let i = 0
  let missing = 0
  while i lt updates
    let t = stop - (updates - i + 1) * period
    let edge_in = -1
    let edge_out = -1
    meas tran edge_in when v(xdut.start)=$&half rise=1 td=$&t
    meas tran edge_out when v(xdut.data)=$&half rise=1 td=$&edge_in
    if edge_in lt 0 | edge_out lt 0 | edge_out gt edge_in + 4 * ui
      let missing = missing + 1
      let delays[i] = 1e3
    else
      let delays[i] = (edge_out - edge_in) / ui
    end
    let i = i + 1
  end

  * settled: the last ten updates within 0.01 ui of their mean
  let final = mean(delays[updates - 10, updates - 1])
  let spread = vecmax(abs(delays[updates - 10, updates - 1] - final))
  let finals[k] = final
  let results[k] = abs(final - 1.5)
  if missing eq 0 & spread lt 0.01 & abs(final - 1.5) lt 0.1
    let locked[k] = 1
  end

  * lock time: after the start, the first update from which the delay stays within 0.02 ui of final
  let lock_time = 1e6
  let t_start = 0
  if k eq 0
    let t_start = 10e-9
  end
  let scan = stop - 2 * period
  let last_bad = -1
  while scan gt t_start
    let edge_in = -1
    let edge_out = -1
    meas tran edge_in when v(xdut.start)=$&half rise=1 td=$&scan
    meas tran edge_out when v(xdut.data)=$&half rise=1 td=$&edge_in
    if edge_in lt 0 | edge_out lt 0 | edge_out gt edge_in + 4 * ui
      let last_bad = scan
      let scan = 0
    else
      if abs((edge_out - edge_in) / ui - final) gt 0.02
        let last_bad = scan
        let scan = 0
      end
    end
    let scan = scan - 4 * period
  end
  if locked[k] eq 1 & last_bad gt 0
    let lock_time = (last_bad - t_start) * 1e9
  end
  let lock_times[k] = lock_time

  * window entry: the delay of the first of four updates in a row that the flag's window takes in,
  * as 1 ui when there is none. A start edge is always found, and a data edge whenever the window is high.
  let entry = 1
  let run = 0
  let first = 0
  let scan = t_start
  while scan lt stop - 2 * period
    let edge_in = -1
    meas tran edge_in when v(xdut.start)=$&half rise=1 td=$&scan
    let t_window = edge_in + 3.5 * ui
    let inside = 0
    meas tran inside find v(xdut.window) at=$&t_window
    if inside gt half
      if run eq 0
        let first = edge_in
      end
      let run = run + 1
    else
      let run = 0
    end
    if run eq 4
      let edge_out = -1
      meas tran edge_out when v(xdut.data)=$&half rise=1 td=$&first
      if edge_out gt first
        let entry = abs((edge_out - first) / ui - 1.5)
      end
      let scan = 1
    else
      let scan = edge_in + period / 2
    end
    if edge_in lt 0
      let scan = 1
    end
  end
  let entries[k] = entry

  * flag: high at the end, low 5 ns after a start at an end
  let flag_end = -1
  let flag_early = 2
  let t_early = t_start + 5e-9
  let flag_from = stop - 5e-9
  meas tran flag_end avg v(lock) from=$&flag_from to=$&stop
  meas tran flag_early find v(lock) at=$&t_early
  if flag_end gt half
    let flag_high[k] = 1
  end
  if flag_early lt half
    let flag_low[k] = 1
  end
  if k eq 0
    let vlock_found = -1
    let vlock_from = stop - 20e-9
    meas tran vlock_found avg v(vpark) from=$&vlock_from to=$&stop
    let vlock_kept[0] = vlock_found
  end
  echo "start $&k: vstart, final delay (ui), missing, spread, lock time (ns), flag end, flag early, window entry (ui from 1.5) = $&final $&missing $&spread $&lock_time $&flag_end $&flag_early $&entry"
  destroy all
  setplot const
  let k = k + 1
end

let error_ui = vecmax(results)
let starts_locked = 0
let flag_correct = 1
let i = 0
while i lt starts
  let starts_locked = starts_locked + locked[i]
  if locked[i] eq 1 & flag_high[i] eq 0
    let flag_correct = 0
  end
  if i lt 2 & flag_low[i] eq 0
    let flag_correct = 0
  end
  let i = i + 1
end
let worst_lock_ns = vecmax(lock_times)
let window_short = entries[0]
if entries[2] gt window_short
  let window_short = entries[2]
end
let window_long = entries[1]
if entries[3] gt window_long
  let window_long = entries[3]
end
echo mdll_park_error_ui = $&error_ui
echo mdll_starts_locked = $&starts_locked
echo mdll_starts = $&starts
echo mdll_lock_flag = $&flag_correct
echo mdll_lock_time_ns = $&worst_lock_ns
echo mdll_window_short_ui = $&window_short
echo mdll_window_long_ui = $&window_long
let vpark_found = vlock_kept[0]
echo mdll_vpark_v = $&vpark_found

.endc
.end
