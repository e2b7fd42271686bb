.subckt vref_gen clk_pad vref vdd vss

* first section
xr_in clk_pad filter vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm keeps the clock pad load light
xc_filter filter vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pf
cw_filter filter vss 2f $ wire estimate

* second section
xr_out filter vref vss sky130_fd_pr__res_high_po w=0.35 l=4.6 $ 5 kohm
xc_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf, large to swallow the amplifiers' kickback
cw_vref vref vss 5f $ wire estimate

.ends vref_gen
