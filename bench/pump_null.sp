pump null and step against vctl over the lock range

.param ui=625p edge=40p start=0.5n error=0 lead=80p vhold=0.6
.param first={start+2*ui}
.param vpark_set={vdd > 1.85 ? 0.731 : vdd < 1.75 ? 0.898 : 0.815}

vdd vdd 0 {vdd}

* clk_b, and middle and data every 4 ui
* Data rises error after a clk_b rising edge and falls 2 ui later, on another one, so pd_rise and
* pd_fall each take one update a cycle. Middle leads data by half a ui. Trapezoids of time in B sources
* set no breakpoints.
.func ramp(x) {min(1, max(0, x))}
.func wrapped(t, delay, period) {max(t - delay, 0) - period * floor(max(t - delay, 0) / period)}
.func trapezoid(t, delay, period, rise) {ramp(wrapped(t, delay, period) / rise) - ramp((wrapped(t, delay, period) - period / 2) / rise)}
bclock clk_s 0 v={vdd} * trapezoid(time, {start-edge/2}, {ui}, {edge})
bmiddle mid_s 0 v={vdd} * trapezoid(time, {first+error-lead-ui/2-edge/2}, {4*ui}, {edge})
bdata dat_s 0 v={vdd} * trapezoid(time, {first+error-lead-edge/2}, {4*ui}, {edge})
rclk clk_s clk_b 150

* reset released at start-up, park off
vrst rst_s 0 pwl(0 {vdd} 300p {vdd} {300p+edge} 0)
rrst rst_s rst 150
vpark park 0 0

* true and complement inputs as the line makes them
rmid mid_s mid_in 150
rdat dat_s dat_in 150
xmidsplit_p mid_n mid_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the line's input split
xmidsplit_n mid_n mid_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the line's input split
xmidpass_n mid_t vdd mid_in 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ the line's input pass gate
xmidpass_p mid_t 0 mid_in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the line's input pass gate
xmiddle_p middle mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the line's middle buffer
xmiddle_n middle mid_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the line's middle buffer
xmiddleb_p middleb mid_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the line's middle buffer
xmiddleb_n middleb mid_t 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the line's middle buffer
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

* vctl held, icp from dl_bias at that vctl
* The deck cannot run the master DLL within its budget, so vpark is the park voltage that bench
* dline finds at tt, ss and ff, picked by the supply. It sets the floor's share of icp.
vhold vctl 0 {vhold}
venable en 0 {vdd}
vparkref vpark 0 {vpark_set}
xbias vctl en vn vp icp vpark vdd 0 dl_bias

* detectors and pump
xpd_rise clk_b data middle rst up_r dn_r vdd 0 pd
xpd_fall clk_b datab middleb rst up_f dn_f vdd 0 pd
xpump up_r dn_r up_f dn_f icp park vpark vctl park_out vdd 0 cp

.option method=gear chgtol=1e-16
.save v(vdd) v(clk_b) v(data) v(datab) i(vhold)

.control
set num_threads=1

* vectors made after a tran vanish with its plot, so every accumulator is made here first
* The points run from the line's floor at ff, whose delay comes within 1 ps of it only below about 0.33 V,
* to above the short end of the detectors' window at ss, 1.01 V with their decision offset and 1.09 V at
* coincidence (bench dline's sweeps at tt, ss and ff).
compose points values 0.36 0.45 0.55 0.7 0.9 1.1
let errors = vector(3) * 0
let errors[1] = -40e-12
let errors[2] = 40e-12
let npoints = length(points)
let nulls = vector(npoints) * 0
let steps = vector(npoints) * 0
let charges = vector(3) * 0
let measured = vector(3) * 0
let lead = 80e-12
let calibrated = 0
let failed = 0
let extrapolated = 0
let ui = 625e-12
let start = 0.5e-9
let first = start + 2 * ui
let cycles = 2
let from = first + 3 * ui
let to = from + cycles * 4 * ui
let stop = to + 50e-12
let last = first + cycles * 4 * ui

let p = 0
while p < npoints
  let vctl_v = points[p]
  alterparam vhold = $&vctl_v
  let e = 0
  while e < 3
    let target = errors[e]
    alterparam error = $&target
    alterparam lead = $&lead
    reset
    tran 5p $&stop 0 5p
    let half = v(vdd)[0] / 2

    * errors at the pins in the last cycle, mean of both detectors
    let clock_rise = 1
    let data_rise = 1
    let clock_fall = 1
    let datab_rise = 1
    let window = last - 200e-12
    meas tran clock_rise when v(clk_b)=$&half rise=1 td=$&window
    meas tran data_rise when v(data)=$&half rise=1 td=$&window
    let window = last + 2 * ui - 200e-12
    meas tran clock_fall when v(clk_b)=$&half rise=1 td=$&window
    meas tran datab_rise when v(datab)=$&half rise=1 td=$&window
    if clock_rise > 0.5 | data_rise > 0.5 | clock_fall > 0.5 | datab_rise > 0.5
      let failed = failed + 1
    end
    let measured[e] = (data_rise - clock_rise + datab_rise - clock_fall) / 2

    * net charge into vctl a cycle, over whole settled cycles
    let charge = 1
    meas tran charge integ i(vhold) from=$&from to=$&to
    if charge > 0.5
      let failed = failed + 1
    end
    let charges[e] = charge / cycles
    let error_ps = measured[e] / 1e-12
    let charge_fc = charges[e] / 1e-15
    echo run vctl $&vctl_v error_ps $&error_ps charge_fc $&charge_fc

    * the sources are moved once by the buffers' delay, so the later runs land on their errors
    if calibrated = 0
      let lead = lead + measured[e] - errors[e]
      let calibrated = 1
    end
    destroy
    let e = e + 1
  end

  * null between the two errors whose charges bracket zero, else along the nearer pair
  let step = (charges[2] - charges[1]) / (measured[2] - measured[1])
  if step le 0
    let failed = failed + 1
    let null = 0
  else
    if charges[0] gt 0
      let low = 1
      let high = 0
    else
      let low = 0
      let high = 2
    end
    if (charges[0] gt 0 & charges[1] gt 0) | (charges[0] lt 0 & charges[2] lt 0)
      let extrapolated = extrapolated + 1
    end
    let slope = (charges[high] - charges[low]) / (measured[high] - measured[low])
    let null = measured[low] - charges[low] / slope
  end
  let nulls[p] = null
  let steps[p] = step
  let index = p + 1
  let null_ps = null / 1e-12
  let step_fc = step / 1e-15 * 1e-12
  let q0 = charges[0] / 1e-15
  let qlate = charges[2] / 1e-15
  let qearly = charges[1] / 1e-15
  echo vctl_v_p$&index = $&vctl_v
  echo null_ps_p$&index = $&null_ps
  echo step_fc_per_ps_p$&index = $&step_fc
  echo point $&index vctl $&vctl_v charge_fc early $&qearly coincident $&q0 late $&qlate
  let p = p + 1
end

let spread = (vecmax(nulls) - vecmin(nulls)) / 1e-12
let lead_ps = lead / 1e-12
echo buffer_lead_ps = $&lead_ps
echo nulls_extrapolated = $&extrapolated
if failed > 0
  echo error: $&failed measures or steps failed
  let spread = 1000
end
echo pump_null_spread_ps = $&spread
rusage all
.endc
.end
