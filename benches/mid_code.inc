* shelf_ip at mid code with the mux off and reset released, for the static benches

vc4 dac_code4 0 {vdd}
vc3 dac_code3 0 0
vc2 dac_code2 0 0
vc1 dac_code1 0 0
vc0 dac_code0 0 0
ven test_en 0 0
vs1 test_sel1 0 0
vs0 test_sel0 0 0
vrst rst_n 0 {vdd}

xdut vdd 0 iin iout ibias iref dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ test_en test_sel1 test_sel0 rst_n tpad shelf_ip
.include idle_pad.inc
