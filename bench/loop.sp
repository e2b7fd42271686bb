loop: clk_dist, line, pd_hold, detectors, pump and sampler locking on the preamble and PRBS7
.include spice/dline.sp
.include spice/master_dll.sp

.param ui=625p edge=40p start=0.5n arrival=0 split=0 vpark_start=0.81 release=1

vsupply vdd 0 {vdd}

* received clock
* two complementary sources, each through 50 ohm and an inverter, stand in for the clock amplifier
* Both sources are trapezoids of time in B sources, because a pulse or pwl source sets a breakpoint
* at every corner and ngspice cuts the step after each one.
.func ramp(x) {min(1, max(0, x))}
.func wrapped(t, delay, period) {max(t - delay, 0) - period * floor(max(t - delay, 0) / period)}
.func trapezoid(t, delay, period, rise) {ramp(wrapped(t, delay, period) / rise) - ramp((wrapped(t, delay, period) - period / 2) / rise)}
bclock_p clock_a 0 v={vdd} * (1 - trapezoid(time, {start+ui/2-edge/2}, {ui}, {edge}))
bclock_n clock_b 0 v={vdd} * trapezoid(time, {start+ui/2-edge/2}, {ui}, {edge})
rclock_p clock_a clock_pin 50
rclock_n clock_b clock_nin 50
xclockp_p clk_p clock_pin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockp_n clk_p clock_pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockn_p clk_n clock_nin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockn_n clk_n clock_nin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdist clk_p clk_n clk clk_b vdd 0 clk_dist

