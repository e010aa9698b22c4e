* codes: shelf and supply current of shelf_ip at one DAC code (a sweep target, no row)
.include ../circuits/shelf_filter.sp
.include ../circuits/shelf_ip.sp
.include fixture.inc

.param code=16
vdd vdd 0 {vdd}
iin_src 0 iin dc 0 ac 1

* code bits from the parameter, mux off, reset released
vc4 dac_code4 0 {vdd*floor(code/16)}
vc3 dac_code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 dac_code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 dac_code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 dac_code0 0 {vdd*(code-2*floor(code/2))}
ven test_en 0 0
vs1 test_sel1 0 0
vs0 test_sel0 0 0
vrst rst_n 0 {vdd}

xdut vdd 0 iin iout ibias iref dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ test_en test_sel1 test_sel0 rst_n tpad shelf_ip
.include idle_pad.inc

* starting guess for the operating point at tt, since at codes 0 and 1 the
* state nodes carry only one or two nA and Newton stalls from zero
.nodeset v(xdut.xfilt.tun1c)=0.54 v(xdut.xfilt.tun2c)=0.54 v(xdut.v1)=0.236 v(xdut.v2)=0.236
+ v(xdut.xfilt.xcore.vu)=0.236 v(xdut.xfilt.comp)=0.63 v(xdut.xfilt.tun1e)=0.6 v(xdut.xfilt.tun2e)=0.6

.control
op
let supply_ua = -i(vdd)*1e6
print supply_ua
ac dec 40 10 100k
let g = db(i(vload))
meas ac gain500_db find g at=500
meas ac gain6k_db find g at=6000
let shelf_db = gain500_db - gain6k_db
print shelf_db
.endc
.end
