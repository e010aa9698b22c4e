* tran: whole shelf_ip from a supply ramp, reset released, two tones at 500 Hz and 6 kHz
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 pwl(0 0 10u {vdd})
iin_500 0 iin sin(0 0.25u 500)
iin_6k 0 iin sin(0 0.25u 6k)

* mid code, mux off; rst_n rises at 20 us with a 1 ns edge
vc4 dac_code4 0 pwl(0 0 10u {vdd})
vc3 dac_code3 0 0
vc2 dac_code2 0 0
vc1 dac_code1 0 0
vc0 dac_code0 0 0
ven test_en 0 0
vs1 test_sel1 0 0
vs0 test_sel0 0 0
vrst rst_n 0 pwl(0 0 20u 0 20.001u {vdd})

xdut vdd 0 iin iout ibias iref dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ test_en test_sel1 test_sel0 rst_n tpad shelf_ip
.include idle_pad.inc

* The start-up step, where C2 leaves the supply rail, needs the tighter truncation
* error limit, or the time step collapses.
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save i(vload) v(vdd) i(viref)
tran 1u 14m 0 2u
let iout = i(vload)
let vsupply = v(vdd)
wrdata tran.txt iout vsupply
meas tran iref_a avg i(viref) from=10m to=14m
let iref_na = iref_a*1e9
print iref_na
.endc
.end
