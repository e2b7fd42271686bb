master dll re-park of 15 lanes
.include spice/master_dll.sp
.include spice/dline.sp
.param ui=625p edge=40p vstart=1 park_on=60n park_off=200n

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

xdut clk clk_b rst vpark lock vdd 0 master_dll

* 15 parked lanes
* Each lane's pump with its loop capacitor, its vctl 0.3 V either side of the start, which is near the
* lock point. Their icp floats, as a sleeping lane's line is off.
vpark_in park_s 0 pwl(0 0 {park_on} 0 {park_on+edge} {vdd} {park_off} {vdd} {park_off+edge} 0)
rpark_in park_s park 150
xlane1 0 0 0 0 icp1 park vpark vctl1 vdd 0 cp
xlane2 0 0 0 0 icp2 park vpark vctl2 vdd 0 cp
xlane3 0 0 0 0 icp3 park vpark vctl3 vdd 0 cp
xlane4 0 0 0 0 icp4 park vpark vctl4 vdd 0 cp
xlane5 0 0 0 0 icp5 park vpark vctl5 vdd 0 cp
xlane6 0 0 0 0 icp6 park vpark vctl6 vdd 0 cp
xlane7 0 0 0 0 icp7 park vpark vctl7 vdd 0 cp
xlane8 0 0 0 0 icp8 park vpark vctl8 vdd 0 cp
xlane9 0 0 0 0 icp9 park vpark vctl9 vdd 0 cp
xlane10 0 0 0 0 icp10 park vpark vctl10 vdd 0 cp
xlane11 0 0 0 0 icp11 park vpark vctl11 vdd 0 cp
xlane12 0 0 0 0 icp12 park vpark vctl12 vdd 0 cp
xlane13 0 0 0 0 icp13 park vpark vctl13 vdd 0 cp
xlane14 0 0 0 0 icp14 park vpark vctl14 vdd 0 cp
xlane15 0 0 0 0 icp15 park vpark vctl15 vdd 0 cp
.ic v(vctl1)={vstart+0.3} v(vctl2)={vstart-0.3} v(vctl3)={vstart+0.3} v(vctl4)={vstart-0.3} v(vctl5)={vstart+0.3}
+ v(vctl6)={vstart-0.3} v(vctl7)={vstart+0.3} v(vctl8)={vstart-0.3} v(vctl9)={vstart+0.3} v(vctl10)={vstart-0.3} v(vctl11)={vstart+0.3}
+ v(vctl12)={vstart-0.3} v(vctl13)={vstart+0.3} v(vctl14)={vstart-0.3} v(vctl15)={vstart+0.3}
.save v(vctl2)
.ic v(vpark)={vstart}
.option method=gear chgtol=1e-16
.save v(vpark) v(vctl1) v(vctl2)

.control
set num_threads=1

* the master locks with the lanes released, and the lanes park at 60 ns
tran 40p 200n 0 40p
let settled = -1
let vmax = 1e3
let vmin = -1e3
let vend = 1e3
let vctl_high = 1e3
let vctl_low = 1e3
meas tran settled avg v(vpark) from=45n to=60n
meas tran vmax max v(vpark) from=60n to=199n
meas tran vmin min v(vpark) from=60n to=199n
meas tran vend find v(vpark) at=199n
meas tran vctl_high find v(vctl1) at=199n
meas tran vctl_low find v(vctl2) at=199n
let disturbance = abs(vmax - settled) * 1e3
if abs(vmin - settled) * 1e3 gt disturbance
  let disturbance = abs(vmin - settled) * 1e3
end
let repark_error = abs(vend - settled) * 1e3
let follow_error = abs(vctl_high - vend) * 1e3
if abs(vctl_low - vend) * 1e3 gt follow_error
  let follow_error = abs(vctl_low - vend) * 1e3
end

* recovery: the last time after the park that vpark is more than 1 mV from settled
let recovery = 0
let scan = 199e-9
while scan gt 60e-9
  let sample = 1e3
  meas tran sample find v(vpark) at=$&scan
  if abs(sample - settled) gt 1e-3
    let recovery = (scan - 60e-9) * 1e9
    let scan = 0
  end
  let scan = scan - 1e-9
end
if settled lt 0
  let disturbance = 1e3
  let repark_error = 1e3
  let recovery = 1e6
end
echo repark_vpark_v = $&settled
echo repark_disturbance_mv = $&disturbance
echo repark_recovery_ns = $&recovery
echo repark_error_mv = $&repark_error
echo repark_follow_mv = $&follow_error
.endc
.end
