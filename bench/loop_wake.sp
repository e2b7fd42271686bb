loop wake: the sequencer's shortest sleep from a burst's end, then a wake with the release held for the master's lock flag
.include spice/dline.sp
.include spice/master_dll.sp

.param ui=625p edge=40p start=0.5n arrival=0 vpark_start=0.81 vctl_start=0.81 word=10n sleep=3n wake=13n latency=0 zeros=64
.param burst=0 opening=1 tx_off=1 tx_on=2

vsupply vdd 0 {vdd}

* received clock
* two complementary sources, each through 50 ohm and an inverter, stand in for the clock amplifier
* Both sources are trapezoids of time in B sources, because a pulse or pwl source sets a breakpoint
* at every corner and ngspice cuts the step after each one.
.func ramp(x) {min(1, max(0, x))}
.func wrapped(t, delay, period) {max(t - delay, 0) - period * floor(max(t - delay, 0) / period)}
.func trapezoid(t, delay, period, rise) {ramp(wrapped(t, delay, period) / rise) - ramp((wrapped(t, delay, period) - period / 2) / rise)}
.func rising(t, at, rise) {ramp((t - at) / rise)}
.func quiet(t, gate, from, to, rise) {gate * (rising(t, from, rise) - rising(t, to, rise))}
bclock_p clock_a 0 v={vdd} * (1 - trapezoid(time, {start+ui/2-edge/2}, {ui}, {edge}))
bclock_n clock_b 0 v={vdd} * trapezoid(time, {start+ui/2-edge/2}, {ui}, {edge})
rclock_p clock_a clock_pin 50
rclock_n clock_b clock_nin 50
xclockp_p clk_p clock_pin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockp_n clk_p clock_pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockn_p clk_n clock_nin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockn_n clk_n clock_nin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdist clk_p clk_n clk clk_b vdd 0 clk_dist

* pad: the burst ends in static 0, the transmitter is high-impedance for one word clock as tx_gear
* holds tx_en low, and 64 UI of static 0 and the 32-UI preamble follow
* The driver is the pattern through 50 ohm, scaled by tx_en, so a low tx_en leaves the pad undriven.
btransmit tx_en 0 v={vdd} * (1 - quiet(time, {burst}, {tx_off}, {tx_on}, {edge}))
bdriver pattern pad i=(v(pattern) - v(pad)) * v(tx_en) / ({vdd} * 50)
* The last point holds the level, because a B source's pwl extends its last segment past it.
bpattern pattern 0 v=pwl(time, 0, 0,
+ {wake+(latency+zeros+0)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+0)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+1)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+1)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+2)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+2)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+3)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+3)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+4)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+4)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+5)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+5)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+6)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+6)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+7)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+7)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+8)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+8)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+9)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+9)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+10)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+10)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+11)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+11)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+12)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+12)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+13)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+13)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+14)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+14)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+15)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+15)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+16)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+16)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+17)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+17)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+18)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+18)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+19)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+19)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+20)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+20)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+21)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+21)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+22)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+22)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+23)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+23)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+24)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+24)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+25)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+25)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+26)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+26)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+27)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+27)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+28)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+28)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+29)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+29)*ui+arrival+edge/2}, 0,
+ {wake+(latency+zeros+30)*ui+arrival-edge/2}, 0, {wake+(latency+zeros+30)*ui+arrival+edge/2}, {vdd},
+ {wake+(latency+zeros+31)*ui+arrival-edge/2}, {vdd}, {wake+(latency+zeros+31)*ui+arrival+edge/2}, 0, 1, 0)
vreference reference_source 0 {vdd/2}
rreference reference_source vref 1k
creference vref 0 1p
vcode code_source 0 0
rcode code_source code 1k
vcal cal_source 0 0
rcal cal_source cal_en 1k

* sequencer
* The sleep's word clock raises park and turns the front end and line off, the wake's turns them on,
* and park and the detector reset fall on the first word clock after the count reaches two at which
* the master's lock flag, through two flops, is high. Without a burst the lane stays parked with its
* front end on. The detectors start in reset, so the operating point makes no update.
bword word_clock 0 v={vdd} * trapezoid(time, {sleep-edge/2}, {word}, {edge})
benable enable_source 0 v={vdd} * (1 - quiet(time, {burst}, {sleep}, {wake}, {edge}))
renable enable_source en 1k
xsync_first master_lock word_clock lock_first vdd 0 tspc_dff
xsync_second lock_first word_clock lock_synced vdd 0 tspc_dff
bline_open release_d 0 v={vdd} * (1 - rising(time, {opening}, {edge}) * ramp(2 * v(lock_synced) / {vdd} - 0.5))
xrelease release_d word_clock release_q vdd 0 tspc_dff
.ic v(release_q)={vdd} v(xrelease.qb)=0
breset reset_source 0 v=v(release_q)
rreset reset_source pdrst 150
bpark park_source 0 v=v(release_q) * (1 - quiet(time, {burst}, -1, {sleep}, {edge}))
rpark park_source park 150

