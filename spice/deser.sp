.subckt deser din clk rst byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk_byte clk_word vdd vss

* shift register on clk
xshift0 din clk shift0 vdd vss tspc_dff
xshift1 shift0 clk shift1 vdd vss tspc_dff
xshift2 shift1 clk shift2 vdd vss tspc_dff
xshift3 shift2 clk shift3 vdd vss tspc_dff
xshift4 shift3 clk shift4 vdd vss tspc_dff
xshift5 shift4 clk shift5 vdd vss tspc_dff
xshift6 shift5 clk shift6 vdd vss tspc_dff
xshift7 shift6 clk shift7 vdd vss tspc_dff

* parallel capture on clk_byte
xcapture0 shift0 clk_byte byte0 vdd vss tspc_dff
xcapture1 shift1 clk_byte byte1 vdd vss tspc_dff
xcapture2 shift2 clk_byte byte2 vdd vss tspc_dff
xcapture3 shift3 clk_byte byte3 vdd vss tspc_dff
xcapture4 shift4 clk_byte byte4 vdd vss tspc_dff
xcapture5 shift5 clk_byte byte5 vdd vss tspc_dff
xcapture6 shift6 clk_byte byte6 vdd vss tspc_dff
xcapture7 shift7 clk_byte byte7 vdd vss tspc_dff

* byte divider, johnson ring of four
* the dividers run on the same clk edge as the shift register. clk_byte then rises about
* 250 ps after a shift edge, once the shift data have settled and well before the next change.
xbytediv0 byte_next clk bytephase0 vdd vss tspc_dff
xbytediv1 bytephase0 clk bytephase1 vdd vss tspc_dff
xbytediv2 bytephase1 clk bytephase2 vdd vss tspc_dff
xbytediv3 bytephase2 clk bytephase3 vdd vss tspc_dff
xbytenorpa byte_nor rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, drives one flop input within a UI
xbytenorpb byte_next bytephase3 byte_nor vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as xbytenorpa
xbytenorna byte_next rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-downs
xbytenornb byte_next bytephase3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-downs

* word divider, one flop toggled by the byte ring
* w toggles on the clk edge after the ring's state 1110, which is the edge that raises bytephase3,
* so clk_word leaves w through the same buffers as clk_byte and rises with every second clk_byte edge.
xtognandp1 toggle_b bytephase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a full UI to settle
xtognandp2 toggle_b byte_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xtognandp1
xtognandn1 toggle_b bytephase2 toggle_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the single width
xtognandn2 toggle_a byte_tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xtognandn1
xtoginvp toggle toggle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives two pass gates
xtoginvn toggle toggle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos
xwinvp word_b word vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives two pass gates
xwinvn word_b word vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos
xmuxan word_mux toggle word vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, word through while toggle is high
xmuxap word_mux toggle_b word vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, same size as xmuxan
xmuxbn word_mux toggle_b word_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, word_b through while toggle is low
xmuxbp word_mux toggle word_b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, same size as xmuxbn
xwordnorpa word_nor rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as xbytenorpa
xwordnorpb word_next word_mux word_nor vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as xbytenorpa
xwordnorna word_next rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-downs
xwordnornb word_next word_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-downs
xworddiv word_next clk word vdd vss tspc_dff

* clock buffers
xbytebuf1p byte_tap bytephase3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the ring, a fanout of three into the driver
xbytebuf1n byte_tap bytephase3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up for equal edges
xbytebuf2p clk_byte byte_tap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight capture clocks and the route to the logic
xbytebuf2n clk_byte byte_tap vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pull-up for equal edges
xwordbuf1p word_tap word vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the clk_byte buffer
xwordbuf1n word_tap word vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up for equal edges
xwordbuf2p clk_word word_tap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xbytebuf2p so the two clocks rise together
xwordbuf2n clk_word word_tap vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pull-up for equal edges

cw_byte_nor byte_nor vss 0.3f $ wire estimate
cw_byte_next byte_next vss 0.5f $ wire estimate
cw_word_nor word_nor vss 0.3f $ wire estimate
cw_toggle_a toggle_a vss 0.3f $ wire estimate
cw_toggle_b toggle_b vss 0.5f $ wire estimate
cw_toggle toggle vss 1f $ wire estimate
cw_word word vss 1f $ wire estimate
cw_word_b word_b vss 1f $ wire estimate
cw_word_mux word_mux vss 0.5f $ wire estimate
cw_word_next word_next vss 0.5f $ wire estimate
cw_byte_tap byte_tap vss 1f $ wire estimate
cw_word_tap word_tap vss 1f $ wire estimate
cw_clk_byte clk_byte vss 10f $ wire estimate
cw_clk_word clk_word vss 5f $ wire estimate
cw_shift0 shift0 vss 1.5f $ wire estimate
cw_shift1 shift1 vss 1.5f $ wire estimate
cw_shift2 shift2 vss 1.5f $ wire estimate
cw_shift3 shift3 vss 1.5f $ wire estimate
cw_shift4 shift4 vss 1.5f $ wire estimate
cw_shift5 shift5 vss 1.5f $ wire estimate
cw_shift6 shift6 vss 1.5f $ wire estimate
cw_shift7 shift7 vss 1.5f $ wire estimate
cw_byte0 byte0 vss 1f $ wire estimate
cw_byte1 byte1 vss 1f $ wire estimate
cw_byte2 byte2 vss 1f $ wire estimate
cw_byte3 byte3 vss 1f $ wire estimate
cw_byte4 byte4 vss 1f $ wire estimate
cw_byte5 byte5 vss 1f $ wire estimate
cw_byte6 byte6 vss 1f $ wire estimate
cw_byte7 byte7 vss 1f $ wire estimate
cw_bytephase0 bytephase0 vss 1f $ wire estimate
cw_bytephase1 bytephase1 vss 1f $ wire estimate
cw_bytephase2 bytephase2 vss 1f $ wire estimate
cw_bytephase3 bytephase3 vss 1f $ wire estimate
.ends
