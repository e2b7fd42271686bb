* model bench: rx_amp input-referred noise at @CORNER@
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 @VDD@
vref vref 0 @HALF@
vin in 0 dc @INPUT@ ac 1
xamp in vref vdd 0 0 0 0 0 0 0 out outb vdd 0 rx_amp
xload_n 0 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload_p vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

.control
noise v(xamp.n1, xamp.n2) vin dec 10 1meg 20g
setplot noise1
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
setplot noise2
echo "noise_gain = $&noise1.gain"
echo "noise_output_rms = $&onoise_total"
.endc
.end
