.subckt clock_gate clk en gclk vdd vss

* Every kit device line carries its m, because ngspice multiplies only a written m when a bench
* stands one instance with m=N in for N lanes.

* latch clock
xclkinv_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ minimum, drives four transmission-gate devices
xclkinv_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum

* latch, transparent while clk is low
* The latch closes one inverter after clk rises, so en must hold that long past the rising edge. A flop
* on the same edge gives it.
xpass_n latch clk_b en vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum, the latch has a whole half period to follow en
xpass_p latch clk en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ minimum
xstore_p latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ minimum
xstore_n latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum
xkeep_p enabled latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ minimum, drives the hold gate and one nand input
xkeep_n enabled latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum
xhold_n latch clk enabled vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum, closes the loop while clk is high
xhold_p latch clk_b enabled vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ minimum

* and with clk
xnand_pc gclk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ drives the output inverter only
xnand_pe gclk_b enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as xnand_pc
xnand_nc gclk_b clk nand_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ two in series, each twice the inverter's nmos
xnand_ne nand_s enabled vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as xnand_nc
xout_p gclk gclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ the comparator's tail and four precharge gates, about 25 ff with the route, in about 100 ps
xout_n gclk gclk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ as xout_p

cw_clk_b clk_b vss 0.5f $ wire estimate
cw_latch latch vss 0.5f $ wire estimate
cw_latch_b latch_b vss 0.5f $ wire estimate
cw_enabled enabled vss 0.5f $ wire estimate
cw_gclk_b gclk_b vss 0.5f $ wire estimate
cw_nand_s nand_s vss 0.3f $ wire estimate
cw_gclk gclk vss 2f $ wire estimate
.ends
