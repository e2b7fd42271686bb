.subckt dline in vctl en out outb data datab middle middleb icp vpark vdd vss
xbias vctl en vn vp icp vpark vdd vss dl_bias

* input split
* The true chain starts through a pass gate and the complement chain through an inverter, so
* both see one gate of delay from in.
xsplit_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives one stage input, wide enough for the falling edge to match the pass gate at ss
xsplit_n inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the rising edge of the complement chain
xpass_n intrue vdd in vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matches the inverter delay
xpass_p intrue vss in vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the inverter delay
cw_intrue intrue vss 1f $ wire estimate
cw_inb inb vss 1f $ wire estimate

* true chain
xtrue1 intrue true1 vn vp vdd vss dl_stage
xtrue2 true1 true2 vn vp vdd vss dl_stage
xtrue3 true2 true3 vn vp vdd vss dl_stage
xtrue4 true3 true4 vn vp vdd vss dl_stage
xtrue5 true4 truetap vn vp vdd vss dl_stage
xtrue6 truetap true6 vn vp vdd vss dl_stage
xtrue7 true6 true7 vn vp vdd vss dl_stage
xtrue8 true7 trueend vn vp vdd vss dl_stage

* complement chain
xcomp1 inb comp1 vn vp vdd vss dl_stage
xcomp2 comp1 comp2 vn vp vdd vss dl_stage
xcomp3 comp2 comp3 vn vp vdd vss dl_stage
xcomp4 comp3 comp4 vn vp vdd vss dl_stage
xcomp5 comp4 comptap vn vp vdd vss dl_stage
xcomp6 comptap comp6 vn vp vdd vss dl_stage
xcomp7 comp6 comp7 vn vp vdd vss dl_stage
xcomp8 comp7 compend vn vp vdd vss dl_stage

cw_vn vn vss 4f $ wire estimate
cw_vp vp vss 4f $ wire estimate

* output buffers
* Every output leaves through the same small inverter, so out, data and middle share one delay
* after their chain node. data and datab drive the detector's drawn input, whose wiring adds about
* 0.8 ff to the gate that out and outb see in the sampler, so their inverters are 1.3 times as wide. Eight stages make every edge cross four n-starved and four p-starved
* nodes, so a mismatch of the two mirrors does not split rising and falling delays. middle is
* taken after the fifth stage of the other chain, which has the right polarity there, so Dhalf
* is three stages of eight (about 0.5 UI at the 1.5 UI park).
xout_p out compend vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few-ff loads
xout_n out compend vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos for equal edges
xoutb_p outb trueend vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few-ff loads
xoutb_n outb trueend vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos for equal edges
xdata_p data compend vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wider than out's, for the detector's extracted pin load
xdata_n data compend vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ half the pmos for equal edges
xdatab_p datab trueend vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wider than out's, for the detector's extracted pin load
xdatab_n datab trueend vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ half the pmos for equal edges
xmiddle_p middle truetap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the detector's Middle pin (7 um of gate and wiring): 1 um lagged it 40 to 55 ps
xmiddle_n middle truetap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos for equal edges
xmiddleb_p middleb comptap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the detector's Middle pin (7 um of gate and wiring): 1 um lagged it 40 to 55 ps
xmiddleb_n middleb comptap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos for equal edges
cw_out out vss 1f $ wire estimate
cw_outb outb vss 1f $ wire estimate
cw_data data vss 1f $ wire estimate
cw_datab datab vss 1f $ wire estimate
cw_middle middle vss 1f $ wire estimate
cw_middleb middleb vss 1f $ wire estimate

* off clamps
* With en low the starvers float every chain node, so the nodes that feed buffers are pulled low
* to keep the buffers out of crowbar current.
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xclamptruetap truetap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the starved stage is off
xclamptrueend trueend enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the starved stage is off
xclampcomptap comptap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the starved stage is off
xclampcompend compend enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the starved stage is off
.ends
