.subckt clk_dist clk_p clk_n clk clk_b vdd vss

* first stage
* Every stage sits between an edge of each type in the other path (clk_b rises through n, p, n, p
* from the input, clk falls through p, n, p, n), so the chains are sized for equal pmos and nmos
* delay in both paths and not stage by stage. A p/n strength shift then moves both outputs alike.
xa1_p a1 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ first cut's size, now a fanout of about 5 into stage two, so its edges balance stage two of the other path
xa1_n a1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_p b1 clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xa1_p
xb1_n b1 clk_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1a_p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1a_n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1b_p a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1b_n a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_a1 a1 vss 1f $ wire estimate
cw_b1 b1 vss 1f $ wire estimate

* second stage
* Fanout of about 5 into the output stage, so this stage holds about as much delay as the first and
* output stages together.
xa2_p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 m=6 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ sets clk's falling edge against clk_b's rising edge
xa2_n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three times the first cut
xb2_p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 m=6 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ sets clk_b's falling edge against clk's rising edge, 1 um moves that skew about 15 ps at ss
xb2_n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 m=6 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ weaker than the pull-up's share, so b2 falls no faster than a2 rises
xk2a_p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the drivers, scaled with them
xk2a_n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xk2a_p
xk2b_p a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xk2a_p
xk2b_n a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xk2a_p
cw_a2 a2 vss 2f $ wire estimate
cw_b2 b2 vss 2f $ wire estimate

* output stage
* The outputs are not cross-coupled. A cross-coupled pair fought clk_b's pmos with an nmos and clk's
* nmos with a pmos, which doubled the p/n dependence of the skew (-16 ps at fs_hot, +5 ps at ss).
xa3_p clk a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.25 times the first cut, for 16 lanes' clock pins and their dummy on each output
xa3_n clk a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xa3_p
xb3_p clk_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 times xa3_p, as in the first cut, which keeps the two paths' pmos and nmos delays equal
xb3_n clk_b b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xa3_n

* other 15 lanes and the dummy
* The 16th lane's own blocks are in the bench or the lane that holds this cell. The dummy is a lane's
* clock pins with clk and clk_b swapped, once for each of the 16 lanes, so each output carries 16
* lanes' clk pins and 16 lanes' clk_b pins with the same drain swings.
xother_lanes clk clk_b vdd vss lane_clock_load m=15
xdummy clk_b clk vdd vss lane_clock_load m=16
cw_clk clk vss 200f $ wire estimate, clock spine across 16 lanes
cw_clk_b clk_b vss 200f $ wire estimate, clock spine across 16 lanes

.ends clk_dist
