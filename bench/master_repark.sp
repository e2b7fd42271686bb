master dll re-park of 16 lanes and their side comparisons
.include spice/master_dll.sp
.include spice/dline.sp
.include spice/sampler.sp
.include spice/side_comparator.sp
.param ui=625p edge=40p vpark_start=0.81 park_on=1 word=10n high_end=0.2 low_end=0.14 clock_delay=100p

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

vrst rst 0 0

* master from its settled vpark
* The counter's flops and the detector start in the state of a locked master. From the operating point
* alone the detector was armed with no start pulse behind it, the first update was taken as a lost edge,
* and the kick lifted vpark by 160 mV at tt.
xdut clk clk_b rst vpark lock vdd 0 master_dll
.ic v(vpark)={vpark_start}
.ic v(xdut.a)=0 v(xdut.b)=0 v(xdut.arm)=0 v(xdut.up)=0 v(xdut.dn)=0 v(xdut.stuck)=0

* sequencer's shortest sleep
* park rises with rx_en falling on one word clock, rx_en rises on the next and park falls two later
vpark_in park_s 0 pwl(0 0 {park_on} 0 {park_on+edge} {vdd} {park_on+3*word} {vdd} {park_on+3*word+edge} 0)
rpark_in park_s park 150
ven_in en_s 0 pwl(0 {vdd} {park_on} {vdd} {park_on+edge} 0 {park_on+word} 0 {park_on+word+edge} {vdd})
ren_in en_s en 150

* word clock and the side judgement
* clk_word rises a flop's delay after every sixteenth clk edge, as the deserialiser gives it. side_en is
* the logic's registered window, high for two word clocks in the burst, so the comparators evaluate on
* two clk_word edges.
vword clk_word 0 pulse(0 {vdd} {1n+clock_delay} {edge} {edge} {word/2-edge} {word})
vside side_en 0 pwl(0 0 {park_on+4*word+1n+2*clock_delay} 0 {park_on+4*word+1n+2*clock_delay+edge} {vdd}
+ {park_on+6*word+1n+2*clock_delay} {vdd} {park_on+6*word+1n+2*clock_delay+edge} 0)

* burst
* After the release each group's own pump moves its vctl off vpark, the long group down and the short
* group up, as a lane's relock does, so that the comparators see a clear side.
vburst burst 0 pwl(0 0 {park_on+3*word+2n} 0 {park_on+3*word+2n+edge} {vdd} {park_on+3*word+2.6n} {vdd} {park_on+3*word+2.6n+edge} 0)

* 16 lanes
* Each lane is its pump, its line's bias, which hangs the floor device's gate on vpark, and its side
* comparator with its clock gate. Nine lanes start at the long end of the locked range and seven at the
* short end, and the lanes of one group are one instance with m. ngspice applies an instance's m only
* to kit devices that carry an m of their own, so every device line of cp, dl_bias, clock_gate,
* side_comparator and sampler_core must carry one. The operating point below checks the first two. The
* comparators and gates have a supply of their own, because a comparator's set-reset latch can sit at
* its balance point in the operating point and draw a current that says nothing of m.
* The ends lie 0.14 V below and 0.2 V above vpark, which covers the line's 2 UI and 1 UI at tt, ss and ff.
vdd_long vdd_long 0 {vdd}
vdd_short vdd_short 0 {vdd}
vdd_side vdd_side 0 {vdd}
xlong_bias vctl_long en vn_long vp_long icp_long vpark vdd_long 0 dl_bias m=9
xlong_pump 0 burst 0 0 icp_long park vpark vctl_long park_out_long vdd_long 0 cp m=9
xlong_gate clk_word side_en side_clk_long vdd_side 0 clock_gate m=9
xlong_side vctl_long park_out_long side_clk_long side_long vdd_side 0 side_comparator m=9
xshort_bias vctl_short en vn_short vp_short icp_short vpark vdd_short 0 dl_bias m=7
xshort_pump burst 0 0 0 icp_short park vpark vctl_short park_out_short vdd_short 0 cp m=7
xshort_gate clk_word side_en side_clk_short vdd_side 0 clock_gate m=7
xshort_side vctl_short park_out_short side_clk_short side_short vdd_side 0 side_comparator m=7
.ic v(vctl_long)={vpark_start-low_end} v(vctl_short)={vpark_start+high_end}

.option method=gear chgtol=1e-15
.csparam supply_level={vdd}
.csparam word_period={word}
.csparam word_start={1n+clock_delay}
.save v(vpark) v(vctl_long) v(vctl_short) i(vdd_long) i(vdd_short) v(lock) v(side_clk_long) v(side_long) v(side_short)

