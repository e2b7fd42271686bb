.subckt rx_lane pad clk_pad rst park pdrst mdll_rst en term_en cal_en ofs0 ofs1 ofs2 ofs3 ofs4 ofs5
+ byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk_byte clk_word side_en lock_side mdll_lock vdd vdd_clk vss

* clock path, shared by 16 lanes and on in sleep
xclock_term clk_pad vref vdd_clk vss vdd_clk vss rx_term
xvref clk_pad vref vdd vss vref_gen
xclock_amp clk_pad vref vdd_clk vss vss vss vss vss vss vss clk_p clk_n vdd_clk vss rx_amp
xdist clk_p clk_n clk clk_b vdd_clk vss clk_dist
xmaster clk clk_b mdll_rst vpark mdll_lock vdd_clk vss master_dll

* data path
xterm pad vref term_en cal_en vdd vss rx_term
xamp pad vref en cal_en ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 sliced sliced_b vdd vss rx_amp
xline sliced vctl en out outb data datab middle middleb icp vpark vdd vss dline

* loop
xpd_rise clk_b data middle pdrst up_r dn_r vdd vss pd
xhold up_r dn_r pdrst pdrst_f vdd vss pd_hold
xpd_fall clk_b datab middleb pdrst_f up_f dn_f vdd vss pd
xpump up_r dn_r up_f dn_f icp park vpark vctl park_out vdd vss cp

* retiming and bytes
xsampler out outb clk q vdd vss sampler
xdeser q clk rst byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk_byte clk_word vdd vss deser

* side comparison, clocked only while the logic judges the side
xside_gate clk_word side_en side_clk vdd vss clock_gate
xside vctl park_out side_clk lock_side vdd vss side_comparator
.ends rx_lane
