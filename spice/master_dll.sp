.subckt master_dll clk clk_b rst vpark lock vdd vss

* quarter-rate counter
* A two-flop Johnson ring: a leads b by one UI, each high for two UI of four. Every state is in the ring.
xcount_a b_b clk a vdd vss tspc_dff
xcount_b a clk b vdd vss tspc_dff
xbinv_p b_b b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbinv_n b_b b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xainv_p a_b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the shift inverter of six flops
xainv_n a_b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_p shift a_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocks six flops
xshift_n shift a_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* launch and reference
* The replica gets a one-UI pulse every four UI, rising on one clk edge (launch flop) and falling on the
* next (a). The detector's clock is the clk_b edge 1.5 UI after the launch (reference flop on clk_b).
* Both edges pass an equal flop, nand and inverter, and both nodes carry the line's input load and the
* detector's clock input load, so the two paths differ only by the clock skew.
* The reference flop gets half a UI from a clk edge to its own clock edge, so its input (a copy of a_b)
* comes straight from a lightly loaded flop and not through a_b's inverter, which missed that half UI
* at fs_hot.
xlaunch a clk launch_q vdd vss tspc_dff
xrefsource b clk refsource vdd vss tspc_dff
xreference refsource clk_b reference_q vdd vss tspc_dff
xclkload1 vss clk_b clkload1 vdd vss tspc_dff $ spare, so clk_b carries four flop clock inputs as clk does
xclkload2 vss clk_b clkload2 vdd vss tspc_dff
xclkload3 vss clk_b clkload3 vdd vss tspc_dff
xstartnand_p start_b launch_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartnand_pa start_b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartnand_n start_b launch_q start_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartnand_na start_s a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartinv_p start start_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so the line's input load adds little delay
xstartinv_n start start_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefnand_p ref_b reference_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefnand_pb ref_b b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefnand_n ref_b reference_q ref_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefnand_nb ref_s b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefinv_p ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xstartinv_p
xrefinv_n ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matching loads
* start carries a copy of the detector's clock input, ref a copy of the line's input split and first stages
xstartload_p startload start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pd's first clock inverter and the flag's first delay inverter
xstartload_n startload start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xstartload_p
xrefsplit_p refsplit ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ line's input inverter
xrefsplit_n refsplit ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line's input inverter
xrefpass_n refpass vdd ref vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ line's input pass gate
xrefpass_p refpass vss ref vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ line's input pass gate
xrefstage1 refsplit refstage1 vss vdd vdd vss dl_stage $ unbiased, gates only
xrefstage2 refpass refstage2 vss vdd vdd vss dl_stage $ unbiased, gates only

* replica line
xline start vpark vdd out outb data datab middle middleb icp vpark vdd vss dline

* detector and pump
* The detector arms on b, at the launch, so it never takes a data edge of the previous pulse for this one
* while the replica is shorter than about four UI, and compares data with the reference edge.
* Both pump pairs take the detector outputs.
xarm1_p arm_b b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm1_n arm_b b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xarm2_p arm arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector's six um of arming gates
xarm2_n arm arm_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd ref data arm pd_rst up dn vdd vss pd
xpump up dn up dn icp rst vdd vpark pump_park_out vdd vss cp
xfilter vpark vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ about 1.6 pf, for a per-update gain near 0.15 now that the parked lanes hang only gates on vpark

* no-edge reset
* up still high three UI after the launch means the data edge was lost. The detector is then held in
* reset for one cycle and vpark is pulled up by a source of its own, as the pump carries no current
* when a low vpark has starved the replica.
xstuck up shift stuck vdd vss tspc_dff
xrstnor_p1 rstnor_a rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstnor_p2 pd_rst_b stuck rstnor_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstnor_n1 pd_rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstnor_n2 pd_rst_b stuck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstinv_p pd_rst pd_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the detector's reset gates
xrstinv_n pd_rst pd_rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick vpark pd_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 100 ua, so a replica starved at vpark = 0 passes pulses again within about 100 ns at ss

* reset start
* rst pulls vpark to vdd, the short end, within a few ns
xrstb_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstb_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstpull vpark rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ma, 1.7 pf to vdd in a few ns

