.subckt cp up_r dn_r up_f dn_f icp park vpark vctl park_out vdd vss

* Every kit device line carries its m, because ngspice multiplies only a written m when a bench
* stands one instance with m=N in for N lanes.

* bias mirrors
xdiode icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the source width, so the pump runs at half of icp and the up source keeps its headroom up to vctl near 1.2 v
xmirror nbias icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half of icp, as the up sources
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_icp icp vss 2f $ wire estimate
cw_nbias nbias vss 2f $ wire estimate

* park control
xparkinv_p parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xparkinv_n parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
cw_parkb parkb vss 1f $ wire estimate

* rising-edge pump
xupnand_r_p upx_r up_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupnand_r_pk upx_r parkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupnand_r_n upx_r up_r upnand_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupnand_r_nk upnand_r parkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupinv_r_p upi_r upx_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupinv_r_n upi_r upx_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xuppass_r_n upt_r vdd upx_r vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xuppass_r_p upt_r vss upx_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupmain_r_p upn_r upi_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow rise, so the dump closes before the main switch opens; its length evens the up and down charge at lock
xupmain_r_n upn_r upi_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupdrv_r_p upa_r upt_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow rise, so the main switch closes before the dump opens
xupdrv_r_n upa_r upt_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_r_p dnx_r dn_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_r_pk dnx_r parkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_r_n dnx_r dn_r dnnand_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_r_nk dnnand_r parkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdninv_r_p dni_r dnx_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdninv_r_n dni_r dnx_r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xdnpass_r_n dnt_r vdd dnx_r vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xdnpass_r_p dnt_r vss dnx_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnmain_r_p dna_r dnt_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xdnmain_r_n dna_r dnt_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow fall, so the dump closes before the main switch opens
xdndrv_r_p dnn_r dni_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xdndrv_r_n dnn_r dni_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow fall, so the main switch closes before the dump opens
xsource_r source_r icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half the diode, so the source and its switch leave room for vctl up to about 1.2 v at ss
xupsw_r vctl upn_r source_r vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xupdump_r dump upa_r source_r vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xsink_r sink_r nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two fingers for the low end of vctl
xdnsw_r vctl dna_r sink_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdndump_r dump dnn_r sink_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
cw_upx_r upx_r vss 0.5f $ wire estimate
cw_upi_r upi_r vss 0.5f $ wire estimate
cw_upt_r upt_r vss 0.5f $ wire estimate
cw_upn_r upn_r vss 0.5f $ wire estimate
cw_upa_r upa_r vss 0.5f $ wire estimate
cw_dnx_r dnx_r vss 0.5f $ wire estimate
cw_dni_r dni_r vss 0.5f $ wire estimate
cw_dnt_r dnt_r vss 0.5f $ wire estimate
cw_dnn_r dnn_r vss 0.5f $ wire estimate
cw_dna_r dna_r vss 0.5f $ wire estimate
cw_source_r source_r vss 1f $ wire estimate
cw_sink_r sink_r vss 1f $ wire estimate

* falling-edge pump
xupnand_f_p upx_f up_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupnand_f_pk upx_f parkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupnand_f_n upx_f up_f upnand_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupnand_f_nk upnand_f parkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupinv_f_p upi_f upx_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupinv_f_n upi_f upx_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xuppass_f_n upt_f vdd upx_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xuppass_f_p upt_f vss upx_f vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupmain_f_p upn_f upi_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow rise, so the dump closes before the main switch opens; its length evens the up and down charge at lock
xupmain_f_n upn_f upi_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xupdrv_f_p upa_f upt_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow rise, so the main switch closes before the dump opens
xupdrv_f_n upa_f upt_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_f_p dnx_f dn_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_f_pk dnx_f parkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_f_n dnx_f dn_f dnnand_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnnand_f_nk dnnand_f parkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdninv_f_p dni_f dnx_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdninv_f_n dni_f dnx_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xdnpass_f_n dnt_f vdd dnx_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xdnpass_f_p dnt_f vss dnx_f vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdnmain_f_p dna_f dnt_f vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xdnmain_f_n dna_f dnt_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow fall, so the dump closes before the main switch opens
xdndrv_f_p dnn_f dni_f vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xdndrv_f_n dnn_f dni_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ slow fall, so the main switch closes before the dump opens
xsource_f source_f icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xsource_r
xupsw_f vctl upn_f source_f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xupdump_f dump upa_f source_f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xsink_f sink_f nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xsink_r
xdnsw_f vctl dna_f sink_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdndump_f dump dnn_f sink_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
cw_upx_f upx_f vss 0.5f $ wire estimate
cw_upi_f upi_f vss 0.5f $ wire estimate
cw_upt_f upt_f vss 0.5f $ wire estimate
cw_upn_f upn_f vss 0.5f $ wire estimate
cw_upa_f upa_f vss 0.5f $ wire estimate
cw_dnx_f dnx_f vss 0.5f $ wire estimate
cw_dni_f dni_f vss 0.5f $ wire estimate
cw_dnt_f dnt_f vss 0.5f $ wire estimate
cw_dnn_f dnn_f vss 0.5f $ wire estimate
cw_dna_f dna_f vss 0.5f $ wire estimate
cw_source_f source_f vss 1f $ wire estimate
cw_sink_f sink_f vss 1f $ wire estimate

