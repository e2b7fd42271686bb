.subckt tspc_dff d clk q vdd vss

* input p-latch
xp1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two pfets in series against one nfet
xp2 n1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only sets n1 while clk is low

* precharged stage
xp3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 n2 n1 b2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fast discharge keeps the qb dip short
xn3 b2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* output n-latch
xp4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn4 qb n2 b3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ weak stack slows q rise to match the extra stage on q fall
xn5 b3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* output buffer
xp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

cw_a1 a1 vss 0.3f $ wire estimate
cw_n1 n1 vss 0.5f $ wire estimate
cw_b2 b2 vss 0.3f $ wire estimate
cw_n2 n2 vss 0.5f $ wire estimate
cw_b3 b3 vss 0.3f $ wire estimate
cw_qb qb vss 0.5f $ wire estimate
cw_q q vss 1f $ wire estimate
.ends