.control
set num_threads=1

* accumulators, made before the first tran
let period = 4 * 625e-12
let limit = 100e-12
let piece = 30e-9
let found = 0
let supply = supply_level
let vpark_now = 0.81
let late = 0
let settled = -1
let drift = 1e3
let peak = 0
let recovery = 1e3
let repark_error = 1e3
let follow_error = 1e3
let park_time = 70e-9
let release_time = 30e-9
let run_time = 70e-9
let band = 5e-3
let window_avg = 0
let vctl_long_end = 0
let vctl_short_end = 0
let scaling = 0
let stop_time = 0
let settle_from = 0
let settle_half = 0
let first_half = 0
let second_half = 0
let vmax = 0
let vmin = 0
let scan = 0
let window_from = 0
let window_to = 0
let release_at = 0
let release_from = 0
let vpark_release = 0
let word = word_period
let first_rise = 0
let edge_time = 0
let after_from = 0
let after_to = 0
let read_at = 0
let before = 0
let after = 0
let step = 0
let largest_step = 1e3
let ripple = 1e3
let ripple_from = 0
let ripple_high = -1e3
let ripple_low = 1e3
let edge_count = 0
let lock_low = -1
let lock_flag = 0
let lock_return = 1e3
let lock_level = 0
let side_long_level = -1
let side_short_level = -1
let decisions = 0
let clock_high = -1
let stray_high = -1

* the groups' supply currents at the operating point must stand as 9 to 7
op
let scaling = i(vdd_long) / i(vdd_short) * 7 / 9
if abs(scaling - 1) gt 1e-3
  echo "error: the lane groups draw $&scaling of 9 to 7, so m does not reach every device of cp and dl_bias"
  echo repark_vpark_v = 1000
  echo repark_settle_drift_mv = 1000
  echo repark_disturbance_mv = 1000
  echo repark_recovery_ns = 1000
  echo repark_error_mv = 1000
  echo repark_follow_mv = 1000
  echo repark_lock_return_ns = 1000
  echo side_vpark_ripple_mv = 1000
  echo side_vpark_step_mv = 1000
  echo side_decisions = 0
  echo side_lock_flag = 0
  quit 1
end

* master alone near its lock point, lanes released
* One piece from 0.81 V lands within a few millivolts of the lock point at every corner, and the lanes'
* ends are set about it. The park run then starts there and parks only after 70 ns, because at ss its
* first update is a long Up that lifts vpark by about 23 mV, which takes some 60 ns to die away.
alterparam vpark_start = $&vpark_now
alterparam park_on = 1
reset
tran $&limit $&piece 0 $&limit
let late = 1e3
meas tran late avg v(vpark) from=25n to=27.5n
if late gt 0 & late lt supply
  let vpark_now = late
  let found = 1
end
echo repark_piece_v = $&vpark_now

* park, release and burst
alterparam vpark_start = $&vpark_now
alterparam park_on = $&park_time
let stop_time = park_time + run_time
reset
tran $&limit $&stop_time 0 $&limit

* settled value over the last four updates before the park, and its drift between their halves
let settle_from = park_time - 4 * period
let settle_half = park_time - 2 * period
let settled = -1
let first_half = 1e3
let second_half = -1e3
meas tran settled avg v(vpark) from=$&settle_from to=$&park_time
meas tran first_half avg v(vpark) from=$&settle_from to=$&settle_half
meas tran second_half avg v(vpark) from=$&settle_half to=$&park_time
let drift = abs(second_half - first_half) * 1e3

* disturbance: the farthest point from settled while parked
let release_at = park_time + release_time
let vmax = 1e3
let vmin = -1e3
meas tran vmax max v(vpark) from=$&park_time to=$&release_at
meas tran vmin min v(vpark) from=$&park_time to=$&release_at
let peak = max(abs(vmax - settled), abs(vmin - settled)) * 1e3

* recovery: vpark averaged over one update period, scanned back from the release in 0.5 ns steps
* The moving average leaves out the pump's own ripple of about 3 mV within each update.
let scan = release_at - period / 2
let recovery = -1
while scan gt park_time
  let window_from = scan - period / 2
  let window_to = scan + period / 2
  let window_avg = 1e3
  meas tran window_avg avg v(vpark) from=$&window_from to=$&window_to
  if abs(window_avg - settled) gt band
    let recovery = (scan - park_time) * 1e9
    let scan = 0
  end
  let scan = scan - 0.5e-9
