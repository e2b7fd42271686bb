* model bench: detector decisions and re-arming at @CORNER@
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 @VDD@
vreset reset_source 0 pwl(0 @VDD@ 1n @VDD@ 1.04n 0)
rreset reset_source rst 150

* clk_b from a 40 ps source through 150 ohm, as in bench pdstep
vclk clock_source 0 @CLOCK@
rclk clock_source clk_b 150

* middle and data through the line's input split and output buffers, as in bench pdstep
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

* the same split and buffers with the line deck's loads, which time the model's Dhalf
vmiddle_line line_middle_source 0 @MIDDLE@
vdata_line line_data_source 0 @DATA@
rmiddle_line line_middle_source line_mid_in 150
rdata_line line_data_source line_dat_in 150
xlmidsplit_p line_mid_n line_mid_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlmidsplit_n line_mid_n line_mid_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmidpass_n line_mid_t vdd line_mid_in 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xlmidpass_p line_mid_t 0 line_mid_in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlmiddle_p middle_line line_mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmiddle_n middle_line line_mid_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmiddleb_p middleb_line line_mid_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmiddleb_n middleb_line line_mid_t 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldatsplit_p line_dat_n line_dat_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xldatsplit_n line_dat_n line_dat_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldatpass_n line_dat_t vdd line_dat_in 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xldatpass_p line_dat_t 0 line_dat_in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xldata_p data_line line_dat_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xldata_n data_line line_dat_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldatab_p datab_line line_dat_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xldatab_n datab_line line_dat_t 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldataload_p line_data_load data_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xldataload_n line_data_load data_line 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xlmiddleload_p line_middle_load middle_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xlmiddleload_n line_middle_load middle_line 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cw_line_mid_n line_mid_n 0 1f
cw_line_mid_t line_mid_t 0 1f
cw_line_dat_n line_dat_n 0 1f
cw_line_dat_t line_dat_t 0 1f
cw_line_middle middle_line 0 1f
cw_line_middleb middleb_line 0 1f
cw_line_data data_line 0 1f
cw_line_datab datab_line 0 1f

* both detectors, the pump's switch gates as their load
xpd_rise clk_b data middle rst up_r dn_r vdd 0 pd
xpd_fall clk_b datab middleb rst up_f dn_f vdd 0 pd
cup_r up_r 0 4f
cdn_r dn_r 0 4f
cup_f up_f 0 4f
cdn_f dn_f 0 4f

.option method=gear chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
save v(clk_b) v(middle) v(middleb) v(data) v(datab) v(middle_line) v(data_line) v(up_r) v(dn_r) v(up_f) v(dn_f)
tran 5p @STOP@ 0 5p
let clock = v(clk_b)
let middle = v(middle)
let middleb = v(middleb)
let data = v(data)
let datab = v(datab)
let middle_line = v(middle_line)
let data_line = v(data_line)
let up_rise = v(up_r)
let dn_rise = v(dn_r)
let up_fall = v(up_f)
let dn_fall = v(dn_f)
wrdata @OUTPUT@ clock middle middleb data datab middle_line data_line up_rise dn_rise up_fall dn_fall
rusage all
.endc
.end
