phase detector alone: re-arming for middle edges 2 UI apart in lock

.param ui=625p edge=40p dhalf=300p

vsupply vdd 0 {vdd}

* middle every 2 UI, data dhalf later, clk_b rising with data as in lock
vmiddle middle_source 0 pulse(0 {vdd} {1n-edge/2} {edge} {edge} {ui-edge} {2*ui})
vclock clock_source 0 pulse(0 {vdd} {1n+dhalf-edge/2} {edge} {edge} {ui/2-edge} {ui})
vdata data_source 0 pulse(0 {vdd} {1n+dhalf-edge/2} {edge} {edge} {ui-edge} {2*ui})
vreset reset_source 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+edge} 0)

* middle and data through the line's output buffer sizes, clk_b through a stronger one as clk_dist drives it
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
xdata_c data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xdata_d data data_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
rreset reset_source rst 150

xpd clk_b data middle rst up dn vdd 0 pd

* pump switch gates as the load
cup up 0 4f
cdn dn 0 4f

.option method=gear
.save v(up) v(dn) v(vdd) v(middle) v(xpd.rmid)

.control
set num_threads=1

* rmid is read just before middle edges 3 to 5, and 90 % of vdd counts as armed. The sweep starts
* at 150 ps, clear of the arming setup, so 0 means a failure there and 500 a pass at every step.
let found = 0
let last_pass = 0
let last_fraction = 0
let rearm_ps = 0
let first_ps = 150
let step_ps = 25
let dhalf_ps = first_ps
while dhalf_ps le 500
  let dhalf = dhalf_ps * 1e-12
  alterparam dhalf = $&dhalf
  reset
  tran 2p 7n
  let vd = v(vdd)[0]
  let half = vd / 2
  let worst = vd
  let k = 3
  while k le 5
    meas tran middle_rise when v(middle)=$&half rise=$&k
    let before = middle_rise - 5e-12
    meas tran rmid_at find v(xpd.rmid) at=$&before
    if rmid_at lt worst
      let worst = rmid_at
    end
    let k = k + 1
  end
  let fraction = worst / vd
  echo dhalf_ps $&dhalf_ps rmid_fraction $&fraction
  if found eq 0 & fraction lt 0.9
    let found = 1
    if dhalf_ps eq first_ps
      let rearm_ps = 0
    else
      let rearm_ps = last_pass + step_ps * (last_fraction - 0.9) / (last_fraction - fraction)
    end
  end
  let last_pass = dhalf_ps
  let last_fraction = fraction
  let dhalf_ps = dhalf_ps + step_ps
end
if found eq 0
  let rearm_ps = 500
end
echo rearm_dhalf_ps = $&rearm_ps
.endc
.end