* data: 4 UI of static 0, the 32-UI 1010 preamble and 48 bits of PRBS7
* rising edges move split/2 early and falling edges split/2 late, as a threshold offset at the pad does
* The last point holds the level, because a B source's pwl extends its last segment past it.
bpattern pattern 0 v=pwl(time, 0, 0, {start+4*ui+arrival-split/2-edge/2}, 0, {start+4*ui+arrival-split/2+edge/2}, {vdd},
+ {start+5*ui+arrival+split/2-edge/2}, {vdd}, {start+5*ui+arrival+split/2+edge/2}, 0,
+ {start+6*ui+arrival-split/2-edge/2}, 0, {start+6*ui+arrival-split/2+edge/2}, {vdd},
+ {start+7*ui+arrival+split/2-edge/2}, {vdd}, {start+7*ui+arrival+split/2+edge/2}, 0,
+ {start+8*ui+arrival-split/2-edge/2}, 0, {start+8*ui+arrival-split/2+edge/2}, {vdd},
+ {start+9*ui+arrival+split/2-edge/2}, {vdd}, {start+9*ui+arrival+split/2+edge/2}, 0,
+ {start+10*ui+arrival-split/2-edge/2}, 0, {start+10*ui+arrival-split/2+edge/2}, {vdd},
+ {start+11*ui+arrival+split/2-edge/2}, {vdd}, {start+11*ui+arrival+split/2+edge/2}, 0,
+ {start+12*ui+arrival-split/2-edge/2}, 0, {start+12*ui+arrival-split/2+edge/2}, {vdd},
+ {start+13*ui+arrival+split/2-edge/2}, {vdd}, {start+13*ui+arrival+split/2+edge/2}, 0,
+ {start+14*ui+arrival-split/2-edge/2}, 0, {start+14*ui+arrival-split/2+edge/2}, {vdd},
+ {start+15*ui+arrival+split/2-edge/2}, {vdd}, {start+15*ui+arrival+split/2+edge/2}, 0,
+ {start+16*ui+arrival-split/2-edge/2}, 0, {start+16*ui+arrival-split/2+edge/2}, {vdd},
+ {start+17*ui+arrival+split/2-edge/2}, {vdd}, {start+17*ui+arrival+split/2+edge/2}, 0,
+ {start+18*ui+arrival-split/2-edge/2}, 0, {start+18*ui+arrival-split/2+edge/2}, {vdd},
+ {start+19*ui+arrival+split/2-edge/2}, {vdd}, {start+19*ui+arrival+split/2+edge/2}, 0,
+ {start+20*ui+arrival-split/2-edge/2}, 0, {start+20*ui+arrival-split/2+edge/2}, {vdd},
+ {start+21*ui+arrival+split/2-edge/2}, {vdd}, {start+21*ui+arrival+split/2+edge/2}, 0,
+ {start+22*ui+arrival-split/2-edge/2}, 0, {start+22*ui+arrival-split/2+edge/2}, {vdd},
+ {start+23*ui+arrival+split/2-edge/2}, {vdd}, {start+23*ui+arrival+split/2+edge/2}, 0,
+ {start+24*ui+arrival-split/2-edge/2}, 0, {start+24*ui+arrival-split/2+edge/2}, {vdd},
+ {start+25*ui+arrival+split/2-edge/2}, {vdd}, {start+25*ui+arrival+split/2+edge/2}, 0,
+ {start+26*ui+arrival-split/2-edge/2}, 0, {start+26*ui+arrival-split/2+edge/2}, {vdd},
+ {start+27*ui+arrival+split/2-edge/2}, {vdd}, {start+27*ui+arrival+split/2+edge/2}, 0,
+ {start+28*ui+arrival-split/2-edge/2}, 0, {start+28*ui+arrival-split/2+edge/2}, {vdd},
+ {start+29*ui+arrival+split/2-edge/2}, {vdd}, {start+29*ui+arrival+split/2+edge/2}, 0,
+ {start+30*ui+arrival-split/2-edge/2}, 0, {start+30*ui+arrival-split/2+edge/2}, {vdd},
+ {start+31*ui+arrival+split/2-edge/2}, {vdd}, {start+31*ui+arrival+split/2+edge/2}, 0,
+ {start+32*ui+arrival-split/2-edge/2}, 0, {start+32*ui+arrival-split/2+edge/2}, {vdd},
+ {start+33*ui+arrival+split/2-edge/2}, {vdd}, {start+33*ui+arrival+split/2+edge/2}, 0,
+ {start+34*ui+arrival-split/2-edge/2}, 0, {start+34*ui+arrival-split/2+edge/2}, {vdd},
+ {start+35*ui+arrival+split/2-edge/2}, {vdd}, {start+35*ui+arrival+split/2+edge/2}, 0,
+ {start+42*ui+arrival-split/2-edge/2}, 0, {start+42*ui+arrival-split/2+edge/2}, {vdd},
+ {start+43*ui+arrival+split/2-edge/2}, {vdd}, {start+43*ui+arrival+split/2+edge/2}, 0,
+ {start+48*ui+arrival-split/2-edge/2}, 0, {start+48*ui+arrival-split/2+edge/2}, {vdd},
+ {start+50*ui+arrival+split/2-edge/2}, {vdd}, {start+50*ui+arrival+split/2+edge/2}, 0,
+ {start+54*ui+arrival-split/2-edge/2}, 0, {start+54*ui+arrival-split/2+edge/2}, {vdd},
+ {start+55*ui+arrival+split/2-edge/2}, {vdd}, {start+55*ui+arrival+split/2+edge/2}, 0,
+ {start+56*ui+arrival-split/2-edge/2}, 0, {start+56*ui+arrival-split/2+edge/2}, {vdd},
+ {start+57*ui+arrival+split/2-edge/2}, {vdd}, {start+57*ui+arrival+split/2+edge/2}, 0,
+ {start+60*ui+arrival-split/2-edge/2}, 0, {start+60*ui+arrival-split/2+edge/2}, {vdd},
+ {start+64*ui+arrival+split/2-edge/2}, {vdd}, {start+64*ui+arrival+split/2+edge/2}, 0,
+ {start+66*ui+arrival-split/2-edge/2}, 0, {start+66*ui+arrival-split/2+edge/2}, {vdd},
+ {start+67*ui+arrival+split/2-edge/2}, {vdd}, {start+67*ui+arrival+split/2+edge/2}, 0,
+ {start+70*ui+arrival-split/2-edge/2}, 0, {start+70*ui+arrival-split/2+edge/2}, {vdd},
+ {start+71*ui+arrival+split/2-edge/2}, {vdd}, {start+71*ui+arrival+split/2+edge/2}, 0,
+ {start+72*ui+arrival-split/2-edge/2}, 0, {start+72*ui+arrival-split/2+edge/2}, {vdd},
+ {start+74*ui+arrival+split/2-edge/2}, {vdd}, {start+74*ui+arrival+split/2+edge/2}, 0,
+ {start+76*ui+arrival-split/2-edge/2}, 0, {start+76*ui+arrival-split/2+edge/2}, {vdd},
+ {start+79*ui+arrival+split/2-edge/2}, {vdd}, {start+79*ui+arrival+split/2+edge/2}, 0,
+ {start+80*ui+arrival-split/2-edge/2}, 0, {start+80*ui+arrival-split/2+edge/2}, {vdd},
+ {start+81*ui+arrival+split/2-edge/2}, {vdd}, {start+81*ui+arrival+split/2+edge/2}, 0,
+ {start+82*ui+arrival-split/2-edge/2}, 0, {start+82*ui+arrival-split/2+edge/2}, {vdd},
+ {start+83*ui+arrival+split/2-edge/2}, {vdd}, {start+83*ui+arrival+split/2+edge/2}, 0, 1, 0)
rpattern pattern pattern_in 50
xdrive_p drive pattern_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n drive pattern_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_p in drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuffer_n in drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* park and detector reset, released together
vrelease release_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rreset release_source pdrst 150
rpark release_source park 150