end
if recovery lt 0
  let recovery = 0
end
if recovery * 1e-9 ge release_time - period
  let recovery = 1e3
end

* error and following at the sequencer's release, 30 ns after the park
let release_from = release_at - period
let vpark_release = 1e3
let vctl_long_end = -1e3
let vctl_short_end = -1e3
meas tran vpark_release avg v(vpark) from=$&release_from to=$&release_at
meas tran vctl_long_end find v(vctl_long) at=$&release_at
meas tran vctl_short_end find v(vctl_short) at=$&release_at
let repark_error = abs(vpark_release - settled) * 1e3
let follow_error = max(abs(vctl_long_end - vpark_release), abs(vctl_short_end - vpark_release)) * 1e3

* side judgement: the gated clock's two rising and two falling edges follow the word clock's edges
* five and six word clocks after the park
let first_rise = park_time + 5 * word + word_start
let edge_count = 0
let largest_step = 0
while edge_count lt 4
  let edge_time = first_rise + edge_count * word / 2
  let window_from = edge_time - period
  let after_from = edge_time + 0.4e-9
  let after_to = after_from + period
  let before = 1e3
  let after = -1e3
  meas tran before avg v(vpark) from=$&window_from to=$&edge_time
  meas tran after avg v(vpark) from=$&after_from to=$&after_to
  let step = abs(after - before) * 1e3
  if step gt largest_step
    let largest_step = step
  end
  let edge_count = edge_count + 1
end

* ripple: vpark averaged over one update, from two updates before the first edge to the end
let ripple_from = first_rise - 2 * period
let scan = ripple_from
let ripple_high = -1e3
let ripple_low = 1e3
while scan le stop_time - period
  let window_to = scan + period
  let window_avg = 1e3
  meas tran window_avg avg v(vpark) from=$&scan to=$&window_to
  if window_avg gt ripple_high
    let ripple_high = window_avg
  end
  if window_avg lt ripple_low
    let ripple_low = window_avg
  end
  let scan = scan + 0.25e-9
end
let ripple = (ripple_high - ripple_low) * 1e3

* the gated clock must pulse in the window and stay low before it
let clock_high = -1
let stray_high = 1e3
let window_to = first_rise + word
let window_from = first_rise - word / 2
meas tran clock_high max v(side_clk_long) from=$&first_rise to=$&window_to
meas tran stray_high max v(side_clk_long) from=$&park_time to=$&window_from
let read_at = stop_time - 1e-9
let side_long_level = -1
let side_short_level = -1
meas tran side_long_level find v(side_long) at=$&read_at
meas tran side_short_level find v(side_short) at=$&read_at
let decisions = (side_long_level lt supply / 2) + (side_short_level gt supply / 2)
if clock_high lt supply / 2 | stray_high gt supply / 2
  echo "error: the gated comparator clock did not pulse in the judge window alone"
  let largest_step = 1e3
  let ripple = 1e3
  let decisions = 0
end

* master's lock flag, high from the release to the end
let lock_low = -1
meas tran lock_low min v(lock) from=$&release_at to=$&stop_time
let lock_flag = lock_low gt supply / 2

* the flag's return after the park: the last time before the release at which it was low, scanned back
* in 0.5 ns steps
let lock_return = 1e3
if lock_flag
  let lock_return = 0
  let scan = release_at
  while scan gt park_time
    let lock_level = -1
    meas tran lock_level find v(lock) at=$&scan
    if lock_level lt supply / 2
      let lock_return = (scan - park_time) * 1e9 + 0.5
      let scan = 0
    end
    let scan = scan - 0.5e-9
  end
end

* a master still moving before the park gives no settled value
if found eq 0 | drift gt 1 | settled lt 0
  echo "error: the master was not settled before the park (drift $&drift mV over two updates)"
  let peak = 1e3
  let recovery = 1e3
  let repark_error = 1e3
  let follow_error = 1e3
  let largest_step = 1e3
  let ripple = 1e3
  let lock_flag = 0
  let lock_return = 1e3
  let decisions = 0
end
echo repark_vpark_v = $&settled
echo repark_settle_drift_mv = $&drift
echo repark_disturbance_mv = $&peak
echo repark_recovery_ns = $&recovery
echo repark_error_mv = $&repark_error
echo repark_follow_mv = $&follow_error
echo repark_lock_return_ns = $&lock_return
echo side_vpark_ripple_mv = $&ripple
echo side_vpark_step_mv = $&largest_step
echo side_decisions = $&decisions
echo side_lock_flag = $&lock_flag
.endc
.end
