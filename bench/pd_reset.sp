phase detector alone: reset path from the later of up and dn to both low

.param ui=625p edge=40p

vsupply vdd 0 {vdd}

* middle arms the detector, clk_b fires up 100 ps later and data fires dn 100 ps after that
vmiddle middle_source 0 pwl(0 0 {1n-edge/2} 0 {1n+edge/2} {vdd} {1n+ui-edge/2} {vdd} {1n+ui+edge/2} 0)
vclock clock_source 0 pwl(0 0 {1.1n-edge/2} 0 {1.1n+edge/2} {vdd} {1.1n+ui/2-edge/2} {vdd} {1.1n+ui/2+edge/2} 0)
vdata data_source 0 pwl(0 0 {1.2n-edge/2} 0 {1.2n+edge/2} {vdd} {1.2n+ui-edge/2} {vdd} {1.2n+ui+edge/2} 0)
vreset reset_source 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+edge} 0)

* sources through 50 ohm and an inverter pair, as a line output would drive them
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

xpd clk_b data middle rst up dn vdd 0 pd

* pump switch gates as the load
cup up 0 4f
cdn dn 0 4f

.option method=gear
.save v(up) v(dn) v(vdd)

.control
set num_threads=1
tran 2p 3n
let half = v(vdd)[0] / 2
meas tran up_rise when v(up)=$&half rise=1
meas tran dn_rise when v(dn)=$&half rise=1
meas tran up_fall when v(up)=$&half fall=1
meas tran dn_fall when v(dn)=$&half fall=1
let last_rise = max(up_rise, dn_rise)
let both_low = max(up_fall, dn_fall)
let reset_ps = (both_low - last_rise) / 1e-12
let up_ps = (up_rise - 1.1e-9) / 1e-12
let dn_ps = (dn_rise - 1.2e-9) / 1e-12
echo up_delay_ps = $&up_ps
echo dn_delay_ps = $&dn_ps
echo reset_ps = $&reset_ps
.endc
.end