* master dll on the lane's clocks, as in rx_lane
* Every run starts vpark at vpark_start, which the control section sets to the settled park voltage,
* because the master's own lock from a cold start is bench mdll's and would cost a piece each case.
* The counter's flops and the detector start in the state of a locked master, as in bench mdll_repark.
* From the operating point alone the detector was armed with no start pulse behind it, and the no-edge
* reset kicked vpark by up to 250 mV for 12 ns at the start of every piece and case.
vmaster_reset master_reset_source 0 0
rmaster_reset master_reset_source master_reset 1k
xmaster clk clk_b master_reset vpark master_lock vdd 0 master_dll
.ic v(vpark)={vpark_start}
.ic v(xmaster.a)=0 v(xmaster.b)=0 v(xmaster.arm)=0 v(xmaster.up)=0 v(xmaster.dn)=0 v(xmaster.stuck)=0

* loop as in rx_lane
venable enable_source 0 {vdd}
renable enable_source en 1k
xline in vctl en out outb data datab middle middleb icp vpark vdd 0 dline
xhold up_r dn_r pdrst pdrst_f vdd 0 pd_hold
xpd_rise clk_b data middle pdrst up_r dn_r vdd 0 pd
xpd_fall clk_b datab middleb pdrst_f up_f dn_f vdd 0 pd
xpump up_r dn_r up_f dn_f icp park vpark vctl park_out vdd 0 cp
xsampler out outb clk q vdd 0 sampler

* deserialiser loads: clk gates of its 13 flops on clk, and the first flop's d
xdeserclk_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 m=13 ad=0.51 as=0.51 pd=4.08 ps=4.08
xdeserclk_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 m=13 ad=0.59 as=0.59 pd=4.66 ps=4.66
xdeserd_n 0 q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeserd_p vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.option method=gear chgtol=1e-16 reltol=2e-3 trtol=14
.save v(in) v(out) v(outb) v(data) v(middle) v(clk) v(clk_b) v(vctl) v(vdd) v(vpark)
.save v(xpd_rise.data_d) v(xpd_rise.clk_d) v(up_r) v(pdrst_f)

.control
set num_threads=1

* accumulators, made before the first tran
let ui = 625e-12
let release_time = 0.5e-9 + 1.5 * 625e-12
let stop_time = 0
let hold_stop = 0
let limit = 20e-12
let last = 54
let run_stop = 0
let piece = 20e-9
let pieces = 0
let settled = 0
let vpark_now = 0
let vpark_late = 0
let excursion = 0
let start_now = 0
let change = 0
let last_change = 0
let have_last = 0
let park_delay = 0
let park_ui = 0
let wrap = 0
let case = 0
let step = 0
let arrival_now = 0
let worst = 0
let end_worst = 0
let rising_total = 0
let falling_total = 0
let bad_edges = 0
let drift = 0

