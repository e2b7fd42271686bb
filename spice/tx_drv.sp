.subckt tx_drv in en pad vdd vss

* input and enable
xpi inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the serialiser output
xni inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-up gating, nor of inb and enb
xpu1 pm1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ doubled for the series stack
xpu2 up1 inb pm1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnu1 up1 inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast turn-off of the pull-up ahead of the pull-down
xnu2 up1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up taper
xpu3 up2 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2
xnu3 up2 up1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
xpu4 up3 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=2.03 as=4.06 pd=15.16 ps=30.32 nf=4
xnu4 up3 up2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16 nf=4
xpu5 gp up3 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 ad=9.28 as=11.6 pd=68 ps=85 nf=8 $ drives about 1.6 pf of output gates
xnu5 gp up3 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=2.61 as=3.26 pd=21 ps=26.2 nf=8

* pull-down gating, nand of inb and en
xpd1 dn1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 dn1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 dn1 inb nm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 nm1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down taper
xpd3 dn2 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd3 dn2 dn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd4 dn3 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2
xnd4 dn3 dn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
xpd5 gn dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=2.03 as=4.06 pd=15.16 ps=30.32 nf=4 $ drives about 0.15 pf of output gates
xnd5 gn dn3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=1.015 as=2.03 pd=8.16 ps=16.32 nf=4

* output segments
xpo1 s1 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=60 as=21.75 pd=128 ps=152.9 $ lvt pfet tracks the nfet across corners far better than the standard one
xno1 s1 gn vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=2 ad=11 as=6.38 pd=24 ps=45.16 $ drains drawn at esd spacing
xro1 s1 pad vss sky130_fd_pr__res_high_po_5p73 l=1.6 $ resistor carries about 70 percent of the 50 ohm to keep the corner skew of the fets small
xpo2 s2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=60 as=21.75 pd=128 ps=152.9
xno2 s2 gn vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=2 ad=11 as=6.38 pd=24 ps=45.16
xro2 s2 pad vss sky130_fd_pr__res_high_po_5p73 l=1.6
xpo3 s3 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=60 as=21.75 pd=128 ps=152.9
xno3 s3 gn vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=2 ad=11 as=6.38 pd=24 ps=45.16
xro3 s3 pad vss sky130_fd_pr__res_high_po_5p73 l=1.6
xpo4 s4 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=60 as=21.75 pd=128 ps=152.9
xno4 s4 gn vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=2 ad=11 as=6.38 pd=24 ps=45.16
xro4 s4 pad vss sky130_fd_pr__res_high_po_5p73 l=1.6

cw_inb inb vss 1f $ wire estimate
cw_enb enb vss 1f $ wire estimate
cw_up1 up1 vss 1f $ wire estimate
cw_up2 up2 vss 2f $ wire estimate
cw_up3 up3 vss 4f $ wire estimate
cw_gp gp vss 15f $ wire estimate
cw_dn1 dn1 vss 1f $ wire estimate
cw_dn2 dn2 vss 1f $ wire estimate
cw_dn3 dn3 vss 2f $ wire estimate
cw_gn gn vss 8f $ wire estimate
cw_s1 s1 vss 3f $ wire estimate
cw_s2 s2 vss 3f $ wire estimate
cw_s3 s3 vss 3f $ wire estimate
cw_s4 s4 vss 3f $ wire estimate
cw_pad pad vss 10f $ wire estimate
cw_pm1 pm1 vss 0.5f $ wire estimate
cw_nm1 nm1 vss 0.5f $ wire estimate
.ends
