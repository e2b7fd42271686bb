.subckt dl_bias vctl en vn vp icp vdd vss
* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* control
xctl vp vctl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ spreads the delay curve over about 0.6 v of vctl
xtail tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few millivolts at full current

* floor
* The floor current is the sense device's threshold over xfloorres, so it rises where the stages
* are slow (cold, slow corner) and falls where they are fast, and bounds the longest delay that
* the pump can reach near the delay at which a single-UI pulse is still kept.
xfloorpull floorgate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few microamps, so the sense device sits near its threshold
xfloorsense floorgate floor tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so it runs below threshold and its gate-source voltage falls with temperature
xfloorpass vp floorgate floor vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low gate drive, so it stays saturated with vp low at ss
xfloorres floor tail vss sky130_fd_pr__res_high_po w=0.35 l=22 $ sets the floor
cw_floor floor vss 1f $ wire estimate
cw_floorgate floorgate vss 1f $ wire estimate

* mirrors
xpdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the stage p starver
xpmirror vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the control and floor current 1:1 to the n side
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
