* power: idle whole circuit from a supply ramp, bias inputs counted at vdd
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 pwl(0 0 10u {vdd})
iin_src 0 iin dc 0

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
tran 1u 8m 0 1u
meas tran supply_a avg i(vdd) from=6m to=8m
meas tran ibias_a avg i(vibias) from=6m to=8m
meas tran iref_a avg i(viref) from=6m to=8m
let supply_ua = -supply_a*1e6
meas tran vdd_v avg v(vdd) from=6m to=8m
let power_uw = vdd_v*(-supply_a + ibias_a + iref_a)*1e6
print supply_ua
print power_uw
.endc
.end
