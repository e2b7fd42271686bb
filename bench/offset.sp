offset: trim search and pad-referred threshold of the data amplifier
.include spice/dline.sp

vsupply vdd 0 {vdd}

* forwarded clock, 0.33 vpp at the clock pad
vclock_source clock_source 0 sin({vdd/2} 0.33 1.6g)
rclock_source clock_source clk_pad 50
xclock_term clk_pad vref vdd 0 vdd 0 rx_term
xvref clk_pad vref vdd 0 vref_gen
xclock_amp clk_pad vref vdd 0 0 0 0 0 0 0 clk_p clk_n vdd 0 rx_amp
cclk_p clk_p 0 10f
cclk_n clk_n 0 10f

* pad source, cut off during the search
* The ramp runs up and back down, so the amplifier delay cancels in the mean of the two crossings.
vpad_source pad_source 0 pwl(0 {vdd/2-0.1} 1n {vdd/2-0.1} 4.5n {vdd/2+0.1} 8n {vdd/2-0.1})
rpad_source pad_source pad 50

* termination and calibration switch controls
vterm_en term_source 0 0
rterm_en term_source term_en 1k
vcal_en cal_source 0 {vdd}
rcal_en cal_source cal_en 1k
xterm pad vref term_en cal_en vdd 0 rx_term

* offset code
vofs0 ofs0_source 0 0
vofs1 ofs1_source 0 0
vofs2 ofs2_source 0 0
vofs3 ofs3_source 0 0
vofs4 ofs4_source 0 0
vofs5 ofs5_source 0 0
rofs0 ofs0_source ofs0 1k
rofs1 ofs1_source ofs1 1k
rofs2 ofs2_source ofs2 1k
rofs3 ofs3_source ofs3 1k
rofs4 ofs4_source ofs4 1k
rofs5 ofs5_source ofs5 1k
xamp pad vref vdd cal_en ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 sliced sliced_b vdd 0 rx_amp

* line at a fixed control voltage
vcontrol control_source 0 0.9
rcontrol control_source vctl 1k
ccontrol vctl 0 200f
vicp vdd icp_source 0
xicp_diode icp icp icp_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
xline sliced vctl vdd out outb data datab middle middleb icp vctl vdd 0 dline
xdata_load_n 0 data 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdata_load_p vdd data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdatab_load_n 0 datab 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdatab_load_p vdd datab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* sampler, clk rising at 312.5 ps + n x 625 ps
vsample_clock sample_clock_source 0 pulse(0 {vdd} 292.5p 40p 40p 272.5p 625p)
rsample_clock sample_clock_source clk 50
xsampler out outb clk q vdd 0 sampler
xnext q clk next vdd 0 tspc_dff
cnext next 0 2f

* The output stage starts in the state that park leaves, out low: the transient's operating point
* holds the latch there and releases it at the start, as at the end of power-up, where the pad has
* sat on vref for the settling time with the amplifier enabled and code 0 applied.
.ic v(xamp.qa)={vdd} v(xamp.qb)=0

.save v(vdd) v(pad) v(pad_source) v(vref) v(sliced) v(q) v(clk_p)
.option method=gear

.control
set num_threads=1

