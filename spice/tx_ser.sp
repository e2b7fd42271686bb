.subckt tx_ser byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk rst en sout clk_byte clk_word vdd vss

* johnson divider, cleared while rst is high
xj0 dj0 clk j0 vdd vss tspc_dff
xj1 j0 clk j1 vdd vss tspc_dff
xj2 j1 clk j2 vdd vss tspc_dff
xj3 j2 clk j3 vdd vss tspc_dff
xpr1 rm1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rst must stay high for four clk cycles to flush the ring
xpr2 dj0 j3 rm1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 dj0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2 dj0 j3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load decode, state 0000
xpl1 lm1 j0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xpl2 lm2 j3 lm1 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpl3 load enb lm2 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnl1 load j0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the falling load edge starts the critical shift path
xnl2 load j3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl3 load enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl4 loadb load vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnl4 loadb load vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en low stops the loads, so zeros shift out within eight clk cycles
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* word decode, kept running while en is low
xpk1 km1 j0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk2 wload j3 km1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk1 wload j0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnk2 wload j3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk3 wloadb wload vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk3 wloadb wload vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load and shift muxes
xnb0 d0 load byte0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb0 d0 loadb byte0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns0 d0 loadb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ shifts zeros in behind the byte
xnb1 d1 load byte1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb1 d1 loadb byte1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns1 d1 loadb s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps1 d1 load s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb2 d2 load byte2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb2 d2 loadb byte2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns2 d2 loadb s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps2 d2 load s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb3 d3 load byte3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb3 d3 loadb byte3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns3 d3 loadb s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps3 d3 load s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb4 d4 load byte4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb4 d4 loadb byte4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns4 d4 loadb s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps4 d4 load s3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb5 d5 load byte5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb5 d5 loadb byte5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns5 d5 loadb s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps5 d5 load s4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb6 d6 load byte6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb6 d6 loadb byte6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns6 d6 loadb s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps6 d6 load s5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb7 d7 load byte7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb7 d7 loadb byte7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns7 d7 loadb s6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xps7 d7 load s6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shift register
xs0 d0 clk s0 vdd vss tspc_dff
xs1 d1 clk s1 vdd vss tspc_dff
xs2 d2 clk s2 vdd vss tspc_dff
xs3 d3 clk s3 vdd vss tspc_dff
xs4 d4 clk s4 vdd vss tspc_dff
xs5 d5 clk s5 vdd vss tspc_dff
xs6 d6 clk s6 vdd vss tspc_dff
xs7 d7 clk sout vdd vss tspc_dff

* word divider, toggles on every load
xpw1 wb w vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnw1 wb w vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnw2 x wload w vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpw2 x wloadb w vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnw3 x wloadb wb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpw3 x wload wb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpw4 wm1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw5 dw x wm1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnw4 dw rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw5 dw x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw dw clk w vdd vss tspc_dff

* clock outputs
xpo1 j0b j0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1 j0b j0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo2 clk_byte j0b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno2 clk_byte j0b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo3 clk_word wb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xno3 clk_word wb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

cw_rm1 rm1 vss 1f $ wire estimate
cw_dj0 dj0 vss 1f $ wire estimate
cw_j0 j0 vss 1f $ wire estimate
cw_j1 j1 vss 1f $ wire estimate
cw_j2 j2 vss 1f $ wire estimate
cw_j3 j3 vss 1f $ wire estimate
cw_lm1 lm1 vss 1f $ wire estimate
cw_lm2 lm2 vss 1f $ wire estimate
cw_enb enb vss 1f $ wire estimate
cw_km1 km1 vss 1f $ wire estimate
cw_wload wload vss 1f $ wire estimate
cw_wloadb wloadb vss 1f $ wire estimate
cw_wb wb vss 1f $ wire estimate
cw_x x vss 1f $ wire estimate
cw_wm1 wm1 vss 1f $ wire estimate
cw_dw dw vss 1f $ wire estimate
cw_w w vss 1f $ wire estimate
cw_j0b j0b vss 1f $ wire estimate
cw_d0 d0 vss 1f $ wire estimate
cw_d1 d1 vss 1f $ wire estimate
cw_d2 d2 vss 1f $ wire estimate
cw_d3 d3 vss 1f $ wire estimate
cw_d4 d4 vss 1f $ wire estimate
cw_d5 d5 vss 1f $ wire estimate
cw_d6 d6 vss 1f $ wire estimate
cw_d7 d7 vss 1f $ wire estimate
cw_s0 s0 vss 1f $ wire estimate
cw_s1 s1 vss 1f $ wire estimate
cw_s2 s2 vss 1f $ wire estimate
cw_s3 s3 vss 1f $ wire estimate
cw_s4 s4 vss 1f $ wire estimate
cw_s5 s5 vss 1f $ wire estimate
cw_s6 s6 vss 1f $ wire estimate
cw_load load vss 5f $ wire estimate
cw_loadb loadb vss 5f $ wire estimate
cw_clk clk vss 10f $ wire estimate
cw_sout sout vss 2f $ wire estimate
cw_clk_byte clk_byte vss 3f $ wire estimate
cw_clk_word clk_word vss 3f $ wire estimate
.ends
