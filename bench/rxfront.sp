rxfront: termination, vref, data and clock amplifiers, clock distribution

.param vtx=1.8
.param ramp_lo={vdd/2-0.15}
.param ramp_hi={vdd/2+0.15}

vsupply vdd 0 {vdd}

* termination resistance and midpoint
vterm_force force 0 pwl(0 {vdd/2+0.1} 2n {vdd/2+0.1} 2.1n {vdd/2-0.1} 4n {vdd/2-0.1})
vterm_sense force pad_force 0
xterm_force pad_force vref vdd 0 vdd 0 rx_term
xterm_open pad_open vref vdd 0 vdd 0 rx_term

* forwarded clock, 0.33 vpp at the pad
* The transmitter runs from 1.8 V at every corner, so at ss and ff the two dies have different
* supplies and vref has to follow the pad rather than vdd/2.
vclk_source clk_source 0 sin({vtx/2} 0.33 1.6g)
rclk_source clk_source clk_pad 50
xterm_clk clk_pad vref vdd 0 vdd 0 rx_term
xvref clk_pad vref vdd 0 vref_gen
xamp_clk clk_pad vref vdd 0 0 0 0 0 0 0 clk_p clk_n vdd 0 rx_amp
xdist clk_p clk_n clk clk_b vdd 0 clk_dist

* this lane's clock loads
xload_clk_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3
xload_clk_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3
xload_clkb_n 0 clk_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xload_clkb_p vdd clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cload_clk clk 0 20f
cload_clkb clk_b 0 20f

* 1010 data at 800 mhz, 0.45 vpp at the pad
vdata_source data_source 0 pulse({vtx/2-0.45} {vtx/2+0.45} 0 410p 410p 215p 1250p)
rdata_source data_source data_pad 50
xterm_data data_pad vref vdd 0 vdd 0 rx_term
xamp_data data_pad vref vdd 0 0 0 0 0 0 0 dout doutb vdd 0 rx_amp

* delay line input as load
xload_dout_n 0 dout 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_dout_p vdd dout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xload_doutb_n 0 doutb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_doutb_p vdd doutb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cload_dout dout 0 3f
cload_doutb doutb 0 3f

* pad threshold at five codes, slow ramp against a fixed reference
vramp ramp_source 0 pwl(0 {ramp_lo} 1n {ramp_lo} 9n {ramp_hi})
rramp ramp_source ramp 50
vfixed fixed_source 0 {vdd/2}
rfixed fixed_source fixed 50
xcode_0 ramp fixed vdd 0 0 0 0 0 0 0 q_zero qb_zero vdd 0 rx_amp
xcode_p1 ramp fixed vdd 0 vdd 0 0 0 0 0 q_plus1 qb_plus1 vdd 0 rx_amp
xcode_m1 ramp fixed vdd 0 vdd vdd vdd vdd vdd vdd q_minus1 qb_minus1 vdd 0 rx_amp
xcode_p31 ramp fixed vdd 0 vdd vdd vdd vdd vdd 0 q_plus31 qb_plus31 vdd 0 rx_amp
xcode_m32 ramp fixed vdd 0 0 0 0 0 0 vdd q_minus32 qb_minus32 vdd 0 rx_amp
cload_zero q_zero 0 5f
cload_plus1 q_plus1 0 5f
cload_minus1 q_minus1 0 5f
cload_plus31 q_plus31 0 5f
cload_minus32 q_minus32 0 5f

* start-up after enable, 1010 at the data pad from its thevenin source
* This copy has its own reference, so its kickback stays out of the vref ripple figure.
vstart_data start_source 0 pulse({vtx/4+vdd/4-0.225} {vtx/4+vdd/4+0.225} 0 410p 410p 215p 1250p)
rstart_data start_source start_pad 25
cstart_pad start_pad 0 400f
venable enable_source 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable_source enable 1k
vstart_vref start_vref_source 0 {vtx/4+vdd/4}
rstart_vref start_vref_source start_vref 5k
cstart_vref start_vref 0 5p
xamp_start start_pad start_vref enable 0 0 0 0 0 0 0 start_out start_outb vdd 0 rx_amp
xload_start_n 0 start_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_start_p vdd start_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cload_start start_out 0 3f

* The clock source starts at its mean, so the operating point puts vref on the clock pad's mean
* and no initial condition is needed.
.option method=gear
.save v(vdd) v(data_pad) v(vref) v(dout) v(clk_pad) v(pad_open) v(clk) v(clk_b) v(ramp)
+ v(q_zero) v(q_plus1) v(q_minus1) v(q_plus31) v(q_minus32) v(start_pad) v(start_vref) v(start_out) v(enable)
+ i(vterm_sense)
.tran 5p 36n

.control
set num_threads=1
run
let sentinel = -1
let supply = sentinel
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2
let i_high = sentinel
let i_low = sentinel
let mid = sentinel
let pad_avg = sentinel
let vref_avg = sentinel
let vref_max = sentinel
let vref_min = sentinel
meas tran i_high avg i(vterm_sense) from=1.5n to=2n
meas tran i_low avg i(vterm_sense) from=3.5n to=4n
meas tran mid avg v(pad_open) from=3n to=4n
meas tran pad_avg avg v(clk_pad) from=6n to=11n
meas tran vref_avg avg v(vref) from=6n to=11n
meas tran vref_max max v(vref) from=9.75n to=11n
meas tran vref_min min v(vref) from=9.75n to=11n

* termination and vref
let term_ohm = 0.2/abs(i_high-i_low)
let term_mid_v = mid
let vref_error_mv = 1000*abs(vref_avg-pad_avg)
let vref_ripple_mv = 1000*(vref_max-vref_min)
echo "term_ohm = $&term_ohm"
echo "term_mid_v = $&term_mid_v"
echo "vref_error_mv = $&vref_error_mv"
echo "vref_ripple_mv = $&vref_ripple_mv"

