.subckt side_comparator vctl park_out clk lock_side vdd vss

* Every device line carries its m, because ngspice multiplies only a written m when a bench stands one
* instance with m=N in for N lanes.

* reference filter
* The core kicks both inputs by about 3.5 fC at each clock edge at tt. Its reference node carries the same
* capacitance as vctl, so both inputs move alike and the decision keeps its threshold, and the resistor
* keeps that kick off the park follower, whose input pair would pass it to vpark in every lane at once.
xref_r park_out reference vss sky130_fd_pr__res_high_po w=0.35 l=100 m=1 $ about 100 kohm, so the kick reaches vpark at a fifth of what the capacitor alone on park_out passes at tt; not the fixed-width form, whose inner line drops a bench's m
xref_c reference vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 m=1 $ matches the loop capacitor on vctl; with 100 kohm it settles in about 32 ns, far inside a park
cw_reference reference vss 1f $ wire estimate

* strongarm core
xcore vctl reference clk lock_side vdd vss sampler_core m=1
.ends
