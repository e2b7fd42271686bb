.subckt pd_hold up_r dn_r rst rst_f vdd vss

* update strobe
* a detector cycle ends when up and dn are both high, so their overlap marks one finished update
xcountnand_pa count_b up_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the overlap of up and dn lasts only the detector's reset path
xcountnand_pb count_b dn_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same load on up and dn
xcountnand_na count_b up_r count_a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, fast fall so the strobe starts early
xcountnand_nb count_a dn_r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same load on up and dn
xcountinv_p count count_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives eight transmission gates within a short strobe
xcountinv_n count count_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pmos for equal edges
cw_count_a count_a vss 0.3f $ wire estimate
cw_count_b count_b vss 1.5f $ wire estimate
cw_count count vss 1.5f $ wire estimate

* reset inverter
xrstinv_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xrstinv_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
cw_rst_b rst_b vss 0.5f $ wire estimate

* four updates, a thermometer that saturates at all ones
xstage1 vdd count count_b rst stage1 vdd vss pd_hold_flop
xstage2 stage1 count count_b rst stage2 vdd vss pd_hold_flop
xstage3 stage2 count count_b rst stage3 vdd vss pd_hold_flop
xstage4 stage3 count count_b rst stage4 vdd vss pd_hold_flop

* pd_fall reset until the fourth update
xrstfnand_pa rst_f stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the reset gates of one detector
xrstfnand_pb rst_f rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xrstfnand_pa
xrstfnand_na rst_f stage4 rstf_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, releases within a gate delay
xrstfnand_nb rstf_a rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xrstfnand_na
cw_rstf_a rstf_a vss 0.3f $ wire estimate
cw_rst_f rst_f vss 1f $ wire estimate
.ends pd_hold

* static flop, rising edge, cleared by rst
* The master follows d while count is low, so the strobe only has to flip the slave within the
* overlap of up and dn. The slave's keeper is long so that it cannot pull the slave back before
* q has turned. Both loops keep their state through a burst of any length.
.subckt pd_hold_flop d clk clk_b rst q vdd vss
xmasterin_n master clk_b d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d is static long before the strobe
xmasterin_p master clk d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmasternor_pa masternor_a master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the nor
xmasternor_pb master_b rst masternor_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the nor
xmasternor_na master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmasternor_nb master_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the master
xmasterfb_p masterfb master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmasterfb_n masterfb master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmasterkeep_n master clk masterfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the loop while the strobe is high
xmasterkeep_p master clk_b masterfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the loop while the strobe is high
xslavein_n slave clk master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wider than the master gate, so the slave flips inside a short strobe
xslavein_p slave clk_b master_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xslavein_n
xslavenor_pa slavenor_a slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, raises q soon after the strobe
xslavenor_pb q rst slavenor_a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, raises q soon after the strobe
xslavenor_na q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslavenor_nb q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the slave
xslavefb_p slavefb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xslavefb_n slavefb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xslavekeep_n slave clk_b slavefb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, so a strobe that ends before q has turned cannot undo the slave
xslavekeep_p slave clk slavefb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, as xslavekeep_n
cw_master master vss 0.3f $ wire estimate
cw_master_b master_b vss 0.5f $ wire estimate
cw_masterfb masterfb vss 0.3f $ wire estimate
cw_masternor_a masternor_a vss 0.2f $ wire estimate
cw_slave slave vss 0.3f $ wire estimate
cw_slavefb slavefb vss 0.3f $ wire estimate
cw_slavenor_a slavenor_a vss 0.2f $ wire estimate
cw_q q vss 0.5f $ wire estimate
.ends pd_hold_flop
