clkdist: clock distribution skew with the lane's clock loads, from two drives
.include spice/master_dll.sp
.include spice/dline.sp

.param ui=625p edge=40p start=0.5n vtx=1.8

vsupply vdd 0 {vdd}

* this lane's loads on clk and clk_b
* The master DLL is held in reset, which parks it at its short end but leaves its flops clocked.
* The detectors are held in reset too, their clock chains toggle regardless. The deserialiser's 13 flop
* clock inputs on clk stand as gates alone, since one lane of 16 moves the edges by well under a ps.
.subckt lane_clock_loads clk clk_b vdd vss
rmaster_reset vdd master_reset 1k
xmaster clk clk_b master_reset vpark master_lock vdd vss master_dll
xpd_rise clk_b vss vss vdd up_r dn_r vdd vss pd
xpd_fall clk_b vdd vdd vdd up_f dn_f vdd vss pd
xsampler vdd vss clk q vdd vss sampler
xdeserclk_n vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 m=13 ad=0.51 as=0.51 pd=4.08 ps=4.08
xdeserclk_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 m=13 ad=0.59 as=0.59 pd=4.66 ps=4.66
xdeserd_n vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeserd_p vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends lane_clock_loads

* loop bench drive
* two complementary sources, each through 50 ohm and an inverter, as in bench loop
vclock_p clock_a 0 pulse({vdd} 0 {start+ui/2-edge/2} {edge} {edge} {ui/2-edge} {ui})
vclock_n clock_b 0 pulse(0 {vdd} {start+ui/2-edge/2} {edge} {edge} {ui/2-edge} {ui})
rclock_p clock_a clock_pin 50
rclock_n clock_b clock_nin 50
xclockp_p clk_p clock_pin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockp_n clk_p clock_pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockn_p clk_n clock_nin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockn_n clk_n clock_nin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdist clk_p clk_n clk clk_b vdd 0 clk_dist
xloads clk clk_b vdd 0 lane_clock_loads

* lane front end drive
* 0.33 vpp of 1.6 ghz sine at the clock pad, from the transmitter's 1.8 v through 50 ohm, as in
* bench rxfront, into the clock path of rx_lane
vfront_source front_source 0 sin({vtx/2} 0.33 1.6g)
rfront_source front_source front_pad 50
xfront_term front_pad front_vref vdd 0 vdd 0 rx_term
xfront_vref front_pad front_vref vdd 0 vref_gen
xfront_amp front_pad front_vref vdd 0 0 0 0 0 0 0 front_clk_p front_clk_n vdd 0 rx_amp
xfront_dist front_clk_p front_clk_n front_clk front_clk_b vdd 0 clk_dist
xfront_loads front_clk front_clk_b vdd 0 lane_clock_loads

.option method=gear chgtol=1e-16
.save v(vdd) v(clk) v(clk_b) v(front_clk) v(front_clk_b)

.control
set num_threads=1

* accumulators, made before the tran
let sentinel = -1
let cycles = 8
let failed = 0
let rise_skew_sum = 0
let fall_skew_sum = 0
let front_rise_skew_sum = 0
let front_fall_skew_sum = 0
let skew_worst = 0
let clk_high = 99
let clk_low = -99
let clk_b_high = 99
let clk_b_low = -99
let front_clk_high = 99
let front_clk_low = -99
let front_clk_b_high = 99
let front_clk_b_low = -99
let clk_fall = sentinel
let clk_rise = sentinel
let clkb_rise = sentinel
let clkb_fall = sentinel
let peak = 0
let trough = 0

tran 1p 12n 0 2p

* edges from 6 ns on, after the front end's start-up
* Each clk falling edge is paired with the clk_b rising edge that follows half a UI before it, and
* each clk rising edge with the clk_b falling edge found the same way.
let ui = 625e-12
let half = v(vdd)[0] / 2
let n = 1
while n le cycles
  let clk_fall = sentinel
  let clk_rise = sentinel
  let clkb_rise = sentinel
  let clkb_fall = sentinel
  meas tran clk_fall when v(clk)=$&half fall=$&n td=6n
  meas tran clk_rise when v(clk)=$&half rise=$&n td=6n
  let from_fall = clk_fall - ui / 2
  let from_rise = clk_rise - ui / 2
  meas tran clkb_rise when v(clk_b)=$&half rise=1 td=$&from_fall
  meas tran clkb_fall when v(clk_b)=$&half fall=1 td=$&from_rise
  if clk_fall lt 0 | clk_rise lt 0 | clkb_rise lt 0 | clkb_fall lt 0
    let failed = 1
  end
  let rise_skew_sum = rise_skew_sum + clkb_rise - clk_fall
  let fall_skew_sum = fall_skew_sum + clkb_fall - clk_rise
  let skew_worst = max(skew_worst, max(abs(clkb_rise - clk_fall), abs(clkb_fall - clk_rise)))

  let clk_fall = sentinel
  let clk_rise = sentinel
  let clkb_rise = sentinel
  let clkb_fall = sentinel
  meas tran clk_fall when v(front_clk)=$&half fall=$&n td=6n
  meas tran clk_rise when v(front_clk)=$&half rise=$&n td=6n
  let from_fall = clk_fall - ui / 2
  let from_rise = clk_rise - ui / 2
  meas tran clkb_rise when v(front_clk_b)=$&half rise=1 td=$&from_fall
  meas tran clkb_fall when v(front_clk_b)=$&half fall=1 td=$&from_rise
  if clk_fall lt 0 | clk_rise lt 0 | clkb_rise lt 0 | clkb_fall lt 0
    let failed = 1
  end
  let front_rise_skew_sum = front_rise_skew_sum + clkb_rise - clk_fall
  let front_fall_skew_sum = front_fall_skew_sum + clkb_fall - clk_rise
  let skew_worst = max(skew_worst, max(abs(clkb_rise - clk_fall), abs(clkb_fall - clk_rise)))

  * levels, each cycle's peak and trough
  let from = 6n + (n - 1) * ui
  let to = from + ui
  meas tran peak max v(clk) from=$&from to=$&to
  meas tran trough min v(clk) from=$&from to=$&to
  let clk_high = min(clk_high, peak)
  let clk_low = max(clk_low, trough)
  meas tran peak max v(clk_b) from=$&from to=$&to
  meas tran trough min v(clk_b) from=$&from to=$&to
  let clk_b_high = min(clk_b_high, peak)
  let clk_b_low = max(clk_b_low, trough)
  meas tran peak max v(front_clk) from=$&from to=$&to
  meas tran trough min v(front_clk) from=$&from to=$&to
  let front_clk_high = min(front_clk_high, peak)
  let front_clk_low = max(front_clk_low, trough)
  meas tran peak max v(front_clk_b) from=$&from to=$&to
  meas tran trough min v(front_clk_b) from=$&from to=$&to
  let front_clk_b_high = min(front_clk_b_high, peak)
  let front_clk_b_low = max(front_clk_b_low, trough)
  let n = n + 1
