.subckt dl_bias vctl en vn vp icp vpark vdd vss
* Every kit device line carries its m, because ngspice multiplies only a written m when a bench
* stands one instance with m=N in for N lanes.
* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ minimum, static
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum, static

* control
xctl vp vctl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ spreads the delay curve over about 0.6 v of vctl
xtail tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ a few millivolts at full current

* floor
* xctl's gate sits near its threshold, so its current at vpark rises from cold to hot, while an
* lvt device at 0.75 um sits near its zero-temperature-coefficient point. The floor's share of
* the park current then falls from cold to hot, which keeps the longest delay under the pulse
* limit at ff cold and above the detector's window at ss hot.
xfloor vp vpark tail vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1 $ 1.14 of xctl's current at park at tt, 0.89 at ss hot, 1.52 at ff cold, mid-bin in w and l

* mirrors
xpdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ one finger of the stage p starver
xpmirror vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1 $ narrower than the diode: its drain sits far lower than the starvers', and at full width the n side outran the p side and rising outputs came 11 ps late at long delay
xndiode vn vn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=1 $ one finger of the stage n starver
xncp icp vn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 m=1 $ two fingers, so icp is two thirds of a stage's current

* bias decoupling
* Each switching stage kicks vn and vp through the starvers' gate-drain capacitance, so both
* nodes carry about 200 fF of mim to their own rail.
xdecapn vn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xdecapp vp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
cw_vn vn vss 2f $ wire estimate
cw_vp vp vss 2f $ wire estimate

* off state
xoffp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ holds vp at vdd against leakage only
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 $ holds vn at vss against leakage only
.ends
