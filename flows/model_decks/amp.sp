* model bench: rx_amp threshold, dac and delay at @CORNER@
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 @VDD@

* vref on the midpoint of an open termination, where vref_gen settles it
xterm_open vref vref vdd 0 vdd 0 rx_term
cref vref 0 5p

* slow ramp up and down onto the data termination
vramp ramp_source 0 pwl(0 @RAMP_LOW@ 0.5n @RAMP_LOW@ 6.5n @RAMP_HIGH@ 7n @RAMP_HIGH@ 13n @RAMP_LOW@)
rramp ramp_source pad 50
xterm pad vref vdd 0 vdd 0 rx_term
xamp_zero pad vref vdd 0 0 0 0 0 0 0 q_zero qb_zero vdd 0 rx_amp
xamp_plus pad vref vdd 0 vdd vdd vdd vdd vdd 0 q_plus qb_plus vdd 0 rx_amp
xamp_minus pad vref vdd 0 0 0 0 0 0 vdd q_minus qb_minus vdd 0 rx_amp

* 1010 at 800 mhz, 0.45 vpp at the pad, for 4 ns
vdata data_source 0 pulse(@DATA_LOW@ @DATA_HIGH@ 0 410p 410p 215p 1250p 4)
rdata data_source data_pad 50
xterm_data data_pad vref vdd 0 vdd 0 rx_term
xamp_data data_pad vref vdd 0 0 0 0 0 0 0 dout doutb vdd 0 rx_amp

* line inputs as loads
xload_zero_n 0 q_zero 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_zero_p vdd q_zero vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xload_plus_n 0 q_plus 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_plus_p vdd q_plus vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xload_minus_n 0 q_minus 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_minus_p vdd q_minus vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xload_dout_n 0 dout 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_dout_p vdd dout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xload_doutb_n 0 doutb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_doutb_p vdd doutb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(pad) v(vref) v(q_zero) v(q_plus) v(q_minus) v(data_pad) v(dout)
tran 5p 13n 0 10p
let pad = v(pad)
let midpoint = v(vref)
let ref = v(vref)
let zero = v(q_zero)
let plus = v(q_plus)
let minus = v(q_minus)
let data_pad = v(data_pad)
let dout = v(dout)
wrdata amp.txt pad midpoint ref zero plus minus data_pad dout
rusage all
.endc
.end
