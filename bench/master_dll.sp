master dll lock from minimum delay

.include spice/master_dll.sp
.include spice/dline.sp
.param ui=625p edge=40p release=2n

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

* reset, released at 2 ns
vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rrst rst_s rst 150

xdut clk clk_b rst vpark vdd 0 master_dll

* lane loads on vpark
* one parked lane pump, and its loop capacitor 15 times over for the other parked lanes
xlane_pump 0 0 0 0 lane_icp vdd vpark lane_vctl vdd 0 cp
xlane_caps vpark 0 sky130_fd_pr__cap_mim_m3_1 w=62 l=62

.control
tran 10p 400n 0 10p
let half = v(vdd)[0] / 2

* replica delay, start to out, every 2 ns after release
let count = 197
let delays = vector(count)
let failed = 0
let i = 0
while i < count
  let t = 3e-9 + i * 2e-9
  let edge_in = -1
  let edge_out = -1
  meas tran edge_in when v(xdut.start)=$&half rise=1 td=$&t
  let window = edge_in + 312.5e-12
  meas tran edge_out when v(xdut.out)=$&half rise=1 td=$&window
  if edge_in < 0 | edge_out < 0
    let failed = failed + 1
  end
  let delays[i] = (edge_out - edge_in) / 625e-12
  let i = i + 1
end

* settled within 0.01 ui of the final delay, which must be within 0.05 ui of 1 ui
let final = delays[count - 1]
let i = count - 1
while i > 0 & abs(delays[i - 1] - final) < 0.01
  let i = i - 1
end
let lock_time_ns = (3e-9 + i * 2e-9 - 2e-9) * 1e9
if abs(final - 1) > 0.05 | failed > 0
  let lock_time_ns = 1e6
end
meas tran vpark_v find v(vpark) at=398n
echo lock_time_ns = $&lock_time_ns
echo mdll_delay_ui = $&final
echo vpark_v = $&vpark_v
.endc
.end
