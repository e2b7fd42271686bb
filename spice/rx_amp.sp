.subckt rx_amp in vref en ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 out outb vdd vss

* enable and code complements
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0_p ofs0b ofs0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0_n ofs0b ofs0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1_p ofs1b ofs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_n ofs1b ofs1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2_p ofs2b ofs2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_n ofs2b ofs2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3_p ofs3b ofs3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3_n ofs3b ofs3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4_p ofs4b ofs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4_n ofs4b ofs4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5_p ofs5b ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5_n ofs5b ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_enb enb vss 1f $ wire estimate

* bias
xbias_sw bias_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_r bias_top nbias vss sky130_fd_pr__res_high_po w=0.35 l=14 $ about 80 ua into the diode at tt, enough to charge the mirror gates in under 20 ns at ss
xbias_d nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 units, 2.5 ua each
xbias_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_nbias nbias vss 3f $ wire estimate

* input pair
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 400 ua
xin_p n1 in tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail in saturation with the pad low at ss, 5.6 um2 for matching
xin_n n2 vref tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1_p vdd n1 vss sky130_fd_pr__res_high_po w=2 l=6.4 $ 1.2 kohm, wide for matching
xload1_n vdd n2 vss sky130_fd_pr__res_high_po w=2 l=6.4
cw_tail1 tail1 vss 2f $ wire estimate

* tail compensation
* The input drives the tail node through this capacitor, so the charge the tail capacitance takes
* as it follows the single-ended input is not drawn from the pair on one edge and returned on the other.
xtail_comp in tail1 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 300 ff, about the tail node's own capacitance with the lvt pair
cw_n1 n1 vss 2f $ wire estimate
cw_n2 n2 vss 2f $ wire estimate

* offset dac
* Every unit always flows into one of the two loads, so the load current and the stage delay
* do not move with the code. The fixed unit on n1 cancels the half step that the steering leaves.
xdac_fix n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2.1 ua units set the step near 2.3 mv
xdac0 d0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac0_a n2 ofs0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch a unit, so every unit sees the same drain voltage
xdac0_b n1 ofs0b d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac1_a n2 ofs1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac1_b n1 ofs1b d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac2_a n2 ofs2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac2_b n1 ofs2b d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac3 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac3_a n2 ofs3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac3_b n1 ofs3b d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac4 d4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=16 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac4_a n2 ofs4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac4_b n1 ofs4b d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac5 d5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=32 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac5_a n1 ofs5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sign bit steers the other way
xdac5_b n2 ofs5b d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gain stage
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=120 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 300 ua
xgain_p s2n n2 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgain_n s2p n1 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2_p vdd s2p vss sky130_fd_pr__res_high_po w=1 l=8.5 $ 3.2 kohm, enough swing to steer the converter at ss
xload2_n vdd s2n vss sky130_fd_pr__res_high_po w=1 l=8.5
cw_tail2 tail2 vss 2f $ wire estimate
cw_s2p s2p vss 2f $ wire estimate
cw_s2n s2n vss 2f $ wire estimate

* differential to cmos
* The pair's two currents each pull one output up and, mirrored once more, the other output
* down, so pa and pb are exact complements.
xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=60 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 150 ua
xconv_p c1 s2p tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_n c2 s2n tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_2 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_a pa c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the branch current for the edge
xup_b pb c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_1 m1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_2 m2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode_1 m1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiode_2 m2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_a pa m2 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 m=2 ad=0.33 as=0.33 pd=2.88 ps=2.88 $ 15 % over the diode, so the falling edge through two mirrors keeps up with the rising one
xdown_b pb m1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 m=2 ad=0.33 as=0.33 pd=2.88 ps=2.88
cw_tail3 tail3 vss 1f $ wire estimate
cw_c1 c1 vss 1f $ wire estimate
cw_c2 c2 vss 1f $ wire estimate
cw_m1 m1 vss 1f $ wire estimate
cw_m2 m2 vss 1f $ wire estimate
cw_pa pa vss 1f $ wire estimate
cw_pb pb vss 1f $ wire estimate

* parked outputs
xpark_a pa enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_b pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
xia_p qa pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia_n qa pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib_p qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_n qb pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_ap qb qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak cross-coupling pulls the two edges together, a stronger one latches at ss
xlatch_an qb qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_bp qa qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_bn qa qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout_p out qa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_n out qa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutb_p outb qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutb_n outb qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_qa qa vss 1f $ wire estimate
cw_qb qb vss 1f $ wire estimate
cw_out out vss 2f $ wire estimate
cw_outb outb vss 2f $ wire estimate

.ends rx_amp
