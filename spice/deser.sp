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

* word divider, johnson ring of eight
* rst only clears the first flop of each ring, so it must stay high for at least 8 clk edges.
xworddiv0 word_next clk wordphase0 vdd vss tspc_dff
xworddiv1 wordphase0 clk wordphase1 vdd vss tspc_dff
xworddiv2 wordphase1 clk wordphase2 vdd vss tspc_dff
xworddiv3 wordphase2 clk wordphase3 vdd vss tspc_dff
xworddiv4 wordphase3 clk wordphase4 vdd vss tspc_dff
xworddiv5 wordphase4 clk wordphase5 vdd vss tspc_dff
xworddiv6 wordphase5 clk wordphase6 vdd vss tspc_dff
xworddiv7 wordphase6 clk wordphase7 vdd vss tspc_dff
xwordnorpa word_nor rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as xbytenorpa
xwordnorpb word_next wordphase7 word_nor vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as xbytenorpa
xwordnorna word_next rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-downs
xwordnornb word_next wordphase7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-downs

* clock buffers
* both clocks leave the fourth stage of their ring, so clk_word rises with every second
* rising edge of clk_byte.
xbytebuf1p byte_tap bytephase3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the ring, a fanout of three into the driver
xbytebuf1n byte_tap bytephase3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up for equal edges
xbytebuf2p clk_byte byte_tap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight capture clocks and the route to the logic
xbytebuf2n clk_byte byte_tap vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pull-up for equal edges
xwordbuf1p word_tap wordphase3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the clk_byte buffer
xwordbuf1n word_tap wordphase3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up for equal edges
xwordbuf2p clk_word word_tap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xbytebuf2p so the two clocks rise together
xwordbuf2n clk_word word_tap vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pull-up for equal edges

cw_byte_nor byte_nor vss 0.3f $ wire estimate
cw_byte_next byte_next vss 0.5f $ wire estimate
cw_word_nor word_nor vss 0.3f $ wire estimate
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
cw_wordphase0 wordphase0 vss 1f $ wire estimate
cw_wordphase1 wordphase1 vss 1f $ wire estimate
cw_wordphase2 wordphase2 vss 1f $ wire estimate
cw_wordphase3 wordphase3 vss 1f $ wire estimate
cw_wordphase4 wordphase4 vss 1f $ wire estimate
cw_wordphase5 wordphase5 vss 1f $ wire estimate
cw_wordphase6 wordphase6 vss 1f $ wire estimate
cw_wordphase7 wordphase7 vss 1f $ wire estimate
.ends
