* model bench: pump step against phase at @CORNER@
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 @VDD@
ven en 0 @VDD@
vpark vpark 0 @VPARK@

* park and detector reset released after 2 ns
vpark_control park_source 0 pwl(0 @VDD@ 2n @VDD@ 2.03n 0)
rpark_control park_source park 1k
vrst rst_source 0 pwl(0 @VDD@ 2n @VDD@ 2.03n 0)
rrst rst_source rst 1k

* clk_b, data and middle through cmos buffers
vclk clk_source 0 pulse(0 @VDD@ @CLK_DELAY@ 30p 30p 282.5p 625p)
rclk clk_source clk_in 50
xclk1_p clk_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xclk1_n clk_mid clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xclk2_p clk_b clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xclk2_n clk_b clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
vdata data_source 0 @DATA@
rdata data_source data_in 50
xdata1_p data_mid data_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdata1_n data_mid data_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdata2_p data data_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdata2_n data data_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
vmiddle middle_source 0 @MIDDLE@
rmiddle middle_source middle_in 50
xmiddle1_p middle_mid middle_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmiddle1_n middle_mid middle_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmiddle2_p middle middle_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmiddle2_n middle middle_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* rising detector into the pump, the falling one held in reset, the pump current from dl_bias
xpd clk_b data middle rst up dn vdd 0 pd
xbias vctl en vn vp icp vpark vdd 0 dl_bias
xcp up dn 0 0 icp park vpark vctl vdd 0 cp

.option method=gear chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
save v(clk_b) v(data) v(middle) v(vctl)
tran 2p @STOP@ 0 2p
let clock = v(clk_b)
let data = v(data)
let middle = v(middle)
let control = v(vctl)
wrdata pump.txt clock data middle control
rusage all
.endc
.end
