.subckt sampler inp inn clk q vdd vss

* input buffers
* The line's outputs see the same first inverter and load as the detector's data input, so
* out and data keep one delay. The core's precharge kicks its input pair up through the gate-drain
* capacitance at every clk falling edge, which is when data changes, and the buffers keep that
* kick off the line.
xbufp1_p inp_1 inp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the detector's first data inverter
xbufp1_n inp_1 inp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the detector's first data inverter
xbufp2_p inp_2 inp_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the detector's second inverter, the same load on inp_1
xbufp2_n inp_2 inp_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the detector's second inverter
xbufn1_p inn_1 inn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbufp1_p
xbufn1_n inn_1 inn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xbufp1_n
xbufn2_p inn_2 inn_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbufp2_p
xbufn2_n inn_2 inn_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xbufp2_n
cw_inp_1 inp_1 vss 0.5f $ wire estimate
cw_inn_1 inn_1 vss 0.5f $ wire estimate
cw_inp_2 inp_2 vss 1f $ wire estimate
cw_inn_2 inn_2 vss 1f $ wire estimate
xcore inp_2 inn_2 clk q vdd vss sampler_core
.ends sampler

* strongarm latch without buffers, also the core of the lock-side comparator
.subckt sampler_core inp inn clk q vdd vss

* Every kit device line carries its m, because ngspice multiplies only a written m when a bench
* stands one instance with m=N in for N lanes.

* strongarm core
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ twice the pair, the stack resolves in about 40 ps at ss
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ lvt keeps gm at the 0.6 v common mode of the side comparator
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ matches xinp
xlatchnp setb resetb xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ half the pair, larger only adds cap on setb
xlatchnn resetb setb xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matches xlatchnp
xlatchpp setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ restores the winning side to vdd
xlatchpn resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matches xlatchpp

* precharge while clk is low
xpreset setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ also charges the tail through the pair, so sized for a full restore at ss
xprereset resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ matches xpreset
xprexp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ feeds the tail directly, otherwise a late input edge leaves resetb half charged
xprexn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ matches xprexp

* nand set-reset latch
* a set reaches q through both nands and the inverter, a reset through one nand, so the set
* path gets the wide devices. setb and resetb keep equal gate loads because any difference
* there shows up as input offset on the side comparator.
xnandqp1 qhold setb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ first stage of the slow set path
xnandqp2 qhold qbhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ holds only, keeps qhold light
xnandqn1 nq setb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ same gate load on setb as on resetb
xnandqn2 qhold qbhold nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ off the critical path, keeps qhold light
xnandqbp1 qbhold resetb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ same gate load on resetb as on setb
xnandqbp2 qbhold qhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 $ holds only
xnandqbn1 nqb resetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matches xnandqn1 for equal loads on setb and resetb
xnandqbn2 qbhold qhold nqb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ second stage of the set path, wider than its partner

* output buffer
xoutp q qbhold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ last stage of the set path, drives a flop input and its route
xoutn q qbhold vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m=1 $ reset path has a stage less, so a weaker pull-down

cw_tail tail vss 0.5f $ wire estimate
cw_xp xp vss 0.5f $ wire estimate
cw_xn xn vss 0.5f $ wire estimate
cw_setb setb vss 1f $ wire estimate
cw_resetb resetb vss 1f $ wire estimate
cw_qhold qhold vss 1f $ wire estimate
cw_qbhold qbhold vss 1f $ wire estimate
cw_nq nq vss 0.3f $ wire estimate
cw_nqb nqb vss 0.3f $ wire estimate
cw_q q vss 2f $ wire estimate
.ends sampler_core
