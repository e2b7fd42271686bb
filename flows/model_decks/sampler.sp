* model bench: sampler decision point, aperture and resolve time at @CORNER@
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 @VDD@

* clk and complementary data through cmos buffers
vclk clk_source 0 pulse(0 @VDD@ @CLK_DELAY@ 30p 30p 282.5p 625p)
rclk clk_source clk_in 50
xclk1_p clk_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xclk1_n clk_mid clk_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xclk2_p clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xclk2_n clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
vdata data_source 0 @DATA@
rdata data_source data_in 50
xdata_p inn data_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdata_n inn data_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdatab_p inp inn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdatab_n inp inn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

xsampler inp inn clk q vdd 0 sampler
xload_p qload q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(q)
tran 2p @STOP@ 0 2p
let clock = v(clk)
let inp = v(inp)
let inn = v(inn)
let q = v(q)
wrdata sampler.txt clock inp inn q
rusage all
.endc
.end
