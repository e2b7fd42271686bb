phase detector and charge pump step at middle and clk_b coincidence

.param ui=625p edge=40p start=500p slot={3*ui}
.param offset=0 sweep=1 cut=0 ncut=1 lead=0

* clock
vclk clk_s 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {ui/2-edge} {ui})
rclk clk_s clk_b 150
vdd vdd 0 {vdd}

* sweep pattern
* six slots of 3 ui, with middle before the clock edge, after it, then at the offset under test
* (rising slots drive pd_rise, falling slots pd_fall)
* middle and data leave lead early, the delay of their buffers, so every time is taken at the pins
.param e1={start+1*slot} e2={start+2*slot} e3={start+3*slot} e4={start+4*slot} e5={start+5*slot} e6={start+6*slot}
.param m1={e1-100p-lead} m2={e2-100p-lead} m3={e3+100p-lead} m4={e4+100p-lead} m5={e5+offset-lead} m6={e6+offset-lead}
.param d1={e1+ui/2+offset-lead} d2={e2+ui/2+offset-lead} d3={e3+ui/2+offset-lead} d4={e4+ui/2+offset-lead}
+ d5={e5+ui/2+offset-lead} d6={e6+ui/2+offset-lead}
vmid_sweep mid_a 0 pwl(0 0 {m1-edge/2} 0 {m1+edge/2} {vdd*sweep} {m2-edge/2} {vdd*sweep} {m2+edge/2} 0
+ {m3-edge/2} 0 {m3+edge/2} {vdd*sweep} {m4-edge/2} {vdd*sweep} {m4+edge/2} 0
+ {m5-edge/2} 0 {m5+edge/2} {vdd*sweep} {m6-edge/2} {vdd*sweep} {m6+edge/2} 0)
vdat_sweep dat_a 0 pwl(0 0 {d1-edge/2} 0 {d1+edge/2} {vdd*sweep} {d2-edge/2} {vdd*sweep} {d2+edge/2} 0
+ {d3-edge/2} 0 {d3+edge/2} {vdd*sweep} {d4-edge/2} {vdd*sweep} {d4+edge/2} 0
+ {d5-edge/2} 0 {d5+edge/2} {vdd*sweep} {d6-edge/2} {vdd*sweep} {d6+edge/2} 0)

* cut cycle pattern
* middle arms the detector, the line is switched off before data arrives, and a chatter pulse
* reaches middle while reset is held; release is ncut ui before the next data edge, which lands on a clk_b edge
.param ec={start+3*ui} er={ec+16*ui} rel={er-ncut*ui} ecl={ec-lead} erl={er-lead}
vmid_cut mid_s mid_a pwl(0 0 {ecl-150p-edge/2} 0 {ecl-150p+edge/2} {vdd*cut} {ecl+300p-edge/2} {vdd*cut} {ecl+300p+edge/2} 0
+ {ecl+2*ui} 0 {ecl+2*ui+edge} {vdd*cut} {ecl+2*ui+100p} {vdd*cut} {ecl+2*ui+100p+edge} 0
+ {erl-ui/2-edge/2} 0 {erl-ui/2+edge/2} {vdd*cut})
vdat_cut dat_s dat_a pwl(0 0 {erl-edge/2} 0 {erl+edge/2} {vdd*cut})
vrst_cut rst_a 0 pwl(0 0 {ec+200p-edge/2} 0 {ec+200p+edge/2} {vdd*cut} {rel-edge/2} {vdd*cut} {rel+edge/2} 0)

* reset and park at power-up
vrst_start rst_s rst_a pwl(0 {vdd} 300p {vdd} {300p+edge} 0)
rrst rst_s rst 150
rpark rst_s park 150

* true and complement inputs as the line makes them
* A pass gate and an inverter split each source, as at the line's input, and each detector input
* is driven by an inverter of the line's output buffer size.
rmid mid_s mid_in 150
rdat dat_s dat_in 150
xmidsplit_p mid_n mid_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the line's input split
xmidsplit_n mid_n mid_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the line's input split
xmidpass_n mid_t vdd mid_in 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ the line's input pass gate
xmidpass_p mid_t 0 mid_in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the line's input pass gate
xmiddle_p middle mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the line's output buffer
xmiddle_n middle mid_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the line's output buffer
xmiddleb_p middleb mid_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the line's output buffer
xmiddleb_n middleb mid_t 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the line's output buffer
xdatsplit_p dat_n dat_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the line's input split
xdatsplit_n dat_n dat_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the line's input split
xdatpass_n dat_t vdd dat_in 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ the line's input pass gate
xdatpass_p dat_t 0 dat_in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the line's input pass gate
xdata_p data dat_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the line's data buffer
xdata_n data dat_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ the line's data buffer
xdatab_p datab dat_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the line's data buffer
xdatab_n datab dat_t 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ the line's data buffer
cw_mid_n mid_n 0 1f $ wire estimate
cw_mid_t mid_t 0 1f $ wire estimate
cw_dat_n dat_n 0 1f $ wire estimate
cw_dat_t dat_t 0 1f $ wire estimate
cw_middle middle 0 1f $ wire estimate
cw_middleb middleb 0 1f $ wire estimate
cw_data data 0 1f $ wire estimate
cw_datab datab 0 1f $ wire estimate