* master dll on the lane's clocks, on through sleep as in rx_lane
* Every run starts vpark at vpark_start, which the control section sets to the settled park voltage,
* with the counter's flops, the detector and the lock flag's flops in the state of a locked master.
* Each flop set here has its internal qb set too. With q alone, at ss the counter and the no-edge
* flop flipped at the start and a spurious reference cleared the lock flag.
vmaster_reset master_reset_source 0 0
rmaster_reset master_reset_source master_reset 1k
xmaster clk clk_b master_reset vpark master_lock vdd 0 master_dll
.ic v(vpark)={vpark_start} v(vctl)={vctl_start}
.ic v(xmaster.a)=0 v(xmaster.b)=0 v(xmaster.arm)=0 v(xmaster.up)=0 v(xmaster.dn)=0 v(xmaster.stuck)=0
.ic v(xmaster.xcount_a.qb)={vdd} v(xmaster.xcount_b.qb)={vdd} v(xmaster.xstuck.qb)={vdd}
.ic v(xmaster.early)=0 v(xmaster.xearly.qb)={vdd} v(xmaster.late)={vdd} v(xmaster.xlate.qb)=0
.ic v(xmaster.history1)={vdd} v(xmaster.history2)={vdd} v(xmaster.history3)={vdd} v(xmaster.history4)={vdd}
.ic v(xmaster.xhistory1.qb)=0 v(xmaster.xhistory2.qb)=0 v(xmaster.xhistory3.qb)=0 v(xmaster.xhistory4.qb)=0

* front end and loop as in rx_lane
xterm pad vref en cal_en vdd 0 rx_term
xamp pad vref en cal_en code code code code code code sliced sliced_b vdd 0 rx_amp
xline sliced vctl en out outb data datab middle middleb icp vpark vdd 0 dline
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

.option method=gear reltol=2e-3
.save v(pad) v(sliced) v(out) v(outb) v(data) v(middle) v(clk) v(clk_b) v(vctl) v(vdd)
.save v(en) v(park) v(up_r) v(dn_r) v(pdrst_f) v(vpark)
.save v(master_lock) v(xmaster.start) v(xmaster.data)

.control
set num_threads=1

* accumulators, made before the first tran
let ui = 625e-12
let word = 10e-9
* at a 20 ps limit the amplifier's first-edge figure at ss read 10.3 ps against 8.8 at 10 ps and 8.9 at 5 ps
let limit = 10e-12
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
let park_ui = 0
let drift = 0
let wrap = 0
let case = 0
let worst = 0
let bad_edges = 0
let missing = 0
let sleep_time = 3e-9
let wake_time = sleep_time + word
let release_due = wake_time + 2 * word
let release_time = 0
let releases = 0
let arrival_now = 0
let latency = 0
let vctl_now = 0
let preamble_start = 0
let stop_time = 0
let crossings = 0
let slices = 0
let end_ps = 0
let first_ps = 0
let updates = 0
let starts = 0
let data_edges = 0
let park_error = 0
let park_worst = 0
let move_worst = 0
let release_delay = 0
let before_delay = 0
let flag = 0
let flags = 1
let late_ns = 0
let vctl_off_mv = 0
compose latencies values 0 15
* the sleep starts from either end of the locked range, 0.2 V above and 0.14 V below vpark (bench mdll_repark)
let vctl_offsets = vector(2)
let vctl_offsets[0] = 0.2
let vctl_offsets[1] = 0 - 0.14

* park voltage from the master with the front end on and the loop parked, in pieces of 20 ns until
* a piece ends within 2 mV of the vpark that it started from, as in the loop bench
alterparam burst = 0
alterparam zeros = 4
alterparam wake = 0.5n
while settled eq 0 & pieces lt 12
  if pieces gt 0
    alterparam vpark_start = $&vpark_now
    alterparam vctl_start = $&vpark_now
  end
  reset
  tran 20p $&piece 0 20p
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
alterparam vctl_start = $&vpark_now
reset
tran $&limit 6n 0 $&limit
let half = v(vdd)[0] / 2
meas tran input_edge when v(sliced)=$&half rise=1 td=2.5n
meas tran data_edge when v(data)=$&half rise=1 td=$&input_edge
meas tran middle_edge when v(middle)=$&half rise=1 td=$&input_edge
let park_ui = (data_edge - input_edge) / ui
echo park_delay_ui = $&park_ui
let from = middle_edge - ui / 2
meas tran clock_edge when v(clk_b)=$&half rise=1 td=$&from
let wrap = clock_edge - middle_edge
let wrap = wrap - ui * floor(wrap / ui)
let wrap_ps = wrap / 1e-12
echo wrap_arrival_ps = $&wrap_ps

