.subckt master_dll clk clk_b rst vpark vdd vss

* half-rate clock gating
* the replica gets every second clk edge and the detector the edges between, through matched gates, so the
* detector finishes each cycle before the next middle edge and the lock point does not rest on a divider duty cycle
xdivider select_b clk_b select vdd vss tspc_dff
xselinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartnand_p start_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartnand_ps start_b select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartnand_n start_b clk start_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartnand_ns start_a select vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartinv_p start start_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so the replica input edge is little slowed by its load
xstartinv_n start start_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtogglenand_p toggle_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtogglenand_ps toggle_b select_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtogglenand_n toggle_b clk toggle_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtogglenand_ns toggle_a select_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtoggleinv_p toggle toggle_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtoggleinv_n toggle toggle_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtoggle_load toggle toggle_load vss vdd vdd vss dl_stage $ unbiased copy of the first line stage, to match the start load

* replica line
xline start vpark vdd out outb data datab middle middleb icp vpark vdd vss dline

* detector and pump
* both pump pairs take the detector outputs, to double the current into the large vpark net
xpd toggle data middle rst up dn vdd vss pd
xpump up dn up dn icp rst vdd vpark vdd vss cp

* falling-edge detector's input gates
* datab and middleb feed nothing here, so they carry only the gates that a lane's pd_fall puts on them,
* held as in its reset, to keep the line's buffers loaded as in a lane
xdummy_data_p dummy_data datab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd's data inverter
xdummy_data_n dummy_data datab vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pd's data inverter
xdummy_mid_p vss middleb dummy_arm vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pd's middle pfet, drain on the reset-low node
xdummy_mid_n vdd middleb dummy_edge vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pd's middle nfet, drain on the reset-high node

cw_select select vss 1f $ wire estimate
cw_select_b select_b vss 1f $ wire estimate
cw_start_b start_b vss 0.5f $ wire estimate
cw_toggle_b toggle_b vss 0.5f $ wire estimate
cw_start start vss 1f $ wire estimate
cw_toggle toggle vss 1f $ wire estimate
cw_toggle_load toggle_load vss 1f $ wire estimate
cw_up up vss 1f $ wire estimate
cw_dn dn vss 1f $ wire estimate
cw_icp icp vss 2f $ wire estimate
cw_vpark vpark vss 50f $ wire estimate, routed to 16 lanes
cw_dummy_data dummy_data vss 0.5f $ wire estimate
cw_dummy_arm dummy_arm vss 0.5f $ wire estimate
cw_dummy_edge dummy_edge vss 0.5f $ wire estimate
.ends