* park voltage from the master, loop parked, in pieces of 20 ns until a piece ends within 2 mV
* of the vpark that it started from
* The first piece starts at 0.81 V, within 0.1 V of the lock point at tt, ss and ff.
while settled eq 0 & pieces lt 12
  if pieces gt 0
    alterparam vpark_start = $&vpark_now
  end
  reset
  tran $&limit $&piece 0 $&limit
  meas tran vpark_late avg v(vpark) from=15n to=20n
  let start_now = v(vpark)[0]
  let change = vpark_late - start_now
  let vpark_now = vpark_late
  if abs(change) lt 2e-3
    let settled = 1
  end

  * two shrinking moves of one sign are taken as geometric and the next piece starts at their limit
  if settled eq 0 & have_last eq 1 & change * last_change gt 0 & abs(change) lt 0.9 * abs(last_change)
    let vpark_now = vpark_late + change * change / (last_change - change)
    let have_last = 0
  else
    let last_change = change
    let have_last = 1
  end
  let pieces = pieces + 1
end
echo master_pieces = $&pieces
echo vpark_v = $&vpark_now

* delay at park and the arrival phase that puts middle on a clk_b rising edge
alterparam vpark_start = $&vpark_now
reset
tran $&limit 6n 0 $&limit
let half = v(vdd)[0] / 2
meas tran input_edge when v(in)=$&half rise=1
meas tran data_edge when v(data)=$&half rise=1 td=$&input_edge
meas tran middle_edge when v(middle)=$&half rise=1 td=$&input_edge
let park_delay = data_edge - input_edge
let park_ui = park_delay / ui
echo park_delay_ui = $&park_ui
let from = middle_edge - ui / 2
meas tran clock_edge when v(clk_b)=$&half rise=1 td=$&from
let wrap = clock_edge - middle_edge
let wrap = wrap - ui * floor(wrap / ui)
let wrap_ps = wrap / 1e-12
echo wrap_arrival_ps = $&wrap_ps

* stop times
* Each run stops half a UI after the latest point that its last transition can reach, as the
* arrival adds up to one UI and the lock lies within half a UI of park. The hold case reads only
* the preamble's end and pd_hold, so it stops after the preamble. End values are read 2 ps before
* the stop, because a find at the last time point failed as out of the interval.
let stop_time = 1e-12 * floor((0.5e-9 + (85 + park_ui) * ui) / 1e-12)
let hold_stop = 1e-12 * floor((0.5e-9 + (37 + park_ui) * ui) / 1e-12)