end

* output edge rates, 20 to 80 %, one cycle each
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let rate_failed = 0
let t_low = sentinel
let t_high = sentinel
meas tran t_low when v(clk)=$&low rise=1 td=10n
meas tran t_high when v(clk)=$&high rise=1 td=10n
let clk_rise_time_ps = (t_high - t_low) / 1e-12
if t_low lt 0 | t_high lt 0
  let rate_failed = 1
end
let t_low = sentinel
let t_high = sentinel
meas tran t_high when v(clk)=$&high fall=1 td=10n
meas tran t_low when v(clk)=$&low fall=1 td=10n
let clk_fall_time_ps = (t_low - t_high) / 1e-12
if t_low lt 0 | t_high lt 0
  let rate_failed = 1
end
let t_low = sentinel
let t_high = sentinel
meas tran t_low when v(clk_b)=$&low rise=1 td=10n
meas tran t_high when v(clk_b)=$&high rise=1 td=10n
let clk_b_rise_time_ps = (t_high - t_low) / 1e-12
if t_low lt 0 | t_high lt 0
  let rate_failed = 1
end
let t_low = sentinel
let t_high = sentinel
meas tran t_high when v(clk_b)=$&high fall=1 td=10n
meas tran t_low when v(clk_b)=$&low fall=1 td=10n
let clk_b_fall_time_ps = (t_low - t_high) / 1e-12
if t_low lt 0 | t_high lt 0
  let rate_failed = 1
end

* level error, the worst net and rail of both drives
let supply = v(vdd)[0]
let level_error = max(max(abs(supply - clk_high), abs(clk_low)), max(abs(supply - clk_b_high), abs(clk_b_low)))
let front_level_error = max(max(abs(supply - front_clk_high), abs(front_clk_low)), max(abs(supply - front_clk_b_high), abs(front_clk_b_low)))
let clk_level_error_pct = 100 * max(level_error, front_level_error) / supply

* a lost edge leaves no figure
let clk_b_skew_ps = rise_skew_sum / cycles / 1e-12
let clk_b_fall_skew_ps = fall_skew_sum / cycles / 1e-12
let front_clk_b_skew_ps = front_rise_skew_sum / cycles / 1e-12
let front_clk_b_fall_skew_ps = front_fall_skew_sum / cycles / 1e-12
let clk_b_skew_worst_ps = skew_worst / 1e-12
if failed eq 1
  let clk_b_skew_ps = 9999
  let clk_b_fall_skew_ps = 9999
  let front_clk_b_skew_ps = 9999
  let front_clk_b_fall_skew_ps = 9999
  let clk_b_skew_worst_ps = 9999
end
if rate_failed eq 1
  let clk_rise_time_ps = 9999
  let clk_fall_time_ps = 9999
  let clk_b_rise_time_ps = 9999
  let clk_b_fall_time_ps = 9999
end
echo clk_b_skew_ps = $&clk_b_skew_ps
echo clk_b_fall_skew_ps = $&clk_b_fall_skew_ps
echo front_clk_b_skew_ps = $&front_clk_b_skew_ps
echo front_clk_b_fall_skew_ps = $&front_clk_b_fall_skew_ps
echo clk_b_skew_worst_ps = $&clk_b_skew_worst_ps
echo clk_high_v = $&clk_high
echo clk_low_v = $&clk_low
echo clk_b_high_v = $&clk_b_high
echo clk_b_low_v = $&clk_b_low
echo front_clk_high_v = $&front_clk_high
echo front_clk_low_v = $&front_clk_low
echo front_clk_b_high_v = $&front_clk_b_high
echo front_clk_b_low_v = $&front_clk_b_low
echo clk_level_error_pct = $&clk_level_error_pct
echo clk_rise_time_ps = $&clk_rise_time_ps
echo clk_fall_time_ps = $&clk_fall_time_ps
echo clk_b_rise_time_ps = $&clk_b_rise_time_ps
echo clk_b_fall_time_ps = $&clk_b_fall_time_ps
.endc
.end