* line bias at park
* dl_bias takes vpark as its control voltage too, so the pump current stays at its park value while
* vctl walks with the steps. On vctl the current followed every step, and the test steps at tt came
* out 18 % off reference steps taken one to four slots earlier.
venable enable_source 0 {vdd}
renable enable_source en 1k
xbias vpark en vn vp icp vpark vdd 0 dl_bias
vpark vpark_s 0 0.9
rvpark vpark_s vpark 1k

* detectors and pump
xpd_rise clk_b data middle rst up_r dn_r vdd 0 pd
xpd_fall clk_b datab middleb rst up_f dn_f vdd 0 pd
xpump up_r dn_r up_f dn_f icp park vpark vctl park_out vdd 0 cp

.control
* vectors made after a tran vanish with its plot, so every accumulator is made here first
* offsets run from -200 to +200 ps in 1 ps steps, indexed from 0
let worst = 0
let failed = 0
let runs = 0
let offset = -20e-12
let direction = 1
let sweeping = 1
let errors = vector(2 * 401) * 0
let upper = vector(2) * 0
let flipped = vector(2) * 0
let flip_at = vector(2) * 0
let classes = vector(2 * 401) * 0 - 1
let ncut = 1
let cut_short = 0
let cut_worst = 0
let lead = 0
let skew = 0

* buffer delay of middle against clk_b at the pins, with middle on the clock at the sources
alterparam offset = 0
reset
tran 5p 12.5n 0 5p
let half = v(vdd)[0] / 2
let mid_rise = 1
let mid_fall = 1
let midb_rise = 1
let midb_fall = 1
let clock_5 = 1
let clock_6 = 1
meas tran clock_5 when v(clk_b)=$&half rise=1 td=9.5n
meas tran mid_rise when v(middle)=$&half rise=1 td=9.5n
meas tran midb_fall when v(middleb)=$&half fall=1 td=9.5n
meas tran clock_6 when v(clk_b)=$&half rise=1 td=11.4n
meas tran mid_fall when v(middle)=$&half fall=1 td=11.4n
meas tran midb_rise when v(middleb)=$&half rise=1 td=11.4n
if mid_rise > 0.5 | mid_fall > 0.5 | midb_rise > 0.5 | midb_fall > 0.5 | clock_5 > 0.5 | clock_6 > 0.5
  let failed = failed + 1
end
let lead = (mid_rise + midb_fall - 2 * clock_5 + mid_fall + midb_rise - 2 * clock_6) / 4
let skew = (midb_fall - mid_rise + midb_rise - mid_fall) / 2
alterparam lead = $&lead
let lead_ps = lead / 1e-12
let skew_ps = skew / 1e-12
echo buffer_lead_ps = $&lead_ps
echo middleb_minus_middle_ps = $&skew_ps

