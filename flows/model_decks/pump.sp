* model bench: pump step and null against vctl at @CORNER@
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 @VDD@
ven en 0 @VDD@
vpark vpark 0 @VPARK@
vpark_control park 0 0
vreset reset_source 0 pwl(0 @VDD@ 300p @VDD@ 340p 0)
rreset reset_source rst 150

* vctl held, stepped from point to point, with a ramp at the start that times the capacitance on it
vhold vctl 0 @VCTL@

* clk_b from a 40 ps source through 150 ohm, as in bench pump
vclk clock_source 0 @CLOCK@
rclk clock_source clk_b 150

* middle and data through the line's input split and output buffers, as in bench pump
vmiddle middle_source 0 @MIDDLE@
vdata data_source 0 @DATA@
rmiddle middle_source mid_in 150
rdata data_source dat_in 150
xmidsplit_p mid_n mid_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmidsplit_n mid_n mid_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidpass_n mid_t vdd mid_in 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmidpass_p mid_t 0 mid_in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmiddle_p middle mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiddle_n middle mid_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiddleb_p middleb mid_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiddleb_n middleb mid_t 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdatsplit_p dat_n dat_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdatsplit_n dat_n dat_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdatpass_n dat_t vdd dat_in 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xdatpass_p dat_t 0 dat_in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdata_p data dat_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdata_n data dat_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdatab_p datab dat_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdatab_n datab dat_t 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cw_mid_n mid_n 0 1f
cw_mid_t mid_t 0 1f
cw_dat_n dat_n 0 1f
cw_dat_t dat_t 0 1f
cw_middle middle 0 1f
cw_middleb middleb 0 1f
cw_data data 0 1f
cw_datab datab 0 1f

* both detectors into the pump, the pump current from dl_bias at the held vctl
xbias vctl en vn vp icp vpark vdd 0 dl_bias
xpd_rise clk_b data middle rst up_r dn_r vdd 0 pd
xpd_fall clk_b datab middleb rst up_f dn_f vdd 0 pd
xcp up_r dn_r up_f dn_f icp park vpark vctl park_out vdd 0 cp

.option method=gear chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
* a breakpoint of the vctl steps can cut the step below a femtosecond, which eight digits do not resolve
set numdgt=12
save v(clk_b) v(data) v(datab) v(vctl) i(vhold)
tran 5p @STOP@ 0 5p
let clock = v(clk_b)
let data = v(data)
let datab = v(datab)
let control = v(vctl)
let current = i(vhold)
wrdata pump.txt clock data datab control current
rusage all
.endc
.end