* dump follower
* the idle currents are dumped at a copy of vctl, so the source and sink drains sit at the same
* voltage whether steered or not and no charge is shared onto vctl when the switches change over
* The nmos pair follows vctl from about 0.6 V up and the pmos pair from below the lock range to about
* 0.8 V at ss. Their output currents add on dump, so each takes over where the other runs out.
xfollow_tail follow_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the pump current so the follower can supply a whole unbalanced pump
xfollow_inp follow_d vctl follow_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ wide, so the tail keeps its headroom at the low end of vctl
xfollow_inn dump dump follow_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ matches xfollow_inp
xfollow_loadd follow_d follow_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ lvt and long, so the input pair stays saturated and dump follows vctl to the top of its range at ss
xfollow_load dump follow_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ matches xfollow_loadd
xfollowp_tail followp_tail icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a copy of the icp diode, twice the pump current as the nmos tail
xfollowp_inp followp_d vctl followp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ body on vdd, so the threshold keeps the pair saturated over followp_d down to about 0.3 V at ff
xfollowp_inn dump dump followp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ matches xfollowp_inp
xfollowp_loadd followp_d followp_d vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ lvt and wide, so followp_d sits low and the input pair keeps its headroom
xfollowp_load dump followp_d vss vss sky130_fd_pr__nfet_01v8_lvt w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 m=1 $ 6 % wider than its diode, to take out the offset that dump below followp_d and the starved nmos pair leave at the low end
xdumpcap dump vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 $ holds the dump node while one pump is steered to vctl
cw_follow_d follow_d vss 1f $ wire estimate
cw_followp_d followp_d vss 1f $ wire estimate
cw_dump dump vss 2f $ wire estimate

* park follower
* A unity-gain amplifier drives vctl to vpark while parked, so vpark carries gates only. It has its own
* bias because the line, and with it icp, is off in sleep. It stays biased outside park, because a tail
* that switched on at park drew the input pair's channel charge from vpark in every lane at once.
xpbias_src pbias vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ several ua with the full supply across its gate
xpbias_diode pbias pbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpark_tail park_tail pbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ twice the reference, so vctl slews at some tens of mv/ns
xpark_inp park_mirror vpark park_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ lvt for headroom at the low end of vpark
xpark_inn park_out park_out park_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ matches xpark_inp; the loop closes on park_out, so no channel charge of the pair lands on vctl at release
xpark_loadd park_mirror park_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ long for gain, so the systematic offset stays within about 2 mv from 0.7 to 1 v at tt
xpark_load park_out park_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ matches xpark_loadd
xpark_n park_out park vctl vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.26 ps=3.26 m=1 $ lvt and this wide, so the switch settles vctl near 1 v at ss; its charge at release moves vctl by about 1 mv
xpark_p park_out parkb vctl vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=6.26 ps=6.26 m=1 $ twice the nmos, to cancel its charge
cw_pbias pbias vss 0.5f $ wire estimate
cw_park_tail park_tail vss 0.5f $ wire estimate
cw_park_mirror park_mirror vss 0.5f $ wire estimate
cw_park_out park_out vss 1f $ wire estimate

* loop filter
xcap vctl vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 m=1 $ about 320 ff, which with the pmos follower's input gate keeps vctl near 0.38 pf at tt, so half of icp still gives a per-edge gain between 0.08 and 0.5
cw_vctl vctl vss 2f $ wire estimate
.ends
