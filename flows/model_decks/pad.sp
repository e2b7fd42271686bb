* model bench: pad pulse response of tx_drv, channel and rx_term at @CORNER@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.sp

vsupply vdd 0 @VDD@
vmid mid 0 @HALF@
vref vref 0 @HALF@

* bits through a cmos buffer
vbits bits_source 0 @BITS@
rbits bits_source bits 50
xbuf1_p bitsb bits vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xbuf1_n bitsb bits 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xbuf2_p drive bitsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xbuf2_n drive bitsb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15

xdrv drive vdd pad_tx vdd 0 tx_drv
xchannel pad_tx pad_rx agg_a_tx agg_a_rx agg_b_tx agg_b_rx clk_tx clk_rx 0 channel
xterm pad_rx vref vdd 0 vdd 0 rx_term

* quiet aggressors and clock trace
ragg_a_tx agg_a_tx mid 50
ragg_a_rx agg_a_rx mid 50
ragg_b_tx agg_b_tx mid 50
ragg_b_rx agg_b_rx mid 50
rclk_tx clk_tx mid 50
rclk_rx clk_rx mid 50

* termination forced 100 mv either side of its midpoint, and left open
vforce force 0 pwl(0 @FORCE_HIGH@ 2n @FORCE_HIGH@ 2.1n @FORCE_LOW@ 20n @FORCE_LOW@)
vsense force pad_force 0
xterm_force pad_force vref vdd 0 vdd 0 rx_term
xterm_open pad_open vref vdd 0 vdd 0 rx_term

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(pad_rx) v(pad_open) i(vsense)
tran 2.5p @STOP@ 0 2.5p
let pad = v(pad_rx)
let open = v(pad_open)
let sense = i(vsense)
wrdata pad.txt pad open sense
rusage all
.endc
.end
