.subckt tx_lane byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk clk_fwd rst en clk_en pad clk_pad clk_byte clk_word vdd vdd_clk vss
xserialiser byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk rst en sout clk_byte clk_word vdd vss tx_ser
xdriver sout en pad vdd vss tx_drv

* the forwarded clock keeps its own enable, so it runs on through calibration and sleep
xclock clk_fwd clk_en clk_pad vdd_clk vss clk_drv
.ends tx_lane