* sleep and wake at the two extreme divider phases, data a quarter UI from the lock point at park
* The sleep's word clock sits a whole number of UI after the clock's start, so the wrap found above
* still holds. The transmitter's enable is low for the word clock before its static 0.
alterparam burst = 1
alterparam zeros = 64
alterparam sleep = $&sleep_time
alterparam wake = $&wake_time
let opening_time = wake_time + 1.5 * word
alterparam opening = $&opening_time
let arrival_now = wrap + 0.75 * ui
let arrival_now = arrival_now - ui * floor(arrival_now / ui)
alterparam arrival = $&arrival_now
while case lt 2
  let latency = latencies[case]
  alterparam latency = $&latency
  let tx_on = wake_time + latency * ui
  let tx_off = tx_on - word
  alterparam tx_on = $&tx_on
  alterparam tx_off = $&tx_off
  let vctl_now = vpark_now + vctl_offsets[case]
  alterparam vctl_start = $&vctl_now
  let preamble_start = wake_time + (latency + 64) * ui + arrival_now
  * The arrival adds up to one UI and the lock lies within half a UI of park. Stop times are whole
  * picoseconds and the end values are read 2 ps before them, where a find cannot miss.
  let stop_time = 1e-12 * floor((wake_time + (latency + 64 + 32 + 1 + park_ui) * ui) / 1e-12)
  reset
  tran $&limit $&stop_time 0 $&limit
  * waveforms only when the run sets wake_waves, so sign-off runs leave none
  if $?wake_waves
    write wake_{$&latency}ui.raw
  end
  let half = v(vdd)[0] / 2
  let dif = v(out) - v(outb)
  let points = length(time)
  let read_at = stop_time - 2e-12

  * release: park's fall after the wake, counted on the vectors first, or the run's end without one
  let park_high = v(park) gt half
  let after_wake = time[1,points-1] gt wake_time
  let releases = floor(mean(((park_high[0,points-2] - park_high[1,points-1]) gt 0) * after_wake) * (points - 1) + 0.5)
  let release_time = read_at
  if releases ge 1
    meas tran release_found when v(park)=$&half fall=1 td=$&wake_time
    let release_time = release_found
  end
  let late_ns = (release_time - release_due) / 1e-9
  echo wake_release_late_{$&latency}ui_ns = $&late_ns

  * master at the release: its lock flag, and the worst replica delay against 1.5 UI over the updates
  * launched in the word clock before it, 1 UI when a data edge is missing
  let flag = 0
  let park_error = 1
  let window_from = release_time - word
  let after_window = time[1,points-1] gt window_from
  let start_high = v(xmaster.start) gt half
  let data_high = v(xmaster.data) gt half
  let starts = floor(mean(((start_high[1,points-1] - start_high[0,points-2]) gt 0) * after_window) * (points - 1) + 0.5)
  let data_edges = floor(mean(((data_high[1,points-1] - data_high[0,points-2]) gt 0) * after_window) * (points - 1) + 0.5)
  if releases ge 1
    meas tran flag_found find v(master_lock) at=$&release_time
    if flag_found gt half
      let flag = 1
    end
    if starts ge 5 & data_edges ge 5
      let park_error = 0
      let release_delay = 0
      let n = 1
      while n le 4
        meas tran launch when v(xmaster.start)=$&half rise=$&n td=$&window_from
        meas tran replica_edge when v(xmaster.data)=$&half rise=1 td=$&launch
        let update_delay = (replica_edge - launch) / ui
        let release_delay = release_delay + update_delay / 4
        if abs(update_delay - 1.5) gt park_error
          let park_error = abs(update_delay - 1.5)
        end
        let n = n + 1
      end
    end
  end
  if flag eq 0
    let flags = 0
  end

  * the same error at the case's first update, launched before the sleep's word clock, and the move of
  * the mean delay from it to the four updates before the release, 1 UI without them
  let before_error = 1
  let master_move = 1
  let before_sleep = time[1,points-1] lt sleep_time
  let early_starts = floor(mean(((start_high[1,points-1] - start_high[0,points-2]) gt 0) * before_sleep) * (points - 1) + 0.5)
  if early_starts ge 1 & data_edges ge 1
    meas tran launch when v(xmaster.start)=$&half rise=1
    meas tran replica_edge when v(xmaster.data)=$&half rise=1 td=$&launch
    let before_delay = (replica_edge - launch) / ui
    let before_error = abs(before_delay - 1.5)
    if park_error lt 1
      let master_move = abs(release_delay - before_delay)
    end
  end
  if master_move gt move_worst
    let move_worst = master_move
  end
  echo wake_master_park_before_{$&latency}ui_ui = $&before_error
  echo wake_master_shift_{$&latency}ui_ui = $&master_move
  if park_error gt park_worst
    let park_worst = park_error
  end
  meas tran vctl_release find v(vctl) at=$&release_time
  meas tran vpark_release find v(vpark) at=$&release_time
  let vctl_off_mv = abs(vctl_release - vpark_release) * 1000
  echo wake_master_park_{$&latency}ui_ui = $&park_error
  echo wake_master_lock_{$&latency}ui = $&flag
  echo wake_vctl_release_{$&latency}ui_mv = $&vctl_off_mv

  * A lost edge would make a cross= measure fail and void the run, so the crossings are
  * counted on the vectors first and the measures run only when they are all there.
  let after_release = time[1,points-1] gt release_time
  let after_start = time[1,points-1] gt preamble_start
  let positive = dif gt 0
  let crossings = floor(mean(abs(positive[1,points-1] - positive[0,points-2]) * after_release) * (points - 1) + 0.5)
  let sliced_high = v(sliced) gt half
  let slices = floor(mean(abs(sliced_high[1,points-1] - sliced_high[0,points-2]) * after_start) * (points - 1) + 0.5)

  * pd_rise's updates that start before pd_fall leaves reset
  let up_high = v(up_r) gt half
  let up_rises = (up_high[1,points-1] - up_high[0,points-2]) gt 0
  let fall_held = v(pdrst_f)[1,points-1] gt half
  let updates = floor(mean(up_rises * after_release * fall_held) * (points - 1) + 0.5)
  echo wake_hold_updates_{$&latency}ui = $&updates

  * amplifier delay of preamble edges 1 to 4 against edges 29 to 32, the largest difference
  let first_ps = 1000
  if slices ge 32
    let first_ps = 0
    let n = 1
    while n le 4
      meas tran early_edge when v(sliced)=$&half cross=$&n td=$&preamble_start
      let m = n + 28
      meas tran settled_edge when v(sliced)=$&half cross=$&m td=$&preamble_start
      let shift = abs(early_edge - settled_edge + 28 * ui) / 1e-12
      if shift gt first_ps
        let first_ps = shift
      end
      let n = n + 1
    end
  end
  echo wake_first_edges_{$&latency}ui_ps = $&first_ps

  * crossings 29 to 32 end the preamble
  let end_ps = 1000
  let rising_ps = 1000
  let falling_ps = 1000
  if crossings ge 32
    let end_sum = 0
    let rising_sum = 0
    let n = 29
    while n le 32
      meas tran crossing when dif=0 cross=$&n td=$&release_time
      let from = crossing - ui / 2
      meas tran clock_fall when v(clk)=$&half fall=1 td=$&from
      let probe = crossing + 30e-12
      meas tran after find dif at=$&probe
      let rising = (n - 2 * floor(n / 2)) eq 1
      if (after gt 0) ne rising
        let bad_edges = bad_edges + 1
      end
      let end_sum = end_sum + crossing - clock_fall
      if rising
        let rising_sum = rising_sum + crossing - clock_fall
      end
      let n = n + 1
    end
    let end_ps = end_sum / 4 / 1e-12
    let rising_ps = rising_sum / 2 / 1e-12
    let falling_ps = (end_sum - rising_sum) / 2 / 1e-12
  else
    let missing = missing + 32 - crossings
  end
  meas tran vctl_end find v(vctl) at=$&read_at
  meas tran vpark_end find v(vpark) at=$&read_at
  if abs(vpark_end - vpark_now) gt drift
    let drift = abs(vpark_end - vpark_now)
  end
  let peak = vecmax(abs(v(vpark) - vpark_now))
  if peak gt excursion
    let excursion = peak
  end
  echo latency $&latency vctl_start $&vctl_now crossings $&crossings amplifier_edges $&slices rising_ps $&rising_ps falling_ps $&falling_ps vctl $&vctl_end vpark $&vpark_end
  echo wake_phase_end_{$&latency}ui_ps = $&end_ps
  if abs(end_ps) gt worst
    let worst = abs(end_ps)
  end
  let case = case + 1
end

* a lost or extra edge would shift the polarity count, and an unsettled master leaves no park
if bad_edges gt 0 | settled eq 0
  let worst = 1000
end
if settled eq 0
  let park_worst = 1
  let move_worst = 1
  let flags = 0
end
let drift_mv = drift * 1000
let excursion_mv = excursion * 1000
echo vpark_drift_mv = $&drift_mv
echo vpark_excursion_mv = $&excursion_mv
echo missing_crossings = $&missing
echo polarity_errors = $&bad_edges
echo wake_phase_end_worst_ps = $&worst
echo wake_master_park_worst_ui = $&park_worst
echo wake_master_shift_worst_ui = $&move_worst
echo wake_master_lock = $&flags
.endc
.end
