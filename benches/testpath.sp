* testpath: shelf at the pad in mode 11 against the shelf of iout with the mux off
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

vdd vdd 0 {vdd}
iin_src 0 iin dc 0 ac 1

* tester on the pad, 0 V through 50 ohm and 100 pF
ctester tpad 0 100p
rtester tpad ntester 50
vtester ntester 0 0

* mid code, mux off to start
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
* normal path, mux off
op
let high = v(vdd)
set high = $&high
ac dec 40 100 10k
let gout = db(i(vload))
meas ac out500_db find gout at=500
meas ac out6k_db find gout at=6000
let shelf_out_db = out500_db - out6k_db
print shelf_out_db
set shelf_out = $&shelf_out_db

* output leg routed to the pad, mode 11
alter ven dc = $high
alter vs1 dc = $high
alter vs0 dc = $high
op
let leg_ua = i(vtester)*1e6
print leg_ua
ac dec 40 100 10k
let gpad = db(i(vtester))
meas ac pad500_db find gpad at=500
meas ac pad6k_db find gpad at=6000
let shelf_pad_db = pad500_db - pad6k_db
let shelf_delta_db = abs(shelf_pad_db - $shelf_out)
print shelf_pad_db
print shelf_delta_db
.endc
.end
