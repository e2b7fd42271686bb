.subckt lane_clock_load clk clk_b vdd vss

* sampler core on clk
* Every cycle one half of the core discharges behind the tail and the other half stays precharged, so
* the discharging half keeps its own devices and nodes and the precharged half sits on vdd. Which half
* discharges follows the data and does not change the load.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the core's tail, whose drain falls from about 1.2 V as clk rises
xpair_high xp vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pair input that is high, full swing from the sampler's buffers
xpair_low vdd vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pair input that is low, its source on the tail
xlatch_n setb vdd xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the discharging side's latch nmos, its gate on the precharged side
xprecharge_x xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the core's xprexp, drain swings rail to rail against clk
xprecharge_set setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the core's xpreset, drain swings rail to rail against clk
xprecharge_held vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ xprexn and xprereset of the precharged half, drains high
xsetb_p vdd setb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the other latch pmos and the nand pmos on setb (1 and 3 um)
xsetb_latch vdd setb vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the other latch nmos on setb, drain and source on the precharged side
xsetb_nand vss setb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the nand nmos on setb
cw_tail tail vss 0.5f $ wire estimate
cw_xp xp vss 0.5f $ wire estimate
cw_setb setb vss 1f $ wire estimate

* deserialiser flops on clk
* The shift register, the byte ring and the word flop put 13 flop clock inputs on clk (the capture flops
* are on clk_byte). PRBS data and the dividers leave about half of them with n1 high, whose n2, b2 and b3
* discharge at every clk rising edge, and half holding n2 high, so each group is 6.5 flops.
xeval_p3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge of n2, which discharges while clk is high
xeval_n2 n2 vdd b2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 m=6.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gate on n1, high
xeval_n3 b2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 m=6.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ foot of the precharged stage, drain charged to about 1.1 V while clk is low
xeval_p2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=6.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input latch's clocked pmos, a1 and n1 both high
xeval_p4 vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=6.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ output latch pmos on n2, qb high
xeval_n4 vdd n2 b3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=6.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ charges b3 from qb while n2 is high
xeval_n5 b3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=6.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ foot of the output latch
xhold_p3 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=6.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ n2 stays precharged
xhold_n3 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 m=6.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ b2 stays low with n1 low
xhold_p2 vss clk vss vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=6.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ n1 low, and a1 follows it while clk is low
xhold_n5 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=6.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ b3 stays low with qb low
cw_n2 n2 vss 3.25f $ wire estimate, 0.5 fF a flop
cw_b2 b2 vss 1.95f $ wire estimate, 0.3 fF a flop
cw_b3 b3 vss 1.95f $ wire estimate, 0.3 fF a flop

* both detectors' clock inputs on clk_b
* The first two inverters of each detector's clock delay, with the capacitances of the extracted
* detector on clk_b, clk_d1 and clk_d2 (two detectors each).
xclkd1_p clk_d1 clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the detector's first clock inverter
xclkd1_n clk_d1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the detector's first clock inverter
xclkd2_p clk_d2 clk_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the second inverter, the first one's load
xclkd2_n clk_d2 clk_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the second inverter, the first one's load
xclkd3_p vdd clk_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the third inverter's gate
xclkd3_n vss clk_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the third inverter's gate
cw_clk_b_d1 clk_b clk_d1 0.74f $ extracted
cw_clk_b_vdd clk_b vdd 0.235f $ extracted
cw_clk_b clk_b vss 0.724f $ extracted
cw_d1_d2 clk_d1 clk_d2 0.70f $ extracted
cw_d1 clk_d1 vss 1.96f $ extracted, to vdd and vss
cw_d2 clk_d2 vss 1.93f $ extracted, to vdd and vss
.ends lane_clock_load
