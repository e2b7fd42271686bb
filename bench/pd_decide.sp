phase detector alone: how late up fires when the clk_b edge comes just after the decision point

.param ui=625p edge=40p skew=0

* middle arms the detector, clk_b follows it by skew, and data comes late enough to leave up alone
vsupply vdd 0 {vdd}
vmiddle middle_source 0 pwl(0 0 {1n-edge/2} 0 {1n+edge/2} {vdd} {1n+ui-edge/2} {vdd} {1n+ui+edge/2} 0)
vclock clock_source 0 pwl(0 0 {1n+skew-edge/2} 0 {1n+skew+edge/2} {vdd} {1n+skew+ui/2-edge/2} {vdd} {1n+skew+ui/2+edge/2} 0)
vdata data_source 0 pwl(0 0 {1.2n+ui/2-edge/2} 0 {1.2n+ui/2+edge/2} {vdd} {1.2n+ui/2+ui-edge/2} {vdd} {1.2n+ui/2+ui+edge/2} 0)
vreset reset_source 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+edge} 0)
rmiddle middle_source middle_in 50
rclock clock_source clock_in 50
rdata data_source data_in 50
xmiddle_a middle_b middle_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmiddle_b middle_b middle_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xmiddle_c middle middle_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmiddle_d middle middle_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclock_a clock_b clock_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xclock_b clock_b clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclock_c clk_b clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclock_d clk_b clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdata_a data_b data_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdata_b data_b data_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdata_c data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdata_d data data_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
rreset reset_source rst 150

* pump switch gates as the load
xpd clk_b data middle rst up dn vdd 0 pd
cup up 0 4f
cdn dn 0 4f
.option method=gear
.save v(up) v(dn) v(vdd)
.control
* vectors made after a tran vanish with its plot, so every one is made here first
set num_threads=1
let half = 0
let nominal = 0
let up_delay = 0
let t = 0
let low = -150e-12
let high = 150e-12
let middle = 0
let at = 0
let late = vector(3)
let k = 0

* up delay with middle well ahead of clk_b
alterparam skew = 150e-12
reset
tran 1p 2.2n
let half = v(vdd)[0] / 2
meas tran t when v(up)=$&half rise=1
let nominal = t - 1n - 150e-12
let up_delay = nominal / 1e-12

* decision point by bisection: up fires on this clk_b edge, or a whole clock later
while k < 22
  let middle = (low + high) / 2
  alterparam skew = $&middle
  reset
  tran 1p 2.2n
  let t = 1
  meas tran t when v(up)=$&half rise=1
  if t < 1n + middle + nominal + 200e-12
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end

* lateness of up at 2, 1 and 0.5 ps past the decision point
let k = 0
foreach past 2e-12 1e-12 0.5e-12
  let at = high + $past
  alterparam skew = $&at
  reset
  tran 1p 2.2n
  let t = 1
  meas tran t when v(up)=$&half rise=1
  let late[k] = (t - 1n - at - nominal) / 1e-12
  let k = k + 1
end
let balance = high / 1e-12
let late_2ps = late[0]
let late_1ps = late[1]
let late_half_ps = late[2]
let resolve = (late[2] - late[0]) / ln(4)
echo up_delay_ps = $&up_delay
echo decision_ps = $&balance
echo late_2ps_ps = $&late_2ps
echo late_1ps_ps = $&late_1ps
echo late_half_ps_ps = $&late_half_ps
echo resolve_ps = $&resolve
.endc
.end
