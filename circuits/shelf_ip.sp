* shelving filter IP: filter, test decoder, test mux and test pad

.subckt shelf_ip vdd vss iin iout ibias iref dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ test_en test_sel1 test_sel0 rst_n tpad
XDEC vdd vss rst_n test_en test_sel1 test_sel0 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ ch_on3 ch_on2 ch_on1 ch_on0 ch_off3 ch_off2 ch_off1 ch_off0
+ code4 code3 code2 code1 code0 code_b4 code_b3 code_b2 code_b1 code_b0 test_decoder
XFILT vdd vss iin iout ibias iref code4 code3 code2 code1 code0
+ code_b4 code_b3 code_b2 code_b1 code_b0 ch_on3 ch_off3 tleg v1 v2 shelf_filter
XMUX vdd vss iin v1 v2 tleg tbus ch_on3 ch_on2 ch_on1 ch_on0 ch_off3 ch_off2 ch_off1 ch_off0 test_mux
XPAD vdd vss tpad tbus test_pad
XCW1 tbus vss cparasitic c=100f
.ends shelf_ip