while sweeping > 0
  alterparam offset = $&offset
  reset
  tran 5p 13.4n 0 5p
  * vctl is read 300 ps before and 1.5 ns after each clock edge, since at ss the pulses end
  * up to 1.3 ns after it and the pump settles for another 150 ps
  let steps = vector(6)
  let k = 0
  while k < 6
    let before = 500e-12 + (k + 1) * 1875e-12 - 300e-12
    let after = before + 1800e-12
    let vb = 1e6
    let va = 1e6
    meas tran vb find v(vctl) at=$&before
    meas tran va find v(vctl) at=$&after
    if vb > 1e5 | va > 1e5
      let failed = failed + 1
    end
    let steps[k] = va - vb
    let k = k + 1
  end
  let index = floor(offset / 1e-12 + 200.5)

  * each test step against the nearer of its own two clean steps
  * class 1 is a step nearer the clean up step, as middle ahead of the clock gives
  let p = 0
  while p < 2
    let up_ref = steps[p]
    let dn_ref = steps[p + 2]
    let test = steps[p + 4]
    if abs(test - up_ref) < abs(test - dn_ref)
      let error = abs(test - up_ref) / abs(up_ref) * 100
      let class = 1
    else
      let error = abs(test - dn_ref) / abs(dn_ref) * 100
      let class = 0
    end
    let errors[p * 401 + index] = error
    if offset > -20.5e-12 & offset < 20.5e-12 & error > worst
      let worst = error
    end

    * decision point, halfway between the last up-like and the first down-like step
    let classes[p * 401 + index] = class
    if flipped[p] = 0 & direction > 0 & index > 0
      if classes[p * 401 + index - 1] = 1 & class = 0
        let flipped[p] = 1
        let flip_at[p] = offset - 0.5e-12
      end
    end
    if flipped[p] = 0 & direction < 0 & index < 400
      if classes[p * 401 + index + 1] = 0 & class = 1
        let flipped[p] = 1
        let flip_at[p] = offset + 0.5e-12
      end
    end
    let p = p + 1
  end
  let up_mv = steps[0] * 1000
  let dn_mv = steps[2] * 1000
  let rise_mv = steps[4] * 1000
  let fall_mv = steps[5] * 1000
  echo offset $&offset rise_mv $&rise_mv fall_mv $&fall_mv clean_up_mv $&up_mv clean_dn_mv $&dn_mv
  let runs = runs + 1

  * next offset: the window first, then outwards until 20 ps beyond each decision point
  let more = 0
  let p = 0
  while p < 2
    if direction > 0 & flipped[p] = 0 & classes[p * 401 + index] = 1
      let more = 1
    end
    if direction > 0 & flipped[p] = 1 & flip_at[p] + 20e-12 > offset + 0.25e-12
      let more = 1
    end
    if direction < 0 & flipped[p] = 0
      let more = 1
    end
    if direction < 0 & flipped[p] = 1 & flip_at[p] - 20e-12 < offset - 0.25e-12
      let more = 1
    end
    let p = p + 1
  end
  if direction > 0 & offset < 19.5e-12
    let more = 1
  end
  if direction > 0 & more = 0
    let below = 0
    let p = 0
    while p < 2
      if flipped[p] = 0 | flip_at[p] - 20e-12 < -20.25e-12
        let below = 1
      end
      let p = p + 1
    end
    if below > 0
      let direction = -1
      let offset = -20e-12
      let more = 1
    end
  end
  if offset > 99.5e-12 | offset < -99.5e-12
    let more = 0
  end
  if more > 0
    let offset = offset + direction * 1e-12
  else
    let sweeping = 0
  end
end

* worst step within 20 ps of each decision point
let near = 0
let p = 0
while p < 2
  if flipped[p] = 0
    let failed = failed + 1
  else
    let index = 0
    while index < 401
      let at = (index - 200) * 1e-12
      if abs(at - flip_at[p]) < 20.25e-12 & errors[p * 401 + index] > near
        let near = errors[p * 401 + index]
      end
      let index = index + 1
    end
  end
  let p = p + 1
end
let rise_decision_ps = flip_at[0] / 1e-12
let fall_decision_ps = flip_at[1] / 1e-12
if failed > 0
  let worst = 1000
  let near = 1000
end
echo step_error_pct = $&worst
echo decision_step_error_pct = $&near
echo rise_decision_ps = $&rise_decision_ps
echo fall_decision_ps = $&fall_decision_ps
echo coincidence_runs = $&runs

* cut cycle, released 1 ui and 8 ui before data
alterparam sweep = 0
alterparam cut = 1
while ncut < 9
  alterparam ncut = $&ncut
  reset
  tran 5p 14n 0 5p
  let before = 500e-12 + (19 - ncut) * 625e-12 - 50e-12
  let after = 500e-12 + 19 * 625e-12 + 1500e-12
  let vb = 1e6
  let va = 1e6
  meas tran vb find v(vctl) at=$&before
  meas tran va find v(vctl) at=$&after
  let step = (va - vb) * 1000
  if vb > 1e5 | va > 1e5
    let step = 1000
  end
  if ncut = 1
    let cut_short = step
    echo cut_cycle_1ui_mv = $&step
  else
    let cut_long = step
    echo cut_cycle_8ui_mv = $&step
  end
  let ncut = ncut + 7
end
let cut_worst = abs(step)
if abs(cut_short) > cut_worst
  let cut_worst = abs(cut_short)
end
echo cut_cycle_step_mv = $&cut_worst
.endc
.end