* lock flag
* The flag clock is ref through two inverters, the second weak under both flop clocks. out reaches the
* late flop through two lightly loaded inverters, so the late limit trails the reference edge by the
* difference of the two paths. The early flop takes that copy two inverters later, the first loaded, so
* the data edge must lie within a window of about 0.11 UI around the reference edge at tt. Both flops see a rising
* input on the same clock, so their setup drops out of the width. Four such updates in a row set lock,
* and rst and a lost edge clear it.
xflagclk1_p flagclk1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflagclk1_n flagclk1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xflagclk2_p flag_clk flagclk1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ weak for two flop clocks, so the clock trails the copy of out
xflagclk2_n flag_clk flagclk1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xoutcopy1_p outcopy1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutcopy1_n outcopy1 out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoutcopy2_p out_copy outcopy1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutcopy2_n out_copy outcopy1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwide1_p wide1 out_copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwide1_n wide1 out_copy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwide2_p out_late wide1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwide2_n out_late wide1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwideload1_p vdd wide1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, so the first window stage has a fanout of two; out_late carries the early flop alone, because a second load widened the window's short side to 0.115 ui at ss
xwideload1_n vss wide1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xwideload1_p
xlate out_copy flag_clk late vdd vss tspc_dff
xearly out_late flag_clk early vdd vss tspc_dff
xearlyinv_p early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearlyinv_n early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindow_p1 window_b early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_p2 window_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n1 window_b early_b window_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n2 window_s late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindowinv_p window window_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindowinv_n window window_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhistory1 window shift history1 vdd vss tspc_dff
xhistory2 history1 shift history2 vdd vss tspc_dff
xhistory3 history2 shift history3 vdd vss tspc_dff
xhistory4 history3 shift history4 vdd vss tspc_dff
xlocknand_p1 lock_b history1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlocknand_p2 lock_b history2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlocknand_p3 lock_b history3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlocknand_p4 lock_b history4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlocknand_n1 lock_b history1 lock_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xlocknand_n2 lock_s1 history2 lock_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlocknand_n3 lock_s2 history3 lock_s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlocknand_n4 lock_s3 history4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlocknor_p1 locknor_a rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xlocknor_p2 locknor_b stuck locknor_a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlocknor_p3 lock lock_b locknor_b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlocknor_n1 lock rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlocknor_n2 lock lock_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlocknor_n3 lock stuck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lane loads on the replica's outputs
* datab, middle and middleb carry the gates that a lane's detectors put on them
xdummy_data_p dummy_data datab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd's data inverter
xdummy_data_n dummy_data datab vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pd's data inverter
xdummy_outb_p dummy_outb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoutcopy1 on out
xdummy_outb_n dummy_outb outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xoutcopy1 on out
xdummy_mid_p vdd middle vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pd's middle pfet
xdummy_mid_n vss middle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pd's middle nfet
xdummy_midb_p vdd middleb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pd's middle pfet
xdummy_midb_n vss middleb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pd's middle nfet

cw_a a vss 1f $ wire estimate
cw_b b vss 1f $ wire estimate
cw_a_b a_b vss 1f $ wire estimate
cw_b_b b_b vss 0.5f $ wire estimate
cw_shift shift vss 2f $ wire estimate
cw_launch_q launch_q vss 0.5f $ wire estimate
cw_reference_q reference_q vss 0.5f $ wire estimate
cw_refsource refsource vss 0.5f $ wire estimate
cw_start_b start_b vss 0.5f $ wire estimate
cw_ref_b ref_b vss 0.5f $ wire estimate
cw_start start vss 1f $ wire estimate
cw_ref ref vss 1f $ wire estimate
cw_startload startload vss 0.5f $ wire estimate
cw_refsplit refsplit vss 1f $ wire estimate
cw_refpass refpass vss 1f $ wire estimate
cw_arm_b arm_b vss 0.5f $ wire estimate
cw_arm arm vss 1f $ wire estimate
cw_up up vss 1f $ wire estimate
cw_dn dn vss 1f $ wire estimate
cw_icp icp vss 2f $ wire estimate
cw_vpark vpark vss 50f $ wire estimate, routed to 16 lanes
cw_stuck stuck vss 0.5f $ wire estimate
cw_rst_b rst_b vss 0.5f $ wire estimate
cw_pd_rst_b pd_rst_b vss 0.5f $ wire estimate
cw_pd_rst pd_rst vss 1f $ wire estimate
cw_flag_clk flag_clk vss 1f $ wire estimate
cw_out_copy out_copy vss 0.5f $ wire estimate
cw_out_late out_late vss 0.5f $ wire estimate
cw_early early vss 0.5f $ wire estimate
cw_early_b early_b vss 0.5f $ wire estimate
cw_late late vss 0.5f $ wire estimate
cw_window window vss 1f $ wire estimate
cw_lock_b lock_b vss 0.5f $ wire estimate
cw_lock lock vss 2f $ wire estimate
cw_dummy_data dummy_data vss 0.5f $ wire estimate
cw_dummy_outb dummy_outb vss 0.5f $ wire estimate
.ends