* The search runs as offset_cal runs it, in one transient: the pad sits on vref through the
* calibration switch with the termination off, the search's first code (0) is applied from the
* start, and each later trial's code is applied to the running circuit, so the amplifier keeps its
* state from trial to trial. A trial counts the sampler's decisions on 16 clk rising edges after
* three clock periods of settling and keeps its bit when 9 or more are ones (offset_cal's vote).
* The chip's two word clocks of settling and its skipped word are not simulated: nothing in the
* amplifier, line or sampler holds a memory that long besides the state that the transient keeps.
op
let supply = v(vdd)
set supply = "$&supply"
destroy all
alter @rpad_source[resistance] = 1e9
set u = 0
set weight = 32
set start_ns = 0
set trial_ns = 12.5
set trial = 0
set next_code = 0
stop when time > 12.5n
tran 25p 75n
while $trial lt 6
  let t_trial = 1e-9*($start_ns + $trial*$trial_ns)
  let ones = 0
  let n = 0
  while n lt 16
    let t_sample = t_trial + 0.6875e-9 + (3 + n)*625e-12
    meas tran q_level find v(q) at=$&t_sample
    if q_level gt $supply/2
      let ones = ones + 1
    end
    let n = n + 1
  end
  echo "trial $trial code $next_code ones $&ones"
  if ones ge 9
    let u = $u + $weight
    set u = "$&u"
  end
  let weight = $weight/2
  set weight = "$&weight"
  let next = $trial + 1
  set trial = "$&next"
  if $trial lt 6
* next trial's code, written bit by bit in two's complement
    let code = $u + $weight - 32
    set next_code = "$&code"
    let rest = code
    if rest lt 0
      let rest = rest + 64
    end
    let drive = $supply*(rest - 2*floor(rest/2))
    alter @vofs0[dc] = $&drive
    let rest = floor(rest/2)
    let drive = $supply*(rest - 2*floor(rest/2))
    alter @vofs1[dc] = $&drive
    let rest = floor(rest/2)
    let drive = $supply*(rest - 2*floor(rest/2))
    alter @vofs2[dc] = $&drive
    let rest = floor(rest/2)
    let drive = $supply*(rest - 2*floor(rest/2))
    alter @vofs3[dc] = $&drive
    let rest = floor(rest/2)
    let drive = $supply*(rest - 2*floor(rest/2))
    alter @vofs4[dc] = $&drive
    let rest = floor(rest/2)
    let drive = $supply*(rest - 2*floor(rest/2))
    alter @vofs5[dc] = $&drive
    let t_stop = 1e-9*($start_ns + ($trial + 1)*$trial_ns)
    set t_stop = "$&t_stop"
    delete all
    if $trial lt 5
      stop when time > $t_stop
    end
    resume
  end
end
let offset_code = $u - 32
set offset_code = "$&offset_code"
destroy all

* thresholds against the termination midpoint, termination on and calibration switch off, at the
* search's code, at code 0 and at code -1; code 0 less code -1 is the major carry's step
alter @rpad_source[resistance] = 50
alter @vterm_en[dc] = $supply
alter @vcal_en[dc] = 0
set trimmed = 9999
set untrimmed = 9999
set below_zero = 9999
set midpoint = 9999
set clock_duty = 9999
set ramp = 0
while $ramp lt 3
  if $ramp eq 0
    let code = $offset_code
  end
  if $ramp eq 1
    let code = 0
  end
  if $ramp eq 2
    let code = -1
  end
  let rest = code
  if rest lt 0
    let rest = rest + 64
  end
  let drive = $supply*(rest - 2*floor(rest/2))
  alter @vofs0[dc] = $&drive
  let rest = floor(rest/2)
  let drive = $supply*(rest - 2*floor(rest/2))
  alter @vofs1[dc] = $&drive
  let rest = floor(rest/2)
  let drive = $supply*(rest - 2*floor(rest/2))
  alter @vofs2[dc] = $&drive
  let rest = floor(rest/2)
  let drive = $supply*(rest - 2*floor(rest/2))
  alter @vofs3[dc] = $&drive
  let rest = floor(rest/2)
  let drive = $supply*(rest - 2*floor(rest/2))
  alter @vofs4[dc] = $&drive
  let rest = floor(rest/2)
  let drive = $supply*(rest - 2*floor(rest/2))
  alter @vofs5[dc] = $&drive

* The ramp runs up and back down, so the amplifier delay cancels in the mean of the two crossings.
* Where the pad equals its source no current flows in the source resistor, so the pad is at the
* termination's own midpoint.
  tran 25p 8n
  let half = $supply/2
  let drift = v(pad) - v(pad_source)
  let t_up = -1
  let t_down = -1
  let t_mid = -1
  meas tran t_up when v(sliced)=$&half rise=1 td=1n
  meas tran t_down when v(sliced)=$&half fall=1 td=4.5n
  meas tran t_mid when drift=0 cross=1 td=1n
  let offset_mv = 9999
  let midpoint_mv = 9999
  if (t_up gt 0) and (t_down gt 0) and (t_mid gt 0)
    meas tran th_up find v(pad) at=$&t_up
    meas tran th_down find v(pad) at=$&t_down
    meas tran term_mid find v(pad) at=$&t_mid
    meas tran vref_avg avg v(vref) from=1n to=8n
    let offset_mv = 1000*((th_up + th_down)/2 - term_mid)
    let midpoint_mv = 1000*(term_mid - vref_avg)
  end
  if $ramp eq 0
    set trimmed = "$&offset_mv"
    set midpoint = "$&midpoint_mv"

* clock copy duty
    let clk_rise = -1
    let clk_fall = -1
    let clk_next = -1
    meas tran clk_rise when v(clk_p)=$&half rise=1 td=4n
    meas tran clk_fall when v(clk_p)=$&half fall=1 td=4n
    if clk_fall lt clk_rise
      meas tran clk_fall when v(clk_p)=$&half fall=2 td=4n
    end
    meas tran clk_next when v(clk_p)=$&half rise=2 td=4n
    let duty_ps = 9999
    if (clk_rise gt 0) and (clk_fall gt 0) and (clk_next gt 0)
      let duty_ps = 1e12*abs((clk_fall - clk_rise) - (clk_next - clk_rise)/2)
    end
    set clock_duty = "$&duty_ps"
  end
  if $ramp eq 1
    set untrimmed = "$&offset_mv"
  end
  if $ramp eq 2
    set below_zero = "$&offset_mv"
  end
  destroy all
  let next = $ramp + 1
  set ramp = "$&next"
end

let cal_failed = 0
if ($offset_code eq -32) or ($offset_code eq 31)
  let cal_failed = 1
end
let trimmed_mv = abs($trimmed)
let untrimmed_mv = $untrimmed
let carry_step_mv = 9999
if ($untrimmed lt 9999) and ($below_zero lt 9999)
  let carry_step_mv = $untrimmed - $below_zero
end
let midpoint_vref_mv = $midpoint
let clock_duty_error_ps = $clock_duty
echo "offset_code = $offset_code"
echo "cal_failed = $&cal_failed"
echo "trimmed_mv = $&trimmed_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "carry_step_mv = $&carry_step_mv"
echo "midpoint_vref_mv = $&midpoint_vref_mv"
echo "clock_duty_error_ps = $&clock_duty_error_ps"
.endc

.end
