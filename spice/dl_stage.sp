.subckt dl_stage in out vn vp vdd vss
xpstarve top vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ three fingers of the bias diode, the p side of the 3:1 mirror
xp out in top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the inner nmos for mobility
xn out in bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for speed at ss
xnstarve bottom vn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 nf=3 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ three fingers of the bias diode, the n side of the 3:1 mirror
cw_out out vss 1f $ wire estimate
.ends
