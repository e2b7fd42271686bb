.subckt grouped a b vdd vss
xfirst a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xsecond b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 $ held
xinner a b vdd vss inner
xwrapped a b vss sky130_fd_pr__res_high_po_0p35 l=10 m=1
xwhole a b vss sky130_fd_pr__res_high_po w=0.35 l=10 m=1
cw_a a vss 1f $ wire estimate
.ends

.subckt other a vss
xlone a vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
