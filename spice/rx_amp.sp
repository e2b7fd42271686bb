.subckt rx_amp in vref en cal ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 out outb vdd vss

* enable and code complements
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0_p ofs0b ofs0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0_n ofs0b ofs0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1_p ofs1b ofs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_n ofs1b ofs1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5_p ofs5b ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5_n ofs5b ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_enb enb vss 1f $ wire estimate
cw_calb calb vss 1f $ wire estimate

* segment decoder
* The level is code + 32: its bit 5 is ofs5 inverted (ofs5b), its bits 4 to 0 are ofs4 to ofs0.
* Segment k of 15 is on when the level's top four bits are k or more. First gjb, the complement of
* "bits 4 to 2 are j or more" (j = 1 to 7); then segment j is on when ofs5b or gj, which is
* nand(ofs5, gjb), and segment 8 + j when ofs5b and gj, which is nor(ofs5, gjb). Segment 8 is ofs5b.
* The gates are minimum-length static CMOS with series stacks widened to about the code inverters'
* strength; they switch only when the code changes, and the code settles for two word clocks.
xg1_pa g1x ofs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor3, g1b
xg1_pb g1y ofs3 g1x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_pc g1b ofs2 g1y vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_na g1b ofs4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1_nb g1b ofs3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1_nc g1b ofs2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2_pa g2x ofs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2, g2b
xg2_pb g2b ofs3 g2x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_na g2b ofs4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2_nb g2b ofs3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3_pa g3x ofs3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aoi21 !(ofs3 ofs2 + ofs4), g3b
xg3_pb g3x ofs2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3_pc g3b ofs4 g3x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3_na g3y ofs3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3_nb g3b ofs2 g3y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3_nc g3b ofs4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4_p g4b ofs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, g4b
xg4_n g4b ofs4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg5_pa g5b ofs3 g5x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 !((ofs3 + ofs2) ofs4), g5b
xg5_pb g5x ofs2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5_pc g5b ofs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5_na g5b ofs3 g5y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5_nb g5b ofs2 g5y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5_nc g5y ofs4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg6_pa g6b ofs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2, g6b
xg6_pb g6b ofs3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg6_na g6b ofs4 g6x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg6_nb g6x ofs3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg7_pa g7b ofs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3, g7b
xg7_pb g7b ofs3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg7_pc g7b ofs2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg7_na g7b ofs4 g7x vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xg7_nb g7x ofs3 g7y vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xg7_nc g7y ofs2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xs1_pa seg1 ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2, segment j
xs1_pb seg1 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_na seg1 ofs5 s1x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1_nb s1x g1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs9_pa s9x ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor2, segment 8 + j
xs9_pb seg9 g1b s9x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs9_na seg9 ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9_nb seg9 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1_p seg1b seg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complements for the switches
xi1_n seg1b seg1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi9_p seg9b seg9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9_n seg9b seg9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2_pa seg2 ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_pb seg2 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_na seg2 ofs5 s2x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2_nb s2x g2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs10_pa s10x ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs10_pb seg10 g2b s10x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs10_na seg10 ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10_nb seg10 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2_p seg2b seg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2_n seg2b seg2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi10_p seg10b seg10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10_n seg10b seg10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3_pa seg3 ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_pb seg3 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_na seg3 ofs5 s3x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3_nb s3x g3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs11_pa s11x ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs11_pb seg11 g3b s11x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs11_na seg11 ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11_nb seg11 g3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3_p seg3b seg3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3_n seg3b seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi11_p seg11b seg11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11_n seg11b seg11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4_pa seg4 ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_pb seg4 g4b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_na seg4 ofs5 s4x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4_nb s4x g4b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs12_pa s12x ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs12_pb seg12 g4b s12x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs12_na seg12 ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12_nb seg12 g4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4_p seg4b seg4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4_n seg4b seg4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi12_p seg12b seg12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi12_n seg12b seg12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5_pa seg5 ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_pb seg5 g5b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_na seg5 ofs5 s5x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5_nb s5x g5b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs13_pa s13x ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs13_pb seg13 g5b s13x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs13_na seg13 ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13_nb seg13 g5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5_p seg5b seg5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5_n seg5b seg5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi13_p seg13b seg13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi13_n seg13b seg13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6_pa seg6 ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6_pb seg6 g6b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6_na seg6 ofs5 s6x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6_nb s6x g6b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs14_pa s14x ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs14_pb seg14 g6b s14x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs14_na seg14 ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14_nb seg14 g6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6_p seg6b seg6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6_n seg6b seg6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi14_p seg14b seg14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi14_n seg14b seg14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7_pa seg7 ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7_pb seg7 g7b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7_na seg7 ofs5 s7x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7_nb s7x g7b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs15_pa s15x ofs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs15_pb seg15 g7b s15x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs15_na seg15 ofs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15_nb seg15 g7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi7_p seg7b seg7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7_n seg7b seg7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi15_p seg15b seg15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi15_n seg15b seg15 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
* do not move with the code: level (code + 32) units flow into n2 and the rest into n1.
* The two low bits are binary, and the rest are fifteen equal segments of four units in
* thermometer order, so no code change swaps a large source for the sum of the small ones. At
* every carry one segment of four units trades against three binary units. Each instance line is
* one draw of the kit's mismatch, so a binary sign source of 32 units against the 31 of the lower
* bits gave the major carry a sigma of 8.4 mV, against 1.5 mV here (30 samples at tt).
xdac_fix n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2.1 ua units set the step near 2.3 mv
xdac0 d0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac0_a n2 ofs0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch a unit, so every unit sees the same drain voltage
xdac0_b n1 ofs0b d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdac1_a n2 ofs1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdac1_b n1 ofs1b d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg1_src e1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg1_src_a n2 seg1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg1_src_b n1 seg1b e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg2_src e2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg2_src_a n2 seg2 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg2_src_b n1 seg2b e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg3_src e3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg3_src_a n2 seg3 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg3_src_b n1 seg3b e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg4_src e4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg4_src_a n2 seg4 e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg4_src_b n1 seg4b e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg5_src e5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg5_src_a n2 seg5 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg5_src_b n1 seg5b e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg6_src e6 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg6_src_a n2 seg6 e6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg6_src_b n1 seg6b e6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg7_src e7 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg7_src_a n2 seg7 e7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg7_src_b n1 seg7b e7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg8_src e8 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ segment 8 is on from level 32, where ofs5 is low
xseg8_src_a n2 ofs5b e8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg8_src_b n1 ofs5 e8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg9_src e9 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg9_src_a n2 seg9 e9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg9_src_b n1 seg9b e9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg10_src e10 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg10_src_a n2 seg10 e10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg10_src_b n1 seg10b e10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg11_src e11 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg11_src_a n2 seg11 e11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg11_src_b n1 seg11b e11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg12_src e12 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg12_src_a n2 seg12 e12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg12_src_b n1 seg12b e12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg13_src e13 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg13_src_a n2 seg13 e13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg13_src_b n1 seg13b e13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg14_src e14 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg14_src_a n2 seg14 e14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg14_src_b n1 seg14b e14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg15_src e15 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseg15_src_a n2 seg15 e15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xseg15_src_b n1 seg15b e15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
xlatch_ap qb qa latch_a_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak cross-coupling pulls the two edges together, a stronger one latches at ss
xlatch_an qb qa latch_a_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_bp qa qb latch_b_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatch_bn qa qb latch_b_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The latch is off while the offset is calibrated, so a search trial's decision does not depend
* on the state that the trial before left, which the latch's hysteresis would keep.
* Each latch inverter has its own switches: a shared one would join qa and qb through the two
* latch devices in series while the latch is off.
xlatch_a_head latch_a_top cal vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ over three times the latch pfet, so the latch keeps its strength in use
xlatch_a_foot latch_a_bottom calb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ over three times the latch nfet
xlatch_b_head latch_b_top cal vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_b_foot latch_b_bottom calb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_latch_a_top latch_a_top vss 1f $ wire estimate
cw_latch_a_bottom latch_a_bottom vss 1f $ wire estimate
cw_latch_b_top latch_b_top vss 1f $ wire estimate
cw_latch_b_bottom latch_b_bottom vss 1f $ wire estimate
xout_p out qa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_n out qa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutb_p outb qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutb_n outb qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_qa qa vss 1f $ wire estimate
cw_qb qb vss 1f $ wire estimate
cw_out out vss 2f $ wire estimate
cw_outb outb vss 2f $ wire estimate

.ends rx_amp
