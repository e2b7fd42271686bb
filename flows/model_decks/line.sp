* model bench: delay line against vctl at @CORNER@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dline.sp

vsupply vdd 0 @VDD@
ven en 0 @VDD@
vctl vctl 0 @VCTL@
vpark park_source 0 @VPARK@
rpark park_source vpark 1k

* pattern through a cmos driver, as rx_amp drives the line
vpattern pattern 0 @PATTERN@
rsource pattern source 50
xdrivep drive source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdriven drive source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xampp in drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xampn in drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15

xline in vctl en out outb data datab middle middleb icp_line @PARK_NODE@ vdd 0 dline

* sampler, detector and pump inputs as loads
xsamplerp 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsamplern 0 outb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xdatap dataload data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdatan dataload data 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xmiddlep middleload middle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmiddlen middleload middle 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
vicp icp icp_line 0
xcpdiode icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(data) v(middle) v(vctl) i(vicp)
tran 5p @STOP@ 0 5p
let line_in = v(in)
let out = v(out)
let data = v(data)
let middle = v(middle)
let control = v(vctl)
let icp = i(vicp)
wrdata line.txt line_in out data middle control icp
rusage all
.endc
.end
