.subckt clk_drv clk en pad vdd vss

* replica of the flop output stage
xpr1 rb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ weak so the falling edge takes as long as the rising one
xnr1 rb vdd rm vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ same stack as the flop, upper gate held on
xnr2 rm clk vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xpr2 rq rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnr3 rq rb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

xdrv rq en pad vdd vss tx_drv

cw_rb rb vss 0.5f $ wire estimate
cw_rm rm vss 0.3f $ wire estimate
cw_rq rq vss 3f $ wire estimate
.ends
