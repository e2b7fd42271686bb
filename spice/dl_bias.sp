.subckt dl_bias vctl en vn vp icp vpark vdd vss
* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* control
xctl vp vctl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ spreads the delay curve over about 0.6 v of vctl
xtail tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few millivolts at full current

* floor
* The floor device is a small copy of xctl with its gate on vpark, so the smallest stage current
* is a fixed part of the park current at every corner and the longest delay sits near a fixed
* multiple of the park delay. Its width stays inside one model bin (0.6 to 0.61 um at l 0.25
* to 0.5 um), because the ss model of the 0.42 to 0.52 um bin at l 0.3 um carries almost no
* current.
xfloor vp vpark tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.32 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ longest delay about 2.1 UI, under the pulse limit and 1.25 UI past the shortest

* mirrors
xpdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the stage p starver
xpmirror vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ narrower than the diode: its drain sits far lower than the starvers', and at full width the n side outran the p side and rising outputs came 11 ps late at long delay
xndiode vn vn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one finger of the stage n starver
xncp icp vn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ two fingers, so icp is two thirds of a stage's current

* bias decoupling
* Each switching stage kicks vn and vp through the starvers' gate-drain capacitance, so both
* nodes carry about 200 fF of mim to their own rail.
xdecapn vn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdecapp vp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_vn vn vss 2f $ wire estimate
cw_vp vp vss 2f $ wire estimate

* off state
xoffp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds vp at vdd against leakage only
xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds vn at vss against leakage only
.ends
