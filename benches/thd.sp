* thd: 1 kHz at 1 uA peak, five whole periods after 2 ms of settling
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin sin(0 1u 1k)

* mid code, mux off, reset released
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

.control
set wr_singlescale
set wr_vecnames
tran 1u 7m 0 2u
let iout = i(vload)
wrdata thd.txt iout
.endc
.end
