.subckt clk_dist clk_p clk_n clk clk_b vdd vss

* first stage
* Every stage sits between an edge of each type in the other path (clk_b rises through n, p, n, p
* from the input, clk falls through p, n, p, n), so the chains are sized for equal pmos and nmos
* delay in both paths and not stage by stage. A p/n strength shift then moves both outputs alike.
xa1_p a1 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2 into stage two, so the first stage carries little of each path's delay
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
* Fanout of about 10 into the output stage, so this stage holds as much delay as the first and
* output stages together.
xa2_p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.55 l=0.15 m=2 ad=1.61 as=1.61 pd=11.68 ps=11.68 $ sets clk's falling edge against clk_b's rising edge, 1 um moves the skew about 8 ps
xa2_n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with xb3_p, its load
xb2_n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 m=2 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ weaker than the pull-up's share, so b2 falls no faster than a2 rises
xk2a_p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2a_n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2b_p a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2b_n a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_a2 a2 vss 2f $ wire estimate
cw_b2 b2 vss 2f $ wire estimate

* output stage
* The outputs are not cross-coupled. A cross-coupled pair fought clk_b's pmos with an nmos and clk's
* nmos with a pmos, which doubled the p/n dependence of the skew (-16 ps at fs_hot, +5 ps at ss).
xa3_p clk a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.9 pf on each output
xa3_n clk a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3_p clk_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 times xa3_p, for a clk_b rising edge of about 70 ps, which the detectors' clock chains need
xb3_n clk_b b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* other 15 lanes
* A lane loads clk with 24 um of gate (sampler and deserialiser) and clk_b with 4 um (two
* detectors). clk_b carries 20 um a lane more as dummy gates, so both outputs see the same load
* and the stage stays symmetric.
xlane_clk_n vss clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=45 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 lanes of 12 um
xlane_clk_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=45 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlane_clkb_n vss clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 lanes of 2 um
xlane_clkb_p vdd clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_n vss clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 lanes of 10 um
xdummy_p vdd clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_clk clk vss 200f $ wire estimate, clock spine across 16 lanes
cw_clk_b clk_b vss 200f $ wire estimate, clock spine across 16 lanes

.ends clk_dist
