.subckt rx_term pad vref term_en cal_en vdd vss

* enable complements
xterm_pu term_b term_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xterm_pd term_b term_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_pu cal_b cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_pd cal_b cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_term_b term_b vss 1f $ wire estimate
cw_cal_b cal_b vss 1f $ wire estimate

* upper arm
xru1 pad top vss sky130_fd_pr__res_high_po w=5.73 l=5.28 $ 372 ohm a unit, heads are 58 ohm of it
xru2 pad top vss sky130_fd_pr__res_high_po w=5.73 l=5.28
xru3 pad top vss sky130_fd_pr__res_high_po w=5.73 l=5.28
xru4 pad top vss sky130_fd_pr__res_high_po w=5.73 l=5.28
xsu top term_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=50 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 7 ohm, 7 % of the arm
cw_top top vss 4f $ wire estimate

* lower arm
xrd1 bot pad vss sky130_fd_pr__res_high_po w=5.73 l=5.28
xrd2 bot pad vss sky130_fd_pr__res_high_po w=5.73 l=5.28
xrd3 bot pad vss sky130_fd_pr__res_high_po w=5.73 l=5.28
xrd4 bot pad vss sky130_fd_pr__res_high_po w=5.73 l=5.28
xsd bot term_en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 7 ohm, matches the pull-up switch
cw_bot bot vss 4f $ wire estimate

* esd
* The kit's default series resistance (rs_int) leaves an internal node at about 1e-11 ohm from
* the pad, whose rounding error drives microamps into the pad, so it is set to zero.
xesd_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=30 rs_int=0
xesd_dn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=30 rs_int=0

* calibration switch
xcal_n pad cal_en vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcal_p pad cal_b vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_pad pad vss 5f $ wire estimate

.ends rx_term