* data amplifier delay and duty
let din_rise = sentinel
let din_fall = sentinel
let dout_rise = sentinel
let dout_fall = sentinel
let dout_next = sentinel
let vin = v(data_pad)-v(vref)
meas tran din_rise when vin=0 rise=1 td=6n
meas tran din_fall when vin=0 fall=1 td=6.4n
meas tran dout_rise when v(dout)=$&half rise=1 td=6.25n
meas tran dout_fall when v(dout)=$&half fall=1 td=6.87n
meas tran dout_next when v(dout)=$&half rise=1 td=7.5n
let amp_delay_ps = 1e12*((dout_rise-din_rise)+(dout_fall-din_fall))/2
let amp_duty_error_ps = 1e12*abs((dout_fall-din_fall)-(dout_rise-din_rise))
if (din_rise < 0) or (din_fall < 0) or (dout_rise < 0) or (dout_fall < 0) or (dout_next < 0)
  let amp_delay_ps = 9999
  let amp_duty_error_ps = 9999
end
echo "amp_delay_ps = $&amp_delay_ps"
echo "amp_duty_error_ps = $&amp_duty_error_ps"

* clock distribution skew and duty
let clk_rise = sentinel
let clk_fall = sentinel
let clkb_rise = sentinel
let clk_next = sentinel
meas tran clk_fall when v(clk)=$&half fall=1 td=9n
meas tran clk_rise when v(clk)=$&half rise=1 td=9n
meas tran clkb_rise when v(clk_b)=$&half rise=1 td=8.7n
meas tran clk_next when v(clk)=$&half rise=2 td=9n
let period = clk_next-clk_rise
let high_time = clk_fall-clk_rise
if high_time < 0
  let high_time = high_time+period
end
let skew = clkb_rise-clk_fall
if skew > period/2
  let skew = skew-period
end
if skew < -period/2
  let skew = skew+period
end
let clk_skew_ps = 1e12*abs(skew)
let clk_duty_error_ps = 1e12*abs(high_time-period/2)
if (clk_fall < 0) or (clk_rise < 0) or (clkb_rise < 0) or (clk_next < 0)
  let clk_skew_ps = 9999
  let clk_duty_error_ps = 9999
end
echo "clk_skew_ps = $&clk_skew_ps"
echo "clk_duty_error_ps = $&clk_duty_error_ps"

* offset dac referred to the pad
let t_zero = sentinel
let t_plus1 = sentinel
let t_minus1 = sentinel
let t_plus31 = sentinel
let t_minus32 = sentinel
meas tran t_zero when v(q_zero)=$&half rise=1 td=1.5n
meas tran t_plus1 when v(q_plus1)=$&half rise=1 td=1.5n
meas tran t_minus1 when v(q_minus1)=$&half rise=1 td=1.5n
meas tran t_plus31 when v(q_plus31)=$&half rise=1 td=1.5n
meas tran t_minus32 when v(q_minus32)=$&half rise=1 td=1.5n
let slope_mv = 300/8e-9
let th_0 = slope_mv*t_zero
let th_p1 = slope_mv*t_plus1
let th_m1 = slope_mv*t_minus1
let th_p31 = slope_mv*t_plus31
let th_m32 = slope_mv*t_minus32
let step_avg = (th_p31-th_m32)/63
let step_max = max(abs(th_p1-th_0), abs(th_0-th_m1))
let dac_step_mv = max(step_avg, step_max)
let dac_range_pos_mv = abs(th_p31-th_0)
let dac_range_neg_mv = abs(th_0-th_m32)
if (t_zero < 0) or (t_plus1 < 0) or (t_minus1 < 0) or (t_plus31 < 0) or (t_minus32 < 0)
  let dac_step_mv = 9999
  let dac_range_pos_mv = 0
  let dac_range_neg_mv = 0
end
echo "dac_step_mv = $&dac_step_mv"
echo "dac_range_pos_mv = $&dac_range_pos_mv"
echo "dac_range_neg_mv = $&dac_range_neg_mv"

* start-up, first output edge from which every edge is within 10 ps of the settled delay
let start_in = v(start_pad)-v(start_vref)
let edge_count = 44
let delays = vector(edge_count)
let times = vector(edge_count)
let k = 0
let start_bad = 0
while k lt edge_count
  let number = floor(k/2)+1
  let t_in = sentinel
  let t_out = sentinel
  if k - 2*floor(k/2) eq 0
    meas tran t_in when start_in=0 rise=$&number td=1n
    meas tran t_out when v(start_out)=$&half rise=1 td=$&t_in
  else
    meas tran t_in when start_in=0 fall=$&number td=1n
    meas tran t_out when v(start_out)=$&half fall=1 td=$&t_in
  end
  if (t_in lt 0) or (t_out lt 0)
    let start_bad = 1
  end
  let delays[k] = t_out-t_in
  let times[k] = t_out
  let k = k+1
end
let settled_rise = delays[edge_count-2]
let settled_fall = delays[edge_count-1]
let k = edge_count-1
let first = edge_count-1
while k ge 0
  let settled = settled_rise
  if k - 2*floor(k/2) eq 1
    let settled = settled_fall
  end
  if abs(delays[k]-settled) gt 10e-12
    break
  end
  let first = k
  let k = k-1
end
let amp_startup_ns = 1e9*(times[first]-1.05e-9)
if (start_bad eq 1) or (first ge edge_count-4)
  let amp_startup_ns = 9999
end
echo "amp_startup_ns = $&amp_startup_ns"
.endc

.end