* the wrap with a 12 mV threshold offset, then eight arrival phases spread over the UI
alterparam release = $&release_time
let step = 0
while step lt 9
  let case = step - 1
  if step eq 0
    let case = 8
  end
  if case lt 8
    let arrival = wrap + (case + 0.5) * ui / 8
    alterparam split = 0
  else
    let arrival = wrap
    alterparam split = 21.8e-12
  end
  let arrival = arrival - ui * floor(arrival / ui)
  alterparam arrival = $&arrival
  let arrival_now = arrival / ui
  let last = 54
  let run_stop = stop_time
  if case eq 8
    let last = 32
    let run_stop = hold_stop
  end
  reset
  tran $&limit $&run_stop 0 $&limit
  let half = v(vdd)[0] / 2
  let dif = v(out) - v(outb)

  * crossings 29 to 32 end the preamble, 37 to 54 are the PRBS's after its first four
  let end_sum = 0
  let rising_sum = 0
  let falling_sum = 0
  let kick_rising = 0
  let kick_falling = 0
  let skew_sum = 0
  let chain_sum = 0
  let n = 29
  while n le last
    meas tran crossing when dif=0 cross=$&n td=$&release_time
    let from = crossing - ui / 2
    meas tran clock_fall when v(clk)=$&half fall=1 td=$&from
    let offset = crossing - clock_fall
    let probe = crossing + 30e-12
    meas tran after find dif at=$&probe
    let rising = (n - 2 * floor(n / 2)) eq 1
    if (after gt 0) ne rising
      let bad_edges = bad_edges + 1
    end
    if n le 32
      let end_sum = end_sum + offset
    end
    if n ge 37
      meas tran out_edge when v(out)=$&half cross=1 td=$&from
      meas tran data_edge when v(data)=$&half cross=1 td=$&from
      meas tran clockb_rise when v(clk_b)=$&half rise=1 td=$&from
      let skew_sum = skew_sum + clockb_rise - clock_fall
      if rising
        let rising_sum = rising_sum + offset
        let kick_rising = kick_rising + out_edge - data_edge
        meas tran data_late when v(xpd_rise.data_d)=$&half rise=1 td=$&from
        meas tran clock_late when v(xpd_rise.clk_d)=$&half rise=1 td=$&from
        let chain_sum = chain_sum + (data_late - data_edge) - (clock_late - clockb_rise)
      else
        let falling_sum = falling_sum + offset
        let kick_falling = kick_falling + out_edge - data_edge
      end
    end
    let n = n + 1
  end
  let end_ps = end_sum / 4 / 1e-12
  let rising_ps = rising_sum / 9 / 1e-12
  let falling_ps = falling_sum / 9 / 1e-12
  let worse_ps = max(abs(rising_ps), abs(falling_ps))
  let kick_rising_ps = kick_rising / 9 / 1e-12
  let kick_falling_ps = kick_falling / 9 / 1e-12
  let skew_ps = skew_sum / 18 / 1e-12
  let chain_ps = chain_sum / 9 / 1e-12
  let read_at = run_stop - 2e-12
  meas tran vctl_end find v(vctl) at=$&read_at
  meas tran vpark_end find v(vpark) at=$&read_at
  if abs(vpark_end - vpark_now) gt drift
    let drift = abs(vpark_end - vpark_now)
  end
  let peak = vecmax(abs(v(vpark) - vpark_now))
  if peak gt excursion
    let excursion = peak
  end
  if case lt 8
    echo case $&case arrival_ui $&arrival_now preamble_end_ps $&end_ps rising_ps $&rising_ps falling_ps $&falling_ps vctl $&vctl_end vpark $&vpark_end
    echo case $&case out_minus_data_rising_ps $&kick_rising_ps out_minus_data_falling_ps $&kick_falling_ps clk_b_skew_ps $&skew_ps chain_ps $&chain_ps
    echo phase_end_{$&case}_ps = $&end_ps
    let rising_total = rising_total + rising_ps / 8
    let falling_total = falling_total + falling_ps / 8
    if worse_ps gt worst
      let worst = worse_ps
    end
    if abs(end_ps) gt end_worst
      let end_worst = abs(end_ps)
    end
  else
    * pd_rise's updates that start before pd_fall leaves reset
    meas tran fall_release when v(pdrst_f)=$&half fall=1 td=$&release_time
    let updates = 0
    let u = 1
    while u le 6
      meas tran update_start when v(up_r)=$&half rise=$&u td=$&release_time
      if update_start lt fall_release
        let updates = updates + 1
      end
      let u = u + 1
    end
    echo case $&case arrival_ui $&arrival_now preamble_end_ps $&end_ps vctl $&vctl_end
    meas tran held_at_end find v(pdrst_f) at=$&read_at
    echo hold_updates = $&updates
    echo hold_reset_at_end_v = $&held_at_end
    echo hold_phase_end_ps = $&end_ps
  end
  let step = step + 1
end

* a lost or extra edge would shift the polarity count, and an unsettled master leaves no park
if bad_edges gt 0 | settled eq 0
  let worst = 1000
  let end_worst = 1000
end
let drift_mv = drift * 1000
let excursion_mv = excursion * 1000
echo vpark_drift_mv = $&drift_mv
echo vpark_excursion_mv = $&excursion_mv
echo polarity_errors = $&bad_edges
echo static_rising_ps = $&rising_total
echo static_falling_ps = $&falling_total
echo phase_end_worst_ps = $&end_worst
echo static_offset_ps = $&worst
.endc
.end
